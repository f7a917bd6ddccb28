source [file join [file dirname [info script]] .. helpers.tcl]
lappend auto_path [file join $root sizer]
package require borsamp

set folder [file join $root build tests lib]
file delete -force $folder
file mkdir $folder
set lib [file join $root benches lib]
set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]

proc run_deck {name lines} {
    set deck [join [list "* $name" ".param vdd=1.8" ".include [file join $::lib sizes.sp]" {*}$lines ".end"] \n]
    ::borsamp::run_ngspice [file join $::folder $name] $deck {"set numdgt=10"}
}

proc value {output name} {
    lindex [printed_values $output $name] 0
}

proc table_edge {phase which} {
    expr {[lindex [dict get $::sizes clocks $phase] $which] * 1e-9}
}

# clocks

# the code is high at the p1 rises of 205.7 and 405.7 ns and low at 605.7
# and 805.7 ns, so the transfers that follow take p2dp, p2dp, p2dn and p2dn.
# the first transfer, before any p1 rise, takes p2dn.
set clocks [run_deck clocks [list \
    ".include [file join $lib clocks.sp]" \
    "vcode code 0 pwl(0 1.8 500n 1.8 500.2n 0)" \
    "xclocks p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks" \
    "vdd vdd 0 1.8" \
    ".tran 0.01n 1000n" \
    ".control" "run" \
    "meas tran p1_rise when v(p1)=0.9 rise=1" \
    "meas tran p1_fall when v(p1)=0.9 fall=2" \
    "meas tran p1e_rise when v(p1e)=0.9 rise=1" \
    "meas tran p1e_fall when v(p1e)=0.9 fall=2" \
    "meas tran p2e_rise when v(p2e)=0.9 rise=2" \
    "meas tran p2e_fall when v(p2e)=0.9 fall=2" \
    "meas tran p2dp_rise when v(p2dp)=0.9 rise=1" \
    "meas tran p2dp_fall when v(p2dp)=0.9 fall=1" \
    "meas tran p2dn_rise when v(p2dn)=0.9 rise=2" \
    "meas tran p2dp_second when v(p2dp)=0.9 rise=2" \
    "let both = v(p2dp) * v(p2dn)" \
    "meas tran both_max max both from=10n to=1000n" \
    "meas tran p1_low when v(p1)=0.18 fall=2" \
    "meas tran p1_high when v(p1)=1.62 fall=2" \
    "let overlap = v(p1) * (v(p2dp) + v(p2dn) + v(p2e)) + v(p1e) * (v(p2dp) + v(p2dn) + v(p2e))" \
    "meas tran overlap_max max overlap from=10n to=1000n" \
    ".endc"]]

test lib-1.1 {p1 lasts as long as the clock table says} -body {
    format %.3f [expr {([value $clocks p1_fall] - [value $clocks p1_rise]) * 1e9}]
} -result [format %.3f [expr {([table_edge p1 1] - [table_edge p1 0]) * 1e9}]]

test lib-1.2 {p1e rises with p1 and falls the bottom-plate delay before it} -body {
    list [format %.3f [expr {([value $clocks p1e_rise] - [value $clocks p1_rise]) * 1e9}]] \
        [format %.3f [expr {([value $clocks p1_fall] - [value $clocks p1e_fall]) * 1e9}]]
} -result [list 0.000 [format %.3f [expr {([table_edge p1 1] - [table_edge p1e 1]) * 1e9}]]]

test lib-1.3 {p2e starts the non-overlap after p1 falls and ends the delay before p2d} -body {
    list [format %.3f [expr {([value $clocks p2e_rise] - [value $clocks p1_fall]) * 1e9}]] \
        [format %.3f [expr {([value $clocks p2dp_fall] - [value $clocks p2e_fall]) * 1e9}]]
} -result [list [format %.3f [expr {([table_edge p2d 0] - [table_edge p1 1]) * 1e9}]] \
               [format %.3f [expr {([table_edge p2d 1] - [table_edge p2e 1]) * 1e9}]]]

