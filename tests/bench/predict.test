source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches predict predict.tcl]

set folder [file join $root build tests predict]
file delete -force $folder
file mkdir $folder
set netlist [file join $root cells nsampler.spice]
set bench [file join $root benches predict predict.tcl]

set header [write_text [file join $folder tt.spice] "[::borsamp::model_header [corner_named [file join $root signoff nsampler.limits.toml] tt]]\n"]

# the bench as signoff starts it, from the project root
proc run_bench {name corner netlist} {
    set run [file join $::folder $name]
    file mkdir $run
    set command [list env SIGNOFF_CORNER=$corner SIGNOFF_DIR=$run SIGNOFF_VDD=1.8 \
                     SIGNOFF_HEADER=$::header SIGNOFF_NETLIST=$netlist \
                     [info nameofexecutable] $::bench]
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    return [list $status $output]
}

proc printed_numbers {output} {
    regexp -all -inline -line {^\w+ = \S+$} $output
}

# error arithmetic

test predict-1.1 {greatest error over unequal values, in both orders} -body {
    list [format %.4f [::predict::greatest_error {100 200 50} {110 150 55}]] \
        [format %.4f [::predict::greatest_error {50 200 100} {55 150 110}]]
} -result {25.0000 25.0000}

test predict-1.2 {the error is relative to the simulated value} -body {
    list [format %.4f [::predict::error_pct 80 100]] [format %.4f [::predict::error_pct 100 80]]
} -result {25.0000 20.0000}

test predict-1.3 {a zero simulated value is an error} -body {
    ::predict::greatest_error {100 0} {100 90}
} -returnCodes error -result {predict: simulated value 0.0 is not positive}

test predict-1.4 {a negative simulated value is an error} -body {
    ::predict::error_pct -0.012 0.012
} -returnCodes error -result {predict: simulated value -0.012 is not positive}

test predict-1.5 {levels without predictions are an error} -body {
    ::predict::greatest_error {100 200} {100}
} -returnCodes error -result {predict: 2 simulated against 1 predicted values}

# simulator output

test predict-2.1 {a printed value that is not a number is an error} -body {
    ::predict::read_values "q = 1.0e-3\nr = abc\n" {q r}
} -returnCodes error -result {predict: r 'abc' is not a number}

test predict-2.2 {a value that was not printed is an error} -body {
    ::predict::read_values "q = 1.0e-3\n" {q r}
} -returnCodes error -result {predict: no value of r was printed}

test predict-2.3 {an empty or nan value is an error} -body {
    list [catch {::predict::read_values "r =\n" r} message] $message \
        [catch {::predict::read_values "r = nan\n" r} message] $message
} -result {1 {predict: r '' is not a number} 1 {predict: r 'nan' is not a number}}

test predict-2.4 {values are read by name from a simulator log} -body {
    lmap value [::predict::read_values "Circuit: x\nheld0               =  -1.143161e-02\ncurrent0 = 8.0638534e-05\n" \
                    {current0 held0}] {format %.7e $value}
} -result {8.0638534e-05 -1.1431610e-02}

test predict-2.5 {a waveform line with a missing value is an error} -body {
    ::predict::read_trace [write_text [file join $folder short.txt] \
                               " time error0 error1\n0.0 1e-2 1e-2\n1e-12 9e-3\n"] {error0 error1}
} -returnCodes error -match glob -result {predict: * has a short line: 1e-12 9e-3}

test predict-2.6 {the fit gives back the time constant of a drawn decay} -body {
    set times {}
    set errors {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend times [expr {$i * 1e-12}]
        lappend errors [expr {0.01 * exp(-$i * 1e-12 / 100e-12)}]
    }
    format %.6g [::predict::fit_tau $times $errors 0.01 0.0]
} -result 1e-10

test predict-2.7 {a decay that does not reach the lower threshold is an error} -body {
    set times {}
    set errors {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend times [expr {$i * 1e-12}]
        lappend errors [expr {0.01 * exp(-$i * 1e-12 / 100e-12)}]
    }
    ::predict::fit_tau $times $errors 0.01 0.0
} -returnCodes error -match glob -result {predict: the step error never fell from *}

# predictions

