namespace eval ::predict {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable levels 5
    variable offset 0.01
    variable start 50e-12
    variable step_edge 1e-12
    variable fall 20e-12
    variable hold 1e-9
    variable max_step 1e-12
    variable step_stop 4e-9
    variable fit_high 0.5
    variable fit_low 0.05
    variable fit_points 20
    variable options "reltol=1e-6 vntol=1e-9 abstol=1e-15"
}

lappend auto_path [file join $::predict::root sizer]
package require borsamp
source [file join $::predict::here errors.tcl]

proc ::predict::setup {root corner} {
    variable levels
    set corners [::borsamp::read_all_constants $root]
    if {![dict exists $corners $corner]} {
        error "predict: no constants for corner $corner"
    }
    set spec [::borsamp::read_spec [file join $root design spec.tcl]]
    set plain [::borsamp::plain_setup $root $spec $corners]
    return [dict create constants [dict get $corners $corner] plain $plain \
                levels [::borsamp::levels_across [dict get $plain range] $levels]]
}

# the sizer refuses a level outside the range, and that error is passed on
proc ::predict::predictions {setup levels} {
    set constants [dict get $setup constants]
    dict with setup plain {}
    return [lmap vin $levels {
        ::borsamp::predict_plain $constants $sampler $range $vh $vl $vin
    }]
}

# a hung run is ended by signoff's own limit on the bench
proc ::predict::run_ngspice {folder deck} {
    if {[catch {::borsamp::run_ngspice $folder $deck {"set numdgt=10"}} output]} {
        error "predict: $output"
    }
    return $output
}

proc ::predict::spice_number {value} {
    format %.9g $value
}

proc ::predict::deck_start {title header netlist} {
    variable options
    return [list "* $title" ".include \"[file normalize $header]\"" \
                ".include \"[file normalize $netlist]\"" ".options $options"]
}

# out is held above the input, so the input is the source and stays at the
# level, as the sizer takes it, and no junction is forward biased at 0 V
proc ::predict::ron_deck {header netlist levels vh} {
    variable offset
    set cards [deck_start "on-resistance" $header $netlist]
    lappend cards "vgate gate 0 $vh"
    set prints {}
    foreach vin $levels index [lsearch -all $levels *] {
        lappend cards "x$index in$index out$index gate 0 nsampler" \
            "vin$index in$index 0 $vin" "vout$index out$index 0 [spice_number [expr {$vin + $offset}]]"
        lappend prints "let current$index = i(vin$index)" "print current$index"
    }
    return [join [list {*}$cards .control op {*}$prints .endc .end] \n]
}

# the input steps down onto the level, so the source again sits at the level
# while out settles from above
proc ::predict::step_deck {header netlist levels vh} {
    variable offset
    variable start
    variable step_edge
    variable max_step
    variable step_stop
    set cards [deck_start "tracking step" $header $netlist]
    lappend cards "vgate gate 0 $vh"
    set lets {}
    foreach vin $levels index [lsearch -all $levels *] {
        set high [spice_number [expr {$vin + $offset}]]
        set edge [spice_number [expr {$start + $step_edge}]]
        lappend cards "x$index in$index out$index gate 0 nsampler" \
            "vin$index in$index 0 pwl(0 $high $start $high $edge $vin)"
        lappend lets "let error$index = v(out$index) - v(in$index)"
    }
    set names [lmap index [lsearch -all $levels *] {string cat error $index}]
    return [join [list {*}$cards .control "tran $max_step $step_stop 0 $max_step" {*}$lets \
                      "set wr_singlescale" "set wr_vecnames" "wrdata step.txt $names" .endc .end] \n]
}

proc ::predict::edge_deck {header netlist levels vh} {
    variable start
    variable fall
    variable hold
    variable max_step
    set cards [deck_start "gate edge" $header $netlist]
    set end [spice_number [expr {$start + $fall}]]
    lappend cards "vgate gate 0 pwl(0 $vh $start $vh $end 0)"
    set measures {}
    foreach vin $levels index [lsearch -all $levels *] {
        lappend cards "x$index in$index out$index gate 0 nsampler" "vin$index in$index 0 $vin"
        lappend measures "let error$index = v(out$index) - v(in$index)" \
            "meas tran before$index find error$index at=$start" \
            "meas tran held$index find error$index at=[spice_number [expr {$end + $hold}]]"
    }
    return [join [list {*}$cards .control "tran $max_step [spice_number [expr {$end + 1.1 * $hold}]] 0 $max_step" \
                      {*}$measures .endc .end] \n]
}

