namespace eval ::stress {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    # the low-threshold nfet has the standard one's operating range (SkyWater
    # SKY130 PDK documentation, Device Details, 1.8V low-VT NMOS FET)
    variable mos {
        sky130_fd_pr__nfet_01v8 nfet
        sky130_fd_pr__nfet_01v8_lvt nfet
        sky130_fd_pr__pfet_01v8 pfet
    }
    variable passive {sky130_fd_pr__cap_mim_m3_1}
    variable cases {
        high_plus {level 1 code 1}
        high_minus {level 1 code -1}
        low_plus {level -1 code 1}
        low_minus {level -1 code -1}
    }
    variable startup 1
    variable periods 2
    variable print_step 0.1n
    variable max_step 2n
    variable lead 10e-9
}

lappend auto_path [file join $::stress::root sizer]
package require borsamp
source [file join $::stress::root cells connections.tcl]

# device matching

proc ::stress::size {params key place} {
    if {![dict exists $params $key]} {
        error "stress: no $key ($place)"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "stress: $key '$value' is not a positive number ($place)"
    }
    return [format %.3f $value]
}

# schematic names carry the hierarchy as XIP/top, the extracted netlist as xip_top
proc ::stress::flat_net {net} {
    string map {/ _} [string tolower $net]
}

proc ::stress::schematic_devices {path {top sampler}} {
    set cells [dict get [::connections::read_netlist $path] cells]
    set devices {}
    foreach device [::connections::devices $path $top] {
        set kind [dict get $device kind]
        if {$kind eq "mim"} {
            continue
        }
        set name [dict get $device name]
        set params {}
        foreach instance [dict get $cells [dict get $device cell] instances] {
            if {[dict get $instance name] eq [dict get $device local]} {
                set params [dict get $instance params]
            }
        }
        set place [dict get $device place]
        set pins [dict map {pin net} [dict get $device pins] {flat_net $net}]
        lappend devices [dict create name $name kind $kind pins $pins \
                             w [size $params w $place] l [size $params l $place]]
    }
    return $devices
}

# the extracted netlist is flat, with parasitic capacitors and resistors
# beside the devices
proc ::stress::extracted_devices {path {top sampler}} {
    variable mos
    variable passive
    set netlist [::connections::read_netlist $path]
    set top [string tolower $top]
    if {![dict exists $netlist cells $top]} {
        error "stress: no subcircuit $top in $path"
    }
    set cell [dict get $netlist cells $top]
    set devices {}
    foreach instance [dict get $cell instances] {
        set name [dict get $instance name]
        set model [dict get $instance model]
        set place [dict get $instance place]
        if {$model eq ""} {
            if {![string match -nocase {[cr]*} $name]} {
                error "stress: $name is neither a device nor a parasitic capacitor or resistor ($place)"
            }
            continue
        }
        if {$model in $passive} {
            continue
        }
        if {![dict exists $mos $model]} {
            error "stress: $name is a $model, which the bench does not judge ($place)"
        }
        set nets [dict get $instance nets]
        if {[llength $nets] != 4} {
            error "stress: $name has [llength $nets] nets, not d g s b ($place)"
        }
        set params [dict get $instance params]
        lappend devices [dict create name $name kind [dict get $mos $model] \
                             pins [dict create {*}[concat {*}[lmap pin {d g s b} net $nets {list $pin $net}]]] \
                             w [size $params w $place] l [size $params l $place]]
    }
    if {[llength $devices] == 0} {
        error "stress: no MOS device in $path"
    }
    return [dict create ports [dict get $cell ports] devices $devices]
}

# source and drain are interchangeable
proc ::stress::device_key {device} {
    set pins [dict get $device pins]
    list [dict get $device kind] [dict get $device w] [dict get $device l] \
        [dict get $pins g] [dict get $pins b] [lsort [list [dict get $pins d] [dict get $pins s]]]
}

proc ::stress::describe {device} {
    set pins [dict get $device pins]
    format "%s %s w=%s l=%s d=%s g=%s s=%s b=%s" [dict get $device name] [dict get $device kind] \
        [dict get $device w] [dict get $device l] \
        [dict get $pins d] [dict get $pins g] [dict get $pins s] [dict get $pins b]
}

# each extracted device takes the name of its one schematic partner. a key
# shared by two devices on either side is refused, because the name would be
# a guess
proc ::stress::match {schematic extracted} {
    set sides [dict create]
    foreach side {schematic extracted} {
        foreach device [set $side] {
            dict lappend sides [device_key $device] [list $side $device]
        }
    }
    set named {}
    set problems {}
    dict for {key entries} $sides {
        set found [dict create schematic {} extracted {}]
        foreach entry $entries {
            lassign $entry side device
            dict lappend found $side $device
        }
        set drawn [dict get $found schematic]
        set built [dict get $found extracted]
        if {[llength $drawn] == 1 && [llength $built] == 1} {
            set device [lindex $built 0]
            dict set device extracted [dict get $device name]
            dict set device name [dict get [lindex $drawn 0] name]
            lappend named $device
        } elseif {[llength $built] == 0} {
            foreach device $drawn {
                lappend problems "schematic device [describe $device] has no extracted partner"
            }
        } elseif {[llength $drawn] == 0} {
            foreach device $built {
                lappend problems "extracted device [describe $device] has no schematic partner"
            }
        } else {
            set names [lmap device [concat $drawn $built] {dict get $device name}]
            lappend problems "devices [join $names {, }] share one size and net set, so they cannot be told apart"
        }
    }
    if {[llength $problems] > 0} {
        error "stress: [join $problems {; }]"
    }
    return [lsort -command compare_names $named]
}

