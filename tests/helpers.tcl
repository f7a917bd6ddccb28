package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# one [[corner]] of a limits file, read by the sizer's package
proc corner_named {limits name} {
    foreach corner [::borsamp::read_corners $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in $limits"
}

# subcircuit reader for the project's own netlists: ports, then one entry per
# instance with its nets, model and parameters
proc read_subckt {path name} {
    set text [regsub -all {\n\+} [read_file $path] " "]
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            set nets {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nets $word
                }
            }
            lappend devices [dict create name [lindex $words 0] \
                model [lindex $nets end] nets [lrange $nets 0 end-1] params $params]
        }
    }
    if {$ports eq ""} {
        error "no subcircuit $name in $path"
    }
    return [dict create ports $ports devices $devices]
}

# c = ca (w + dw) (l + dw), the kit's cap_mim_m3_1 model, lengths in um
proc mim_capacitance {w l ca dw} {
    foreach value [list $w $l $ca $dw] {
        if {![string is double -strict $value]} {
            error "mim_capacitance: '$value' is not a number"
        }
    }
    return [expr {$ca * ($w + $dw) * ($l + $dw)}]
}

proc within_pct {value target pct} {
    return [expr {abs($value - $target) <= $pct / 100.0 * abs($target)}]
}

# reads one .param of the kit's nominal capacitor corner, as written there
proc kit_cap_param {name} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
    set pattern [format {^\.param %s = \{([-+.0-9e]+)\+corner_factor} $name]
    if {![regexp -line $pattern [read_file $path] -> value]} {
        error "no $name in $path"
    }
    return $value
}

# one default of a device generator in the kit's magic script, such as the
# least width wmin of sky130_fd_pr__nfet_01v8; the defaults proc is cut out
# whole and run in a safe interpreter
proc kit_generator_default {device key} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tcl]
    set text [read_file $path]
    set start [string first "proc sky130::${device}_defaults " $text]
    if {$start < 0} {
        error "no defaults of $device in $path"
    }
    set end [string first \n $text $start]
    while {![info complete [string range $text $start $end]]} {
        set next [string first \n $text [expr {$end + 1}]]
        if {$next < 0} {
            error "the defaults of $device in $path do not end"
        }
        set end $next
    }
    set interp [interp create -safe]
    $interp eval {namespace eval sky130 {}}
    set status [catch {
        $interp eval [string range $text $start $end]
        $interp eval [list sky130::${device}_defaults]
    } defaults]
    interp delete $interp
    if {$status} {
        error "the defaults of $device in $path cannot be run: $defaults"
    }
    if {![dict exists $defaults $key]} {
        error "the defaults of $device have no $key"
    }
    return [dict get $defaults $key]
}

# a Tcl script as a user runs it: exit status and what it printed, both
# streams together
proc run_tclsh {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
}

# a command started from the project root with stdout and stderr kept apart
# in folder: exit status, stdout, stderr
proc run_apart {folder command} {
    set printed [file join $folder stdout.txt]
    set complaint [file join $folder stderr.txt]
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$command > $printed 2> $complaint}]
    cd $here
    if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
        set status [lindex $::errorCode 2]
    }
    list $status [read_file $printed] [read_file $complaint]
}

# every number that an ngspice log prints as 'name = number', in order
proc printed_values {output name} {
    set numbers {}
    foreach {line number} [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $output] {
        lappend numbers $number
    }
    if {[llength $numbers] == 0} {
        error "no value of $name was printed"
    }
    return $numbers
}