test predict-3.1 {the sizer refuses a level outside the range, and the bench passes it on} -body {
    ::predict::predictions [::predict::setup $root tt] {0.0 1.3}
} -returnCodes error -result {predict: 1.3 V is outside the plain sampler's range, 0 to 0.699 V, which overdrive_floor 0.3 V sets at ss_cold}

test predict-3.2 {five levels from 0 V to the top of the range} -body {
    dict get [::predict::setup $root tt] levels
} -result {0 0.1747 0.3495 0.5242 0.699}

# schematic netlist at tt, 0 V

set schematic [::predict::simulate [file join $folder schematic] $header $netlist {0.0} 1.8]

# the mim of the netlist with the kit's nominal density and edge:
# 2.0 fF/um2 * (22.21 + 0.15)^2 = 999.94 fF. the junctions and overlap on out
# add about 1 %.
test predict-4.1 {simulated tau matches simulated on-resistance times the netlist's capacitance} -body {
    set cap [lindex [lmap device [dict get [read_subckt $netlist nsampler] devices] {
        if {[dict get $device model] ne "sky130_fd_pr__cap_mim_m3_1"} continue
        set device
    }] 0]
    set c [mim_capacitance [dict get $cap params w] [dict get $cap params l] \
               [kit_cap_param sw_cap_mim_ca] [expr {[kit_cap_param sw_cap_mim_dw] * 1e6}]]
    set tau [lindex [dict get $schematic tau] 0]
    set ron [lindex [dict get $schematic ron] 0]
    list [within_pct $tau [expr {$ron * $c}] 5] [format %.3f [expr {$tau / ($ron * $c)}]]
} -match glob -result {1 *}

# hand calculation at tt, 0 V, from design/constants/tt.tcl at L = 0.18 um
# (Cox 7.7939 fF/um2, model Vth 0.70409 V at zero source-bulk bias, Cov
# 0.25473 fF/um) and Cs 999.94 fF:
#   channel     10 * 0.18 * 7.7939 fF * (1.8 - 0.70409 - 0) / (2 * 999.94 fF) = 7.6877 mV
#   feedthrough 0.25473 fF * 10 * (1.8 - 0) / (999.94 fF + 2.5473 fF)       = 4.5738 mV
#   total 12.262 mV, held level below the input
test predict-4.2 {simulated pedestal against the hand calculation, sign included} -body {
    set shift [lindex [dict get $schematic shift] 0]
    list [expr {$shift < 0}] [within_pct [expr {-$shift}] 12.262e-3 15] [format %.3f [expr {$shift * 1e3}]]
} -match glob -result {1 1 *}

# the whole bench

test predict-5.1 {the bench prints the three rows and each level with seven digits} -body {
    lassign [run_bench whole tt $netlist] status output
    set lines [printed_numbers $output]
    set rows [lmap line $lines {
        if {![regexp {^(\w+_error_pct) = (\d\.\d{6,}e[-+]\d+)$} $line -> name]} continue
        set name
    }]
    list $status $rows [llength $lines]
} -result {0 {ron_error_pct tau_error_pct pedestal_error_pct} 38}

test predict-5.2 {the bench fails and prints no figure without the signoff environment} -body {
    set here [pwd]
    cd $root
    set unset {}
    foreach name {CORNER DIR VDD HEADER NETLIST} {
        lappend unset -u SIGNOFF_$name
    }
    set status [catch {exec env {*}$unset [info nameofexecutable] $bench 2>@1} output]
    cd $here
    list $status [printed_numbers $output] $output
} -match glob -result {1 {} {predict: SIGNOFF_CORNER is not set; run the bench through signoff*}}

test predict-5.3 {the bench fails and prints no figure when the netlist has no nsampler} -body {
    set empty [write_text [file join $folder empty.spice] "* no cells\n"]
    lassign [run_bench empty tt $empty] status output
    list $status [printed_numbers $output]
} -match glob -result {1 {}}

test predict-5.4 {the bench fails on a corner with no constants} -body {
    lassign [run_bench nocorner nocorner $netlist] status output
    list $status [printed_numbers $output] $output
} -match glob -result {1 {} {predict: no constants for corner nocorner*}}

cleanupTests
