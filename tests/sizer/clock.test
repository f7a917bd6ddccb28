source [file join [file dirname [info script]] sizer_helpers.tcl]

set spec [default_spec]
set input {w 4.2 needed 2.0 least 4.2}

test clock-1.1 {least: the smallest value, found last} -body {
    dict get [::borsamp::least {{v 3} {v 2} {v 1}} v] v
} -result 1

test clock-1.2 {least: the smallest value, found first} -body {
    dict get [::borsamp::least {{v 1} {v 3} {v 2}} v] v
} -result 1

test clock-1.3 {least of no cases is an error} -body {
    ::borsamp::least {} v
} -returnCodes error -result {least: no cases}

# 4 * 0.15 * 8 fF + 2 * 4 * 0.2 fF = 4.8 + 1.6 = 6.4 fF
test clock-2.1 {switch gate load by hand} -body {
    format %.4g [::borsamp::gate_load [::borsamp::device_constants [made_up_corner c] n 0.15] 4 0.15]
} -result 6.4e-15

# load 2 * 6.4 fF + 10 fF = 22.8 fF; off below 0.7 + 0.5 = 1.2 V; driver
# current 1e-4 * (2 / 0.15) * 1.3^2 = 2.2533 mA; 22.8 fF * 0.6 V / 2.2533 mA
# = 6.071 ps, after half the 0.2 ns edge: 106.07 ps
test clock-2.2 {bottom-plate turn-off time by hand} -body {
    format %.2f [expr {[::borsamp::turn_off_time [made_up_corner c] 0.7 4] * 1e12}]
} -result 106.07

test clock-2.3 {the slowest corner sets the delay, in both orders} -body {
    set slow [made_up_corner slow kp 1e-4]
    set fast [made_up_corner fast kp 2e-4]
    list [dict get [::borsamp::bottom_plate_delay [dict create slow $slow fast $fast] 0.7 4] corner] \
        [dict get [::borsamp::bottom_plate_delay [dict create fast $fast slow $slow] 0.7 4] corner]
} -result {slow slow}

# 106.07 ps + 0.5 ns skew = 0.606 ns, rounded up to 0.7 ns
test clock-2.4 {delay is the turn-off time and the skew margin, rounded up} -body {
    format %.1f [expr {[dict get [::borsamp::bottom_plate_delay [dict create c [made_up_corner c]] 0.7 4] delay] * 1e9}]
} -result 0.7

test clock-2.5 {the clock table at 5 MHz with a 0.7 ns delay} -body {
    ::borsamp::clock_table $spec 0.7e-9
} -result {p1 {0 95} p1e {0 94.3} p2d {100 195} p2e {100 194.3}}

# gates on the node: the input switch (4.2 um), bottom 2.10, precharge 1.05,
# pass 1.05 and tie 0.42, 8.82 um at 0.15 * 8 fF + 2 * 0.2 fF = 1.6 fF/um,
# 14.112 fF. junctions at 0.5 fF/um: precharge, tie and guard, 2.52 um, 1.26
# fF. with 5 fF of wiring the node is 20.372 fF. Cb = 9 * 20.372 = 183.348
# fF; side sqrt(183.348 / 2) - 0.15 = 9.4246, so 9.43 um, 2 * 9.58^2 =
# 183.553 fF; the gate keeps 183.553 / 203.925 = 0.90010 of vdd
test clock-3.1 {bootstrap capacitor by hand} -body {
    set boot [::borsamp::bootstrap_capacitor [dict create c [made_up_corner c]] $input]
    list [format %.2f [expr {[dict get $boot needed] * 1e15}]] [format %.2f [dict get $boot side]] \
        [format %.2f [expr {[dict get $boot cb] * 1e15}]] [format %.5f [dict get $boot share]]
} -result {183.35 9.43 183.55 0.90010}

