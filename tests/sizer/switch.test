source [file join [file dirname [info script]] sizer_helpers.tcl]

set spec [default_spec]
set corners [::borsamp::read_all_constants $root]

test switch-1.1 {greatest: the largest value, found last} -body {
    dict get [::borsamp::greatest {{rw 100} {rw 300} {rw 200}} rw] rw
} -result 300

test switch-1.2 {greatest: the largest value, found first} -body {
    dict get [::borsamp::greatest {{rw 300} {rw 100} {rw 200}} rw] rw
} -result 300

test switch-1.3 {greatest of no cases is an error} -body {
    ::borsamp::greatest {} rw
} -returnCodes error -result {greatest: no cases}

# hand calculation: gate 1.8 V, source at vcms 0.7 V, vt0 0.5 V, no body
# effect: overdrive 0.6 V, R W = L / (kp Vov) = 0.15 / (1e-4 * 0.6) = 2500 ohm um
test switch-2.1 {greatest on-resistance over corners, weak corner first} -body {
    set pair [dict create weak [made_up_corner weak kp 1e-4] strong [made_up_corner strong kp 2e-4]]
    set worst [::borsamp::switch_resistance [::borsamp::switch_cases $spec 0.7 4.0] \
                   bottom_plate $pair 0.3]
    list [dict get $worst corner] [format %.1f [dict get $worst rw]]
} -result {weak 2500.0}

test switch-2.2 {greatest on-resistance over corners, weak corner last} -body {
    set pair [dict create strong [made_up_corner strong kp 2e-4] weak [made_up_corner weak kp 1e-4]]
    set worst [::borsamp::switch_resistance [::borsamp::switch_cases $spec 0.7 4.0] \
                   bottom_plate $pair 0.3]
    list [dict get $worst corner] [format %.1f [dict get $worst rw]]
} -result {weak 2500.0}

# the input levels run upwards; with body effect the top level is worst, and
# with a falling threshold (a made-up negative gamma) the bottom level is
test switch-2.3 {greatest on-resistance over the input range, worst level last} -body {
    set one [dict create c [made_up_corner c gamma 0.4]]
    dict get [::borsamp::switch_resistance [::borsamp::switch_cases $spec 0.7 4.0] input $one 0.3] where
} -result {input 1.3 V, plate 1.3 V}

test switch-2.4 {greatest on-resistance over the input range, worst level first} -body {
    set one [dict create c [made_up_corner c gamma -0.1]]
    dict get [::borsamp::switch_resistance [::borsamp::switch_cases $spec 0.7 4.0] input $one 0.3] where
} -result {input 0.5 V, plate 0.5 V}

proc one_case {switch args} {
    dict create switch $switch where here devices $args
}

test switch-3.1 {an overdrive just over the floor conducts} -body {
    set case [one_case bottom_plate {type n vgs 0.8001 vsb 0.0 share 1.0}]
    format %.6g [::borsamp::case_conductance $case [made_up_corner c1] 0.3]
} -result [format %.6g [expr {2e-4 * 0.3001 / 0.15}]]

test switch-3.2 {an overdrive just under the floor is refused, naming switch, corner and voltage} -body {
    set case [one_case bottom_plate {type n vgs 0.7999 vsb 0.0 share 1.0}]
    ::borsamp::case_conductance $case [made_up_corner c1] 0.3
} -returnCodes error -result {switch: bottom_plate switch is under the 0.3 V overdrive_floor at c1, here: nfet overdrive 0.2999 V}

test switch-3.3 {a reference gate with its nfet off conducts through its pfet alone} -body {
    set case [one_case reference {type n vgs 0.5 vsb 1.3 share 1.0} {type p vgs 1.3 vsb 0.5 share 4.0}]
    format %.6g [::borsamp::case_conductance $case [made_up_corner c1] 0.3]
} -result [format %.6g [expr {4.0 * 5e-5 * 0.7 / 0.15}]]

test switch-3.4 {a reference gate with both devices under the floor is refused} -body {
    set case [one_case reference {type n vgs 0.5 vsb 1.3 share 1.0} {type p vgs 0.8 vsb 0.5 share 4.0}]
    ::borsamp::case_conductance $case [made_up_corner c1] 0.3
} -returnCodes error -result {switch: reference switch is under the 0.3 V overdrive_floor at c1, here: pfet overdrive 0.2000 V}