test lib-1.4 {p2dp lasts as long as p2d in the table} -body {
    format %.3f [expr {([value $clocks p2dp_fall] - [value $clocks p2dp_rise]) * 1e9}]
} -result [format %.3f [expr {([table_edge p2d 1] - [table_edge p2d 0]) * 1e9}]]

test lib-1.5 {the code latched at p1 selects p2dp, then p2dn, and never both} -body {
    list [format %.1f [expr {[value $clocks p2dp_rise] * 1e9}]] \
        [format %.1f [expr {[value $clocks p2dn_rise] * 1e9}]] \
        [format %.1f [expr {[value $clocks p2dp_second] * 1e9}]] \
        [expr {[value $clocks both_max] < 1e-6}]
} -result {305.8 705.8 505.8 1}

test lib-1.6 {edges of 0.2 ns, 0.16 ns from 10 to 90 %} -body {
    format %.3f [expr {([value $clocks p1_low] - [value $clocks p1_high]) * 1e9}]
} -result 0.160

test lib-1.7 {no transfer phase overlaps a sampling phase} -body {
    expr {[value $clocks overlap_max] < 1e-6}
} -result 1

# the early and late edges exchanged in a copy of clocks.sp, as the
# phase-swap fault will do, so p1e falls after p1
set swapped_clocks [string map {
    "alate root late lateness" "alate root late earliness"
    "aearly root early earliness" "aearly root early lateness"
} [read_file [file join $lib clocks.sp]]]
set swapped_path [write_text [file join $folder swapped_clocks.sp] $swapped_clocks]
set swapped [run_deck swapped [list \
    ".include $swapped_path" \
    "vcode code 0 1.8" \
    "xclocks p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks" \
    "vdd vdd 0 1.8" \
    ".tran 0.01n 500n" \
    ".control" "run" \
    "meas tran p1_fall when v(p1)=0.9 fall=2" \
    "meas tran p1e_fall when v(p1e)=0.9 fall=2" \
    ".endc"]]

test lib-1.8 {exchanging the two edge buffers of clocks.sp swaps the early and late phases} -body {
    list [expr {$swapped_clocks ne [read_file [file join $lib clocks.sp]]}] \
        [format %.3f [expr {([value $swapped p1e_fall] - [value $swapped p1_fall]) * 1e9}]]
} -result [list 1 [format %.3f [expr {([table_edge p1 1] - [table_edge p1e 1]) * 1e9}]]]

# longer windows and the hold input

regexp {period=(\S+)} [read_file [file join $lib sizes.sp]] -> period

set windows [run_deck windows [list \
    ".include [file join $lib clocks.sp]" \
    "vcode code 0 1.8" \
    "xlong p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks track={5*period}" \
    "xslow q1 q1e q2e q2dp q2dn code 0 vdd 0 clocks transfer={5*period}" \
    "vdd vdd 0 1.8" \
    ".tran 0.01n 2500n" \
    ".control" "run" \
    "meas tran p1_rise when v(p1)=0.9 rise=1" \
    "meas tran p1_fall when v(p1)=0.9 fall=2" \
    "meas tran p2e_rise when v(p2e)=0.9 rise=1" \
    "meas tran p2e_fall when v(p2e)=0.9 fall=1" \
    "meas tran q1_rise when v(q1)=0.9 rise=1" \
    "meas tran q2e_rise when v(q2e)=0.9 rise=1" \
    "meas tran q2e_fall when v(q2e)=0.9 fall=1" \
    ".endc"]]

proc width {run from to} {
    format %.3f [expr {([value $run $to] - [value $run $from]) * 1e9}]
}

test lib-1.9 {a track window of five periods lengthens p1 alone} -body {
    list [width $windows p1_rise p1_fall] [width $windows p2e_rise p2e_fall] \
        [format %.3f [expr {[value $windows p1_rise] * 1e9}]]
} -result [list [format %.3f [expr {([table_edge p1 1] - [table_edge p1 0]) * 1e9 + 4.5 * $period * 1e9}]] \
               [format %.3f [expr {([table_edge p2e 1] - [table_edge p2e 0]) * 1e9}]] \
               [format %.3f [expr {([value $clocks p1_rise] + 4.5 * $period) * 1e9}]]]