proc ::stress::compare_names {first second} {
    string compare [dict get $first name] [dict get $second name]
}

# deck

proc ::stress::probe {net ports} {
    expr {$net in $ports ? "v($net)" : "v(xdut.$net)"}
}

proc ::stress::deck {header netlist case nets ports} {
    variable root
    variable cases
    variable startup
    variable periods
    variable print_step
    variable max_step
    variable lead
    set library [file join $root benches lib]
    dict with cases $case {}
    set saved [lmap net $nets {probe $net $ports}]
    set lines [list "* stress bench of the sampler, case $case" \
                   ".include \"[file normalize $header]\"" \
                   ".include \"[file normalize $netlist]\"" \
                   ".include \"[file join $library sizes.sp]\"" \
                   ".include \"[file join $library clocks.sp]\"" \
                   ".include \"[file join $library readout.sp]\"" \
                   ".param level=$level code=$code" \
                   ".csparam period={period}" \
                   "" \
                   "vdd vdd 0 {vdd}" \
                   "vss vss 0 0" \
                   "vrefp vrefp 0 {vrefp}" \
                   "vrefn vrefn 0 {vrefn}" \
                   "vcms vcms 0 {vcms}" \
                   "vinp inp 0 {vcm + level*swing/4}" \
                   "vinn inn 0 {vcm - level*swing/4}" \
                   "vcode code 0 {code > 0 ? vdd : 0}" \
                   "vhold hold 0 0" \
                   "" \
                   "xclocks p1 p1e p2e p2dp p2dn code hold vdd vss clocks" \
                   "xdut inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss sampler" \
                   "xread sump sumn outp outn p1 vcms readout cf={cs_nominal}" \
                   "" \
                   ".save [join $saved]"]

    # ngspice keeps the first point after tstart, not one on it, so the run
    # saves from a little before the first judged period
    lappend lines ".tran $print_step {[expr {$startup + $periods}]*period} {$startup*period - $lead} $max_step" \
        "" ".control" "set wr_singlescale" "set wr_vecnames" "run" "print period" \
        "wrdata voltages.txt [join $saved]" ".endc" ".end"
    return [join $lines \n]
}

# wrdata writes a header of names and one line of numbers a time point
proc ::stress::read_voltages {path nets ports} {
    if {![file readable $path]} {
        error "stress: no voltages in $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set expected [list time {*}[lmap net $nets {probe $net $ports}]]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "stress: $path holds '[lrange $header 0 3] ...', not the saved nets"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] < 2} {
        error "stress: $path holds [llength $rows] time points"
    }
    set width [llength $expected]
    set number 1
    foreach row $rows {
        incr number
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != $width} {
            error "stress: line $number of $path holds [llength $values] values, not $width"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "stress: line $number of $path holds '$value', not a number"
            }
        }
    }
    return [lmap row $rows {regexp -all -inline {\S+} $row}]
}

# record

proc ::stress::write_record {path corner period devices nets voltages} {
    variable startup
    variable periods
    set lines [list "corner = $corner" "period = $period" \
                   "start = [expr {$startup * $period}]" "periods = $periods" \
                   "devices = [llength $devices]"]
    foreach device $devices {
        set pins [dict get $device pins]
        lappend lines [join [list device = [dict get $device name] [dict get $device kind] \
                                 {*}[lmap pin {d g s b} {dict get $pins $pin}]]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    dict for {case rows} $voltages {
        puts $channel "case = $case"
        puts $channel "columns = time [join $nets]"
        foreach row $rows {
            puts $channel [join $row]
        }
    }
    close $channel
    return $path
}

proc ::stress::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "stress: $name is not set; run the bench through signoff"
    }
    return $env($name)
}

proc ::stress::main {} {
    variable root
    variable cases
    set corner [environment SIGNOFF_CORNER]
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]

    set extracted [extracted_devices $netlist]
    set ports [dict get $extracted ports]
    set devices [match [schematic_devices [file join $root cells sampler.spice]] [dict get $extracted devices]]
    set nets [lsort -unique [concat {*}[lmap device $devices {dict values [dict get $device pins]}]]]

    set voltages [dict create]
    set period ""
    dict for {case settings} $cases {
        set run [file join $folder $case]
        if {[catch {::borsamp::run_ngspice $run [deck $header $netlist $case $nets $ports] {"set numdgt=7"}} output]} {
            error "stress: $output"
        }
        set printed [::borsamp::printed_values $output]
        if {![dict exists $printed period]} {
            error "stress: the $case run printed no period"
        }
        if {$period eq ""} {
            set period [dict get $printed period]
        } elseif {[dict get $printed period] != $period} {
            error "stress: the $case run has a period of [dict get $printed period] s, not $period s"
        }
        dict set voltages $case [read_voltages [file join $run voltages.txt] $nets $ports]
    }

    write_record [file join $folder stress.record] $corner $period $devices $nets $voltages
    set post [file join $root benches post stress.tcl]
    if {[catch {exec [info nameofexecutable] $post 2>@1} output]} {
        error $output
    }
    puts $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::stress::main message]} {
        puts stderr $message
        exit 1
    }
}