# bottom-plate switch at vcms 0.7 V with its gate at 1.8 V: vt0 0.9 V leaves
# 0.2 V and vt0 0.95 V leaves 0.15 V of overdrive, so the second decides
test switch-3.5 {a switch under the floor is refused where its overdrive is least, in both orders} -body {
    set low [made_up_corner low vt0 0.9]
    set lower [made_up_corner lower vt0 0.95]
    lmap pair [list [dict create low $low lower $lower] [dict create lower $lower low $low]] {
        catch {::borsamp::switch_resistance [::borsamp::switch_cases $spec 0.7 4.0] bottom_plate $pair 0.3} message
        regexp -inline {at \w+, island [0-9.]+ V.*$} $message
    }
} -result {{{at lower, island 0.700 V, vcms 0.700 V: nfet overdrive 0.1500 V}} {{at lower, island 0.700 V, vcms 0.700 V: nfet overdrive 0.1500 V}}}

test switch-4.1 {vcms at 0.9 V is refused at ss_cold} -body {
    ::borsamp::size_switches $spec [dict create ss_cold [dict get $corners ss_cold]] 0.9 4.0 1300.0
} -returnCodes error -match glob -result {switch: bottom_plate switch is under the 0.3 V overdrive_floor at ss_cold, island 0.900 V, vcms 0.900 V: nfet overdrive *}

test switch-4.2 {vcms is the highest level over the floor: 0.70 V passes and 0.71 V is refused} -body {
    set vcms [::borsamp::choose_vcms $spec $corners]
    set refused [catch {::borsamp::size_switches $spec $corners 0.71 4.0 1300.0} message]
    list $vcms $refused [string match {*bottom_plate switch is under*} $message]
} -result {0.70 1 1}

# 1.8 - vcms - vt0 >= 0.3: vt0 0.5 allows 1.0 V, capped at vcm; vt0 0.8 allows 0.7 V
test switch-4.3 {vcms by hand from made-up thresholds} -body {
    list [::borsamp::choose_vcms $spec [dict create c [made_up_corner c vt0 0.5]]] \
        [::borsamp::choose_vcms $spec [dict create c [made_up_corner c vt0 0.8]]]
} -result {0.90 0.70}

test switch-4.4 {a vcms that lets the island fall under -0.2 V is refused} -body {
    ::borsamp::choose_vcms $spec [dict create c [made_up_corner c vt0 1.0]]
} -returnCodes error -result {switch: vcms 0.500 V lets the island fall to -0.300 V in the 0.80 V transfer step that the swing sets, under -0.2 V}

test switch-4.5 {the island bound: just at -0.2 V passes, just under fails} -body {
    list [catch {::borsamp::check_island 0.6 0.8}] [catch {::borsamp::check_island 0.599 0.8}]
} -result {0 1}

# with made-up constants the input switch's worst R W is fixed; the budget is
# chosen so that it needs 4.205 um (rounded up to 4.21) or 4.195 um (raised
# to the least allowed 4.2 um)
test switch-5.1 {input switch width just over and just under 4.2 um} -body {
    set one [dict create c [made_up_corner c]]
    set rw [dict get [::borsamp::switch_resistance [::borsamp::switch_cases $spec 0.7 4.0] input $one 0.3] rw]
    lmap needed {4.205 4.195} {
        dict get [::borsamp::size_switches $spec $one 0.7 4.0 [expr {2.0 * $rw / $needed}]] input w
    }
} -result {4.21 4.20}

test switch-5.2 {the other switches are never under the kit's 0.42 um} -body {
    set one [dict create c [made_up_corner c]]
    set sizes [::borsamp::size_switches $spec $one 0.7 4.0 1e9]
    lmap switch {bottom_plate summing reference} {dict get $sizes $switch w}
} -result {0.42 0.42 0.42}

# hand calculation: track window 100 - 5 - 5 = 90 ns; ln(1.6 / 50e-6) = 10.3735;
# tau = 90 ns / (10.3735 * 3) = 2.8920 ns; R = 2.8920 ns / 2.22 pF = 1302.7 ohm
test switch-6.1 {track window and series budget by hand} -body {
    set budget [::borsamp::series_budget $spec [::borsamp::track_window $spec] 50e-6 2.22e-12]
    list [format %.1f [expr {[dict get $budget window] * 1e9}]] \
        [format %.4f [dict get $budget time_constants]] \
        [format %.4f [expr {[dict get $budget tau] * 1e9}]] [format %.1f [dict get $budget resistance]]
} -result {90.0 10.3735 2.8920 1302.7}

