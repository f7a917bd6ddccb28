package require Tcl 8.6

namespace eval ::connections {
    variable models {
        sky130_fd_pr__nfet_01v8 {nfet {d g s b}}
        sky130_fd_pr__nfet_01v8_lvt {nfet {d g s b}}
        sky130_fd_pr__pfet_01v8 {pfet {d g s b}}
        sky130_fd_pr__cap_mim_m3_1 {mim {upper lower}}
    }
    variable ports {
        input {p inp n inn}
        summing {p sump n sumn}
        references {vrefp vrefn}
        common vcms
    }
}

# netlist reading

# one entry per card, {line text}, comments dropped and continuations joined
proc ::connections::read_cards {path} {
    if {![file exists $path]} {
        error "no netlist at $path"
    }
    if {[catch {open $path} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "*"} {
            continue
        }
        set line [string trim [regsub {(^|\s)[$;].*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "a continuation with no card before it (line $number of $path)"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# words of a card, with = on its own and braced or quoted values kept whole
proc ::connections::words {text place} {
    set pattern {(?:[^\s={}']+|\{[^\}]*\}|'[^']*')+|=}
    if {[string trim [regsub -all $pattern $text ""]] ne ""} {
        error "an unbalanced brace or quote ($place)"
    }
    return [regexp -all -inline $pattern $text]
}

# {positional params} of a card's words
proc ::connections::split_params {words place} {
    set positional {}
    set params [dict create]
    set count [llength $words]
    for {set index 0} {$index < $count} {incr index} {
        set word [lindex $words $index]
        if {$word eq "="} {
            error "an = with no parameter name ($place)"
        }
        if {[lindex $words $index+1] eq "="} {
            set value [lindex $words $index+2]
            if {$index + 2 >= $count || $value eq "=" || [lindex $words $index+3] eq "="} {
                error "parameter $word has no value ($place)"
            }
            dict set params [string tolower $word] $value
            incr index 2
            continue
        }
        if {[dict size $params] > 0} {
            error "'$word' comes after the parameters ($place)"
        }
        lappend positional $word
    }
    return [list $positional $params]
}

# subcircuits by name, each with its ports and its instances. nets and
# subcircuit names are folded to lower case as ngspice does, instance names
# are kept as written.
proc ::connections::read_netlist {path} {
    set cells [dict create]
    set globals {0}
    set cell ""
    set control 0
    foreach card [read_cards $path] {
        lassign $card number text
        set place "line $number of $path"
        set first [string tolower [lindex [regexp -inline {^\S+} $text] 0]]

        # control blocks hold simulator commands, not elements
        if {$control} {
            if {$first eq ".endc"} {
                set control 0
            }
            continue
        }
        if {$first eq ".control"} {
            set control 1
            continue
        }
        if {$first eq ".end"} {
            break
        }

        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "a .subckt inside subcircuit $cell ($place)"
            }
            set words [lsearch -all -inline -not -nocase [words $text $place] params:]
            lassign [split_params [lrange $words 1 end] $place] positional
            if {[llength $positional] == 0} {
                error "a .subckt with no name ($place)"
            }
            set cell [string tolower [lindex $positional 0]]
            if {[dict exists $cells $cell]} {
                error "subcircuit $cell is defined twice ($place)"
            }
            set ports [lmap port [lrange $positional 1 end] {string tolower $port}]
            dict set cells $cell [dict create ports $ports place $place instances {}]
            set names {}
            continue
        }
        if {$first eq ".ends"} {
            set name [string tolower [lindex [regexp -all -inline {\S+} $text] 1]]
            if {$cell eq ""} {
                error "an .ends with no .subckt open ($place)"
            }
            if {$name ne "" && $name ne $cell} {
                error ".ends $name closes subcircuit $cell ($place)"
            }
            set cell ""
            continue
        }
        if {$first eq ".global"} {
            foreach net [lrange [words $text $place] 1 end] {
                lappend globals [string tolower $net]
            }
            continue
        }
        if {[string index $first 0] eq "." || $cell eq ""} {
            continue
        }

        # element of the open subcircuit
        lassign [split_params [words $text $place] $place] positional params
        set name [lindex $positional 0]
        if {[string tolower $name] in $names} {
            error "a second $name in subcircuit $cell ($place)"
        }
        lappend names [string tolower $name]
        set instance [dict create name $name place $place params $params]
        if {[string match -nocase x* $name]} {
            if {[llength $positional] < 2} {
                error "instance $name names no subcircuit ($place)"
            }
            dict set instance model [string tolower [lindex $positional end]]
            dict set instance nets [lmap net [lrange $positional 1 end-1] {string tolower $net}]
        } else {
            dict set instance model ""
            dict set instance nets {}
        }
        dict set cells $cell instances [linsert [dict get $cells $cell instances] end $instance]
    }
    if {$cell ne ""} {
        error "subcircuit $cell has no .ends ([dict get $cells $cell place])"
    }
    return [dict create path $path cells $cells globals $globals]
}

# flattening

proc ::connections::expand {netlist cell path map stack} {
    variable models
    set globals [dict get $netlist globals]
    set cells [dict get $netlist cells]
    set found {}
    foreach instance [dict get $cells $cell instances] {
        set name [dict get $instance name]
        set model [dict get $instance model]
        set place [dict get $instance place]
        if {$model eq ""} {
            error "$name in subcircuit $cell is not an X instance, the only element read ($place)"
        }

        set nets [lmap net [dict get $instance nets] {
            if {[dict exists $map $net]} {
                dict get $map $net
            } elseif {$net in $globals || $path eq ""} {
                set net
            } else {
                string cat $path / $net
            }
        }]
        set full [expr {$path eq "" ? $name : "$path/$name"}]

        if {[dict exists $models $model]} {
            lassign [dict get $models $model] kind pins
            if {[llength $nets] != [llength $pins]} {
                error "$name has [llength $nets] nets, $model takes [llength $pins] ($place)"
            }
            set terminals [dict create]
            foreach pin $pins net $nets {
                dict set terminals $pin $net
            }
            lappend found [dict create name $full local $name instance $path cell $cell \
                               kind $kind pins $terminals place $place]
        } elseif {[dict exists $cells $model]} {
            if {$model in $stack} {
                error "$name puts subcircuit $model inside itself ($place)"
            }
            set ports [dict get $cells $model ports]
            if {[llength $nets] != [llength $ports]} {
                error "$name has [llength $nets] nets, subcircuit $model takes [llength $ports] ($place)"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            lappend found {*}[expand $netlist $model $full $inner [linsert $stack end $model]]
        } elseif {[string match sky130_* $model]} {
            error "$name is a $model, a device model the check does not know ($place)"
        } else {
            error "$name calls $model, which is not a subcircuit of the netlist ($place)"
        }
    }
    return $found
}

# every device of subcircuit top, with hierarchical names (XIP/XS, XIP/gate).
# the ports of top keep their own names.
proc ::connections::devices {path {top sampler}} {
    set netlist [read_netlist $path]
    set top [string tolower $top]
    if {![dict exists $netlist cells $top]} {
        error "no subcircuit $top in $path"
    }
    set map [dict create]
    foreach port [dict get $netlist cells $top ports] {
        dict set map $port $port
    }
    return [expand $netlist $top "" $map [list $top]]
}

# plate rule

proc ::connections::far_end {device net} {
    set drain [dict get $device pins d]
    return [expr {$drain eq $net ? [dict get $device pins s] : $drain}]
}

proc ::connections::describe {device net} {
    set far [far_end $device $net]
    set what "the [dict get $device kind] [dict get $device name]"
    if {$far eq $net} {
        return "$what, with both channel ends on it"
    }
    return "$what to $far"
}

proc ::connections::input_switch {device} {
    expr {[dict get $device kind] eq "nfet" && [dict get $device cell] eq "bootswitch"
          && [string equal -nocase [dict get $device local] XS]}
}

proc ::connections::count_breaks {side plate net names what} {
    if {[llength $names] == 0} {
        return [list "side $side: the $plate plate $net has no $what"]
    }
    if {[llength $names] > 1} {
        return [list "side $side: the $plate plate $net carries more than one $what ([join $names {, }])"]
    }
    return {}
}

proc ::connections::met3_breaks {side net channels input references} {
    set breaks {}
    set inputs {}
    set gates [dict create]
    foreach device $channels {
        if {[input_switch $device] && [far_end $device $net] eq $input} {
            lappend inputs [dict get $device name]
        } elseif {[dict get $device cell] eq "refswitch" && [dict get $device kind] in {nfet pfet}} {
            dict lappend gates [dict get $device instance] $device
        } else {
            lappend breaks "side $side: the met3 plate $net carries [describe $device $net]"
        }
    }

    # a reference gate counts only as its nfet and pfet to one reference
    set whole [dict create]
    dict for {instance devices} $gates {
        set kinds [lsort [lmap device $devices {dict get $device kind}]]
        set ends [lsort -unique [lmap device $devices {far_end $device $net}]]
        if {$kinds eq {nfet pfet} && [llength $ends] == 1 && [lindex $ends 0] in $references} {
            dict lappend whole $ends $instance
        } else {
            set shown [lmap device $devices {describe $device $net}]
            lappend breaks "side $side: refswitch $instance is not an nfet and a pfet from the met3 plate $net to one reference ([join $shown {, }])"
        }
    }

    lappend breaks {*}[count_breaks $side met3 $net $inputs "input switch from $input"]
    foreach reference $references {
        set found [expr {[dict exists $whole $reference] ? [dict get $whole $reference] : {}}]
        lappend breaks {*}[count_breaks $side met3 $net $found "reference switch to $reference"]
    }
    return $breaks
}

proc ::connections::capm_breaks {side net channels common summing} {
    set breaks {}
    set commons {}
    set sums {}
    foreach device $channels {
        set far [far_end $device $net]
        if {[dict get $device kind] eq "nfet" && $far eq $common} {
            lappend commons [dict get $device name]
        } elseif {[dict get $device kind] eq "nfet" && $far eq $summing} {
            lappend sums [dict get $device name]
        } else {
            lappend breaks "side $side: the capm plate $net carries [describe $device $net]"
        }
    }
    lappend breaks {*}[count_breaks $side capm $net $commons "$common switch"]
    lappend breaks {*}[count_breaks $side capm $net $sums "summing switch to $summing"]
    return $breaks
}

# what breaks the plate rule of the sampler, one sentence per break
proc ::connections::check {devices {ports ""}} {
    if {$ports eq ""} {
        set ports $::connections::ports
    }
    set references [dict get $ports references]
    set common [dict get $ports common]

    # channels by net, sampling units
    set channels [dict create]
    set units {}
    foreach device $devices {
        if {[dict get $device kind] eq "mim"} {
            if {[dict get $device cell] eq "caparray"} {
                lappend units $device
            }
            continue
        }
        foreach net [lsort -unique [list [dict get $device pins d] [dict get $device pins s]]] {
            dict lappend channels $net $device
        }
    }

    set breaks {}
    set plates [dict create]
    set claimed {}
    foreach side [dict keys [dict get $ports input]] {
        set input [dict get $ports input $side]
        set summing [dict get $ports summing $side]

        # the units of a side are those on the far end of its input or summing switch
        set anchors {}
        if {[dict exists $channels $input]} {
            foreach device [dict get $channels $input] {
                if {[input_switch $device]} {
                    lappend anchors [far_end $device $input]
                }
            }
        }
        if {[dict exists $channels $summing]} {
            foreach device [dict get $channels $summing] {
                if {[dict get $device kind] eq "nfet"} {
                    lappend anchors [far_end $device $summing]
                }
            }
        }
        set pairs [dict create]
        foreach unit $units {
            set upper [dict get $unit pins upper]
            set lower [dict get $unit pins lower]
            if {$upper in $anchors || $lower in $anchors} {
                dict lappend pairs [list $upper $lower] [dict get $unit name]
                lappend claimed [dict get $unit name]
            }
        }
        if {[dict size $pairs] == 0} {
            lappend breaks "side $side: no MIM unit of caparray joins the input switch from $input or the summing switch to $summing"
            continue
        }

        # the pair most units join is taken as the plates, the others are reported
        set best ""
        dict for {pair names} $pairs {
            if {$best eq "" || [llength $names] > [llength [dict get $pairs $best]]} {
                set best $pair
            }
        }
        lassign $best capm met3
        dict for {pair names} $pairs {
            if {$pair ne $best} {
                lassign $pair upper lower
                set verb [expr {[llength $names] == 1 ? "has" : "have"}]
                lappend breaks "side $side: [join $names {, }] of caparray $verb capm on $upper and met3 on $lower, unlike [lindex [dict get $pairs $best] 0] with capm on $capm and met3 on $met3"
            }
        }
        if {$capm eq $met3} {
            lappend breaks "side $side: the MIM units of caparray have both plates on $capm"
            continue
        }
        dict set plates $side $best

        foreach {net plate} [list $met3 met3 $capm capm] {
            set on [expr {[dict exists $channels $net] ? [dict get $channels $net] : {}}]
            if {$plate eq "met3"} {
                lappend breaks {*}[met3_breaks $side $net $on $input $references]
            } else {
                lappend breaks {*}[capm_breaks $side $net $on $common $summing]
            }
        }
    }

    # sides apart
    set sides [dict keys $plates]
    foreach first $sides {
        foreach second [lrange $sides [lsearch $sides $first]+1 end] {
            set shared [lmap net [dict get $plates $first] {
                if {$net ni [dict get $plates $second]} continue
                set net
            }]
            if {[llength $shared] > 0} {
                set noun [expr {[llength $shared] == 1 ? "net" : "nets"}]
                lappend breaks "sides $first and $second share the $noun [join $shared { and }]"
            }
        }
    }

    foreach unit $units {
        if {[dict get $unit name] ni $claimed} {
            lappend breaks "MIM unit [dict get $unit name] of caparray joins [dict get $unit pins upper] and [dict get $unit pins lower], on neither side"
        }
    }
    return $breaks
}

# tclsh cells/connections.tcl [NETLIST]
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc > 1} {
        puts stderr "connections: usage: tclsh cells/connections.tcl \[NETLIST\]"
        exit 1
    }
    set netlist [file join [file dirname [file dirname [file normalize [info script]]]] cells sampler.spice]
    if {$argc == 1} {
        set netlist [lindex $argv 0]
    }
    if {[catch {::connections::check [::connections::devices $netlist]} breaks]} {
        puts stderr "connections: $breaks"
        exit 1
    }
    if {[llength $breaks] > 0} {
        foreach line $breaks {
            puts stderr "connections: $line"
        }
        exit 1
    }
    puts "connections: plates as drawn"
}