test clock-3.6 {the bootstrap cell's widths follow the input switch, never under the kit's least} -body {
    list [::borsamp::boot_widths 4.2] [::borsamp::boot_widths 0.42]
} -result {{bottom 2.10 precharge 1.05 pass 1.05 tie 0.42 guard 1.05 discharge 1.05 ground 1.05 follow 1.05 lift 0.42} {bottom 0.42 precharge 0.42 pass 0.42 tie 0.42 guard 0.42 discharge 0.42 ground 0.42 follow 0.42 lift 0.42}}

# the buffer's last nfet is the driver that the turn-off time assumes
test clock-3.7 {clock buffer widths} -body {
    list [::borsamp::clock_buffer] [expr {[dict get [::borsamp::clock_buffer] last n] == $::borsamp::driver_width}]
} -result {{first {n 1.00 p 2.50} last {n 2.00 p 5.00}} 1}

test clock-3.2 {the bootstrap keeps 90 % at every corner, in both orders of density} -body {
    set sparse [made_up_corner sparse ca 1.78e-15]
    set dense [made_up_corner dense ca 2.23e-15]
    lmap pair [list [dict create sparse $sparse dense $dense] [dict create dense $dense sparse $sparse]] {
        set boot [::borsamp::bootstrap_capacitor $pair $input]
        list [dict get $boot drive_corner] [expr {[dict get $boot share] >= 0.9}] [format %.3f [dict get $boot share]]
    }
} -result {{sparse 1 0.900} {sparse 1 0.900}}

test clock-3.3 {a tenth of the bootstrap capacitor leaves under half the drive} -body {
    set corner [made_up_corner c]
    set boot [::borsamp::bootstrap_capacitor [dict create c $corner] $input]
    set cb [expr {[dict get $boot cb] / 10.0}]
    set node [::borsamp::boot_node $corner 4.2]
    format %.3f [expr {$cb / ($cb + $node)}]
} -result 0.474

# input switches of 0.01 and 0.05 um on a corner with no junctions, a gate
# oxide of 0.1 fF/um2 and a made-up wiring of 0.32 fF. every device of the
# cell is at the kit's 0.42 um, so the node is 0.415 fF/um * (w + 1.68 um) +
# 0.32 fF and Cb 9 times it. 0.01 um: Cb 9.192 fF, side sqrt(9.192 / 2) -
# 0.15 = 1.994 um, raised to 2 um; 0.05 um: Cb 9.342 fF, side 2.011 um, kept
# and rounded up to 2.02 um
test clock-3.4 {a bootstrap capacitor under the kit's least mim side is raised to it, one over is kept} -setup {
    set saved $::borsamp::boot_wiring
    set ::borsamp::boot_wiring 0.32e-15
} -body {
    lmap w {0.01 0.05} {
        set corner [made_up_corner c cj 0.0 pcj 0.0 cox 1e-16]
        set boot [::borsamp::bootstrap_capacitor [dict create c $corner] [list w $w needed $w least 0.01]]
        list [format %.2f [dict get $boot side]] [expr {[dict get $boot share] > 0.9}]
    }
} -cleanup {
    set ::borsamp::boot_wiring $saved
} -result {{2.00 1} {2.02 1}}

# 56.8 um: gates of 56.8 + 28.40 + 14.20 + 14.20 + 0.42 = 114.02 um at 1.6
# fF/um, junctions of 14.20 + 0.42 + 14.20 = 28.82 um at 0.5 fF/um and 5 fF,
# a node of 201.842 fF; Cb 1816.58 fF and a side of sqrt(908.29) - 0.15 =
# 29.988 um. 56.9 um gives 202.208 fF and 30.015 um, past the 30 um that the
# kit's generator draws
test clock-3.5 {a bootstrap capacitor just inside the kit's largest mim side passes, just past is refused} -body {
    set one [dict create c [made_up_corner c]]
    list [format %.2f [dict get [::borsamp::bootstrap_capacitor $one {w 56.8 needed 56.8 least 4.2}] side]] \
        [catch {::borsamp::bootstrap_capacitor $one {w 56.9 needed 56.9 least 4.2}} message] $message
} -result {29.99 1 {clock: the bootstrap capacitor of the 56.9 um input switch, whose width settling_margin sets, needs a 30.02 um square mim at c, past the kit's 30 um side}}

cleanupTests
