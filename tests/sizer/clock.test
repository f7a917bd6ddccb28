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
# current 1e-4 * (4 / 0.15) * 1.3^2 = 4.5067 mA; 22.8 fF * 0.6 V / 4.5067 mA
# = 3.036 ps, after half the 0.2 ns edge: 103.04 ps
test clock-2.2 {bottom-plate turn-off time by hand} -body {
    format %.2f [expr {[::borsamp::turn_off_time [made_up_corner c] 0.7 4] * 1e12}]
} -result 103.04

test clock-2.3 {the slowest corner sets the delay, in both orders} -body {
    set slow [made_up_corner slow kp 1e-4]
    set fast [made_up_corner fast kp 2e-4]
    list [dict get [::borsamp::bottom_plate_delay [dict create slow $slow fast $fast] 0.7 4] corner] \
        [dict get [::borsamp::bottom_plate_delay [dict create fast $fast slow $slow] 0.7 4] corner]
} -result {slow slow}

# 103.04 ps + 0.5 ns skew = 0.603 ns, rounded up to 0.7 ns
test clock-2.4 {delay is the turn-off time and the skew margin, rounded up} -body {
    format %.1f [expr {[dict get [::borsamp::bottom_plate_delay [dict create c [made_up_corner c]] 0.7 4] delay] * 1e9}]
} -result 0.7

test clock-2.5 {the clock table at 5 MHz with a 0.7 ns delay} -body {
    ::borsamp::clock_table $spec 0.7e-9
} -result {p1 {0 95} p1e {0 94.3} p2d {100 195} p2e {100 194.3}}

# gates on the node: the input switch (4.2 um), bottom 2.10, precharge 8.40,
# pass 1.05, tie 0.42 and relay 1.05, 17.22 um at 0.15 * 8 fF + 2 * 0.2 fF
# = 1.6 fF/um, 27.552 fF. junctions at 0.5 fF/um: precharge 8.40, tie 0.42
# and guard 4.20, 13.02 um, 6.51 fF. with 5 fF of wiring the node is 39.062
# fF. Cb = 9 * 39.062 = 351.558 fF; side sqrt(351.558 / 2) - 0.15 =
# 13.1082, so 13.11 um, 2 * 13.26^2 = 351.655 fF; the gate keeps 351.655 /
# 390.717 = 0.90002 of vdd
test clock-3.1 {bootstrap capacitor by hand} -body {
    set boot [::borsamp::bootstrap_capacitor [dict create c [made_up_corner c]] $input]
    list [format %.2f [expr {[dict get $boot needed] * 1e15}]] [format %.2f [dict get $boot side]] \
        [format %.2f [expr {[dict get $boot cb] * 1e15}]] [format %.5f [dict get $boot share]]
} -result {351.56 13.11 351.66 0.90002}

test clock-3.6 {the bootstrap cell's widths follow the input switch, never under the kit's least} -body {
    list [::borsamp::boot_widths 4.2] [::borsamp::boot_widths 0.42]
} -result {{bottom 2.10 precharge 8.40 pass 1.05 tie 0.42 guard 4.20 discharge 0.42 ground 0.42 follow 1.05 relay 1.05 lift 1.05} {bottom 0.42 precharge 0.84 pass 0.42 tie 0.42 guard 0.42 discharge 0.42 ground 0.42 follow 0.42 relay 0.42 lift 0.42}}

test clock-3.8 {the discharge and ground nfets are 0.5 um long, the rest at the switch length} -body {
    ::borsamp::boot_lengths
} -result {bottom 0.15 precharge 0.15 pass 0.15 tie 0.15 guard 0.15 discharge 0.50 ground 0.50 follow 0.15 relay 0.15 lift 0.15}

# the buffer's last nfet is the driver that the turn-off time assumes
test clock-3.7 {clock buffer widths} -body {
    list [::borsamp::clock_buffer] [expr {[dict get [::borsamp::clock_buffer] last n] == $::borsamp::driver_width}]
} -result {{first {n 2.00 p 5.00} last {n 4.00 p 10.00}} 1}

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
# oxide of 0.1 fF/um2 and a made-up wiring of 0.15 fF. every device of the
# cell is at the kit's 0.42 um, so the node is 0.415 fF/um * (w + 2.10 um) +
# 0.15 fF and Cb 9 times it. 0.01 um: Cb 9.231 fF, side sqrt(9.231 / 2) -
# 0.15 = 1.998 um, raised to 2 um; 0.05 um: Cb 9.380 fF, side 2.016 um, kept
# and rounded up to 2.02 um
test clock-3.4 {a bootstrap capacitor under the kit's least mim side is raised to it, one over is kept} -setup {
    set saved $::borsamp::boot_wiring
    set ::borsamp::boot_wiring 0.15e-15
} -body {
    lmap w {0.01 0.05} {
        set corner [made_up_corner c cj 0.0 pcj 0.0 cox 1e-16]
        set boot [::borsamp::bootstrap_capacitor [dict create c $corner] [list w $w needed $w least 0.01]]
        list [format %.2f [dict get $boot side]] [expr {[dict get $boot share] > 0.9}]
    }
} -cleanup {
    set ::borsamp::boot_wiring $saved
} -result {{2.00 1} {2.02 1}}

# 24.82 um: gates of 24.82 + 12.41 + 49.64 + 6.21 + 0.42 + 6.21 = 99.71 um
# at 1.6 fF/um, junctions of 49.64 + 0.42 + 24.82 = 74.88 um at 0.5 fF/um
# and 5 fF, a node of 201.976 fF; Cb 1817.78 fF and a side of
# sqrt(908.89) - 0.15 = 29.998 um. 24.83 um gives 202.055 fF and 30.004
# um, past the 30 um that the kit's generator draws
test clock-3.5 {a bootstrap capacitor just inside the kit's largest mim side passes, just past is refused} -body {
    set one [dict create c [made_up_corner c]]
    list [format %.2f [dict get [::borsamp::bootstrap_capacitor $one {w 24.82 needed 24.82 least 4.2}] side]] \
        [catch {::borsamp::bootstrap_capacitor $one {w 24.83 needed 24.83 least 4.2}} message] $message
} -result {30.00 1 {clock: the bootstrap capacitor of the 24.83 um input switch, whose width settling_margin sets, needs a 30.01 um square mim at c, past the kit's 30 um side}}

cleanupTests