test lib-1.10 {a transfer window of five periods lengthens p2e alone} -body {
    list [width $windows q2e_rise q2e_fall] \
        [format %.3f [expr {([value $windows q1_rise] - [value $windows q2e_fall]) * 1e9}]]
} -result [list [format %.3f [expr {([table_edge p2e 1] - [table_edge p2e 0]) * 1e9 + 4.5 * $period * 1e9}]] \
               [format %.3f [expr {([table_edge p1 0] + $period - [table_edge p2e 1]) * 1e9}]]]

# hold is high from 302 to 502 ns, over the transfer phase that would cross
# 0.9 V at 305.8 ns and the track phase that would cross it at 405.8 ns. the
# code falls at 400 ns, so the transfer at 505.8 ns still takes the code
# latched at 205.8 ns
set held [run_deck held [list \
    ".include [file join $lib clocks.sp]" \
    "vcode code 0 pwl(0 1.8 400n 1.8 400.2n 0)" \
    "vhold hold 0 pwl(0 0 302n 0 302.2n 1.8 502n 1.8 502.2n 0)" \
    "xclocks p1 p1e p2e p2dp p2dn code hold vdd 0 clocks" \
    "vdd vdd 0 1.8" \
    ".tran 0.01n 800n" \
    ".control" "run" \
    "meas tran p1_second when v(p1)=0.9 rise=2" \
    "meas tran p1e_second when v(p1e)=0.9 rise=2" \
    "meas tran p2e_second when v(p2e)=0.9 rise=2" \
    "meas tran p2dp_first when v(p2dp)=0.9 rise=1" \
    "let phases = v(p1) + v(p1e) + v(p2e) + v(p2dp) + v(p2dn)" \
    "meas tran held_max max phases from=303n to=502n" \
    ".endc"]]

test lib-1.11 {while hold is high every phase stays low} -body {
    expr {[value $held held_max] < 1e-6}
} -result 1

test lib-1.12 {after hold the phases go on at their usual times, one period later} -body {
    list [format %.1f [expr {[value $held p2e_second] * 1e9}]] \
        [format %.1f [expr {[value $held p1_second] * 1e9}]] \
        [format %.1f [expr {[value $held p1e_second] * 1e9}]]
} -result {505.8 605.8 605.8}

test lib-1.13 {the latch keeps its code through the hold} -body {
    format %.1f [expr {[value $held p2dp_first] * 1e9}]
} -result 505.8

# readout

# a capacitor of cs_nominal whose free plate falls 0.8 V during transfer gives
# its charge to the summing node held at vcms, so the output rises by
# 0.8 V * cs / cf = 0.8 V, less 2e-5 of it for the gain of 1e5
set readout [run_deck readout [list \
    ".include [file join $lib readout.sp]" \
    "vreset reset 0 pwl(0 1.8 100n 1.8 100.2n 0)" \
    "vplate plate 0 pwl(0 0.9 150n 0.9 150.2n 0.1)" \
    "vcms vcms 0 {vcms}" \
    "cs plate sump {cs_nominal}" \
    "cn plate sumn {cs_nominal}" \
    "xread sump sumn outp outn reset vcms readout cf={cs_nominal}" \
    ".tran 0.1n 250n" \
    ".control" "run" \
    "meas tran held find v(outp) at=250n" \
    "meas tran cleared find v(outp) at=90n" \
    "meas tran virtual find v(sump) at=250n" \
    ".endc"]]

test lib-2.1 {the integrator takes the capacitor's charge with the right sense and scale} -body {
    set step [expr {[value $readout held] - [dict get $sizes vcms]}]
    list [format %.4f $step] [expr {abs($step - 0.8) < 0.8 * 5e-5}]
} -result {0.8000 1}

test lib-2.2 {the output sits at vcms while reset is high} -body {
    format %.6f [expr {[value $readout cleared] - [dict get $sizes vcms]}]
} -result 0.000000

test lib-2.3 {the summing node stays at vcms within the gain's error} -body {
    expr {abs([value $readout virtual] - [dict get $sizes vcms]) < 1e-4}
} -result 1

cleanupTests