# hand calculation: gate-source 0.9 * 1.8 = 1.62 V, vt0 0.5 V, no body effect:
# charge 10 * 0.15 * 8e-15 * 1.12 = 13.44 fC, half 6.72 fC; node 10 * 0.5 fF
# (input) + 2 * 2 * 0.5 fF (reference nfets) + 2 * 8 * 0.5 fF (pfets)
# + (4 + 4) * 0.5 fF (island) = 19 fF; step 6.72 / 19 = 0.3537 V
set made_up_sizes {input {w 10 needed 3.0 least 10} bottom_plate {w 4} summing {w 4} reference {w 2 wp 8}}

test switch-7.1 {floating-node step by hand} -body {
    set step [::borsamp::floating_step $spec [dict create c [made_up_corner c]] 0.7 $made_up_sizes]
    list [format %.3g [expr {[dict get $step charge] * 1e15}]] \
        [format %.3g [expr {[dict get $step node] * 1e15}]] [format %.4f [dict get $step dv]]
} -result {13.4 19 0.3537}

test switch-7.2 {floating-node step, greatest over corners in both orders} -body {
    set thick [made_up_corner thick cox 4e-15]
    set thin [made_up_corner thin cox 8e-15]
    list [dict get [::borsamp::floating_step $spec [dict create thick $thick thin $thin] 0.7 $made_up_sizes] corner] \
        [dict get [::borsamp::floating_step $spec [dict create thin $thin thick $thick] 0.7 $made_up_sizes] corner]
} -result {thin thin}

test switch-7.3 {floating-node bound: 0.2 V passes, just over is refused} -body {
    set at {dv 0.2 charge 1e-14 node 2.5e-14 corner c where {input 0.5 V} width 10 key input_min_width}
    set over {dv 0.2001 charge 1e-14 node 2.5e-14 corner c where {input 0.5 V} width 10 key input_min_width}
    list [dict get [::borsamp::check_floating $at] dv] [catch {::borsamp::check_floating $over} message] $message
} -result {0.2 1 {switch: half the channel charge of the 10 um input switch, whose width input_min_width sets, 5 fC, moves the floating plates by 0.200 V through 25 fF at c, input 0.5 V; the bound is 0.2 V}}

test switch-7.4 {a 4.2 by 1.3 um input switch on 1 pF is refused by the floating-node bound} -body {
    set step [::borsamp::floating_step $spec [dict create c [made_up_corner c]] 0.7 $made_up_sizes]
    # the same charge per area on a 1.3 um channel of 4.2 um width
    set charge [expr {[dict get $step charge] * 4.2 * 1.3 / (10 * 0.15)}]
    dict set step charge $charge
    dict set step dv [expr {$charge / 2.0 / [dict get $step node]}]
    catch {::borsamp::check_floating $step}
} -result 1

test switch-4.6 {no vcms over the floor is refused, naming vcm and overdrive_floor} -body {
    ::borsamp::choose_vcms $spec [dict create c [made_up_corner c vt0 1.6]]
} -returnCodes error -result {switch: no vcms from vcm 0.9 V down keeps the bottom-plate and summing switches over the 0.3 V overdrive_floor}

test switch-6.2 {a clock with no track window is refused, naming fs} -body {
    ::borsamp::track_window [dict replace $spec fs 5e7]
} -returnCodes error -result {switch: fs 5e7 Hz leaves no track window}

# the input switch at its least width is set by input_min_width; one that the
# series resistance makes wider is set by the settling budget
test switch-7.5 {the floating step names the key that sets the input width} -body {
    set one [dict create c [made_up_corner c]]
    lmap input {{w 10 needed 3.0 least 10} {w 10 needed 9.995 least 4.2}} {
        set sizes [dict replace $made_up_sizes input $input]
        dict get [::borsamp::floating_step $spec $one 0.7 $sizes] key
    }
} -result {input_min_width settling_margin}

test switch-8.1 {a corner without constants at the switch length is an error} -body {
    set corner [made_up_corner c]
    dict unset corner nfet 0.15
    ::borsamp::device_constants $corner n 0.15
} -returnCodes error -result {constants: corner c has no nfet at L = 0.15 um}

cleanupTests