# wrdata columns with one time scale and a header line
proc ::predict::read_trace {path names} {
    if {![file readable $path]} {
        error "predict: no waveform in $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lrange [lindex $lines 0] 1 end]
    if {$header ne $names} {
        error "predict: $path holds '$header', not '$names'"
    }
    set columns [lrepeat [expr {[llength $names] + 1}] {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $columns]} {
            error "predict: $path has a short line: $line"
        }
        set index 0
        foreach value $line {
            lset columns $index end+1 [number $value "waveform value"]
            incr index
        }
    }
    return $columns
}

# line through ln of the error from fit_high down to fit_low of the step
proc ::predict::fit_tau {times errors step after} {
    variable fit_high
    variable fit_low
    variable fit_points
    set high [expr {$fit_high * $step}]
    set low [expr {$fit_low * $step}]
    set xs {}
    set ys {}
    set passed_high 0
    set passed_low 0
    foreach time $times error $errors {
        if {$time <= $after} {
            continue
        }
        if {$error < $high} {
            set passed_high 1
        }
        if {$error < $low} {
            set passed_low 1
            break
        }
        if {$passed_high} {
            lappend xs $time
            lappend ys [expr {log($error)}]
        }
    }
    if {!$passed_high || !$passed_low} {
        error "predict: the step error never fell from [format %g $high] to [format %g $low] V"
    }
    set count [llength $xs]
    if {$count < $fit_points} {
        error "predict: $count time points between the thresholds, too few to fit"
    }
    set slope [lindex [::borsamp::line_fit $xs $ys] 0]
    if {$slope >= 0} {
        error "predict: the step error does not decay"
    }
    return [expr {-1.0 / $slope}]
}

# shift is the signed move of the held level, pedestal its magnitude
proc ::predict::simulate {folder header netlist levels vh} {
    variable offset
    variable start
    variable step_edge
    set indices [lsearch -all $levels *]

    set output [run_ngspice [file join $folder ron] [ron_deck $header $netlist $levels $vh]]
    set currents [read_values $output [lmap index $indices {string cat current $index}]]
    set ron [lmap current $currents {
        if {$current <= 0} {
            error "predict: on-resistance current $current A flows the wrong way"
        }
        expr {$offset / $current}
    }]

    run_ngspice [file join $folder step] [step_deck $header $netlist $levels $vh]
    set names [lmap index $indices {string cat error $index}]
    set columns [read_trace [file join $folder step step.txt] $names]
    set tau [lmap index $indices {
        fit_tau [lindex $columns 0] [lindex $columns $index+1] $offset [expr {$start + $step_edge}]
    }]

    set output [run_ngspice [file join $folder edge] [edge_deck $header $netlist $levels $vh]]
    set before [read_values $output [lmap index $indices {string cat before $index}]]
    set held [read_values $output [lmap index $indices {string cat held $index}]]
    set shift [lmap first $before last $held {expr {$last - $first}}]
    set pedestal [lmap value $shift {expr {abs($value)}}]

    return [dict create ron $ron tau $tau pedestal $pedestal shift $shift]
}

proc ::predict::figures {levels simulated predicted} {
    set lines {}
    foreach key {ron tau pedestal} {
        set predicted_values [lmap row $predicted {dict get $row $key}]
        set percent [greatest_error [dict get $simulated $key] $predicted_values]
        lappend lines [format "%s_error_pct = %.7e" $key $percent]
    }
    foreach vin $levels index [lsearch -all $levels *] {
        lappend lines [format "level_l%d = %.7e" $index $vin]
        foreach key {ron tau pedestal} {
            lappend lines [format "%s_sim_l%d = %.7e" $key $index [lindex [dict get $simulated $key] $index]] \
                [format "%s_pred_l%d = %.7e" $key $index [dict get [lindex $predicted $index] $key]]
        }
    }
    return [join $lines \n]
}

proc ::predict::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "predict: $name is not set; run the bench through signoff"
    }
    return $env($name)
}

proc ::predict::main {} {
    variable root
    set corner [environment SIGNOFF_CORNER]
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [number [environment SIGNOFF_VDD] SIGNOFF_VDD]

    set setup [setup $root $corner]
    set vh [dict get $setup plain vh]
    if {abs($vdd - $vh) > 1e-9} {
        error "predict: corner $corner is at $vdd V, the sizer predicts with the gate at $vh V"
    }
    set levels [dict get $setup levels]
    set predicted [predictions $setup $levels]

    set simulated [simulate $folder $header $netlist $levels $vh]
    puts [figures $levels $simulated $predicted]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::predict::main message]} {
        puts stderr $message
        exit 1
    }
}
