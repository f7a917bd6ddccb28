# types out the test records of tests/cases/stress, from the project root:
#   tclsh tests/cases/stress/make_cases.tcl
set out tests/cases/stress
set times_ns {190 200 250 251 253 254 400 450 451 453 454 600}

# a net's value at each time: base everywhere, peak on the plateaus of the
# pulses that start (ramp 1 ns, plateau, ramp 1 ns) at the given times
proc wave {base peak starts plateau} {
    global times_ns
    lmap t $times_ns {
        set v $base
        foreach s $starts {
            if {$t >= $s + 1 && $t <= $s + 1 + $plateau} { set v $peak }
        }
        set v
    }
}

proc write_record {path devices nets cases} {
    global times_ns
    set lines [list "# typed out by tests/cases/stress/make_cases.tcl" "corner = tt" "period = 2e-07" "start = 2e-07" "periods = 2" "devices = [llength $devices]"]
    foreach device $devices { lappend lines "device = $device" }
    foreach {case columns} $cases {
        lappend lines "case = $case" "columns = time [join $nets]"
        foreach t $times_ns index [lsearch -all $times_ns *] {
            set row [list [format %.7e [expr {$t * 1e-9}]]]
            foreach net $nets { lappend row [format %.7e [lindex [dict get $columns $net] $index]] }
            lappend lines [join $row]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# planted
set devices {
    "XN1 nfet vdd g1 vss vss"
    "XN2 nfet vdd g2 vss vss"
    "XP1 pfet vss g3 vdd vdd"
    "XP2 pfet vss g4 vdd vdd"
    "XF1 nfet vdd vss vss b5"
    "XF2 nfet vdd vss vss b6"
    "XW1 pfet vss vdd vdd b7"
    "XW2 pfet vss vdd vdd b8"
}
set nets {vss vdd g1 g2 g3 g4 b5 b6 b7 b8}
proc quiet {} {
    dict create vss [wave 0 0 {} 0] vdd [wave 1.8 1.8 {} 0] g1 [wave 0 0 {} 0] g2 [wave 0 0 {} 0] \
        g3 [wave 1.8 1.8 {} 0] g4 [wave 1.8 1.8 {} 0] b5 [wave 0 0 {} 0] b6 [wave 0 0 {} 0] \
        b7 [wave 1.8 1.8 {} 0] b8 [wave 1.8 1.8 {} 0]
}
set planted [dict merge [quiet] [dict create g1 [wave 0 1.96 {250} 2] g2 [wave 0 1.94 {250} 2] \
    g3 [wave 1.8 -0.2 {250} 2] g4 [wave 1.8 -0.1 {250} 2] b5 [wave 0 0.31 {250} 2] b6 [wave 0 0.29 {250} 2] \
    b7 [wave 1.8 1.69 {250} 2] b8 [wave 1.8 1.71 {250} 2]]]
set twice [dict merge [quiet] [dict create g1 [wave 0 1.96 {250 450} 2]]]
write_record $out/planted.record $devices $nets [list high_plus $twice high_minus [quiet] low_plus [quiet] low_minus $planted]

# ranked: XB longer outside than XA, XD more oxide than XC, both inside
set devices {
    "XA nfet vdd ga vss vss"
    "XB nfet vdd gb vss vss"
    "XC nfet vdd gc vss vss"
    "XD nfet vdd gd vss vss"
}
set nets {vss vdd ga gb gc gd}
set flat [dict create vss [wave 0 0 {} 0] vdd [wave 1.8 1.8 {} 0] ga [wave 0 0 {} 0] gb [wave 0 0 {} 0] gc [wave 0 0 {} 0] gd [wave 0 0 {} 0]]
set ranked [dict merge $flat [dict create ga [wave 0 2.0 {250} 0] gb [wave 0 2.0 {250} 2] gc [wave 0 1.8 {250} 2] gd [wave 0 1.9 {250} 2]]]
write_record $out/ranked.record $devices $nets [list high_plus $ranked high_minus $flat low_plus $flat low_minus $flat]

# garbled: one sample of the planted record spoilt
set channel [open $out/planted.record]
set text [read $channel]
close $channel
set at [string first "1.9600000e+00" $text]
set channel [open $out/garbled.record w]
puts -nonewline $channel [string replace $text $at [expr {$at + 12}] "1.96000.00e+00"]
close $channel
