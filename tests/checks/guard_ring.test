source [file join [file dirname [info script]] .. helpers.tcl]

set cases [file join $root tests cases guard_ring]
set drawn [file join $root build tests guard_ring]
file mkdir $drawn

# without a python that has klayout every test must fail, never skip
proc python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $env(PYTHON_EXE)
}

proc draw_case {name} {
    global root cases drawn
    set gds [file join $drawn $name.gds]
    file delete $gds
    exec [python] [file join $root tests checks ring_case.py] [file join $cases $name.case] $gds
    return $gds
}

# the check on one layout: exit status, stdout and stderr
proc run_check {gds cell args} {
    set folder [file join $::drawn [file rootname [file tail $gds]]]
    file mkdir $folder
    run_apart $folder [list [python] checks/guard_ring.py $gds $cell {*}$args]
}

proc summary_line {line} {
    regexp {^(ring: \(|devices inside:)} $line
}

# a drawn case through the check: exit status, the findings, the last line
proc check_case {name args} {
    lassign [run_check [draw_case $name] sampler {*}$args] status printed
    set lines [split [string trimright $printed \n] \n]
    set findings [lmap line [lrange $lines 0 end-1] {
        if {[summary_line $line]} continue
        set line
    }]
    list $status $findings [lindex $lines end]
}

proc summary {name} {
    lassign [run_check [draw_case $name] sampler] status printed
    lmap line [split $printed \n] {
        if {![summary_line $line]} continue
        set line
    }
}

# layouts the check must refuse: exit status, stdout, stderr
proc refused {gds cell args} {
    lassign [run_check $gds $cell {*}$args] status printed complaint
    list $status $printed [string trim $complaint]
}

test guard_ring-1.1 {the python has klayout} -body {
    exec [python] -c "import klayout.db; print('ok')"
} -result ok

test guard_ring-1.2 {two nfets, a pfet in its well and a capm in a vss ring pass} -body {
    check_case pass
} -result {0 {} {guard_ring: pass}}

test guard_ring-1.3 {the ring's box, its width and the devices inside are printed} -body {
    summary pass
} -result {{ring: (0.000, 0.000) to (40.000, 30.000) um, width 0.500 um} {devices inside: 5 of 5 (gate 3, capm 1, n-well 1)}}

test guard_ring-1.4 {a ring of notched outline passes} -body {
    check_case ring_notched
} -result {0 {} {guard_ring: pass}}

test guard_ring-1.5 {another net passes when named} -body {
    check_case renamed --net gnd
} -result {0 {} {guard_ring: pass}}

# closed. the pass case draws its tap as four bars that only abut
test guard_ring-2.1 {a gap of one grid step opens the ring} -body {
    check_case gap_one_step
} -result {1 {{closed: the ring is open at (20.000, 30.000) to (20.005, 30.000)}} {guard_ring: FAIL}}

test guard_ring-2.2 {a gap in the left side is located} -body {
    check_case gap_wide
} -result {1 {{closed: the ring is open at (0.000, 12.000) to (0.000, 13.000)}} {guard_ring: FAIL}}

test guard_ring-2.3 {a slot elsewhere in the tap does not close a gap} -body {
    check_case gap_with_slot
} -result {1 {{closed: the ring is open at (20.000, 30.000) to (20.005, 30.000)}} {guard_ring: FAIL}}

# layers
test guard_ring-3.1 {a ring of n+ tap fails} -body {
    check_case ring_ntap
} -result {1 {{layers: the ring's tap is not under psdm at (0.000, 0.000) to (40.000, 30.000)} {layers: the ring's tap is under nsdm at (0.000, 0.000) to (40.000, 30.000)}} {guard_ring: FAIL}}

test guard_ring-3.2 {a ring without implant fails} -body {
    check_case ring_no_implant
} -result {1 {{layers: the ring's tap is not under psdm at (0.000, 0.000) to (40.000, 30.000)}} {guard_ring: FAIL}}

test guard_ring-3.3 {psdm drawn exactly over the tap passes} -body {
    check_case psdm_flush
} -result {0 {} {guard_ring: pass}}

test guard_ring-3.4 {psdm one grid step short of the tap fails} -body {
    check_case psdm_short
} -result {1 {{layers: the ring's tap is not under psdm at (0.500, 29.995) to (39.500, 30.000)}} {guard_ring: FAIL}}

test guard_ring-3.5 {a ring without licon fails and is on no labelled net} -body {
    check_case no_licon
} -result {1 {{layers: no licon joins the ring's tap to li} {tie: the ring is on an unlabelled net, not vss}} {guard_ring: FAIL}}

test guard_ring-3.6 {a ring without li fails} -body {
    check_case no_li
} -result {1 {{layers: no licon joins the ring's tap to li} {tie: the ring is on an unlabelled net, not vss}} {guard_ring: FAIL}}

test guard_ring-3.7 {a ring without mcon fails} -body {
    check_case no_mcon
} -result {1 {{layers: no mcon joins the ring's li to met1} {tie: the ring is on an unlabelled net, not vss}} {guard_ring: FAIL}}

test guard_ring-3.8 {a ring without mcon fails even when its li carries vss} -body {
    check_case no_mcon_li_label
} -result {1 {{layers: no mcon joins the ring's li to met1}} {guard_ring: FAIL}}

# tie
test guard_ring-4.1 {a ring labelled vdd fails} -body {
    check_case tie_vdd
} -result {1 {{tie: the ring is on vdd, not vss}} {guard_ring: FAIL}}

test guard_ring-4.2 {a ring joined to no vss label fails} -body {
    check_case tie_none
} -result {1 {{tie: the ring is on an unlabelled net, not vss}} {guard_ring: FAIL}}

test guard_ring-4.3 {a vss label inside a sub-cell does not tie the ring} -body {
    check_case tie_sublabel
} -result {1 {{tie: the ring is on an unlabelled net, not vss}} {guard_ring: FAIL}}

test guard_ring-4.4 {a vss label on met4 over a via stack ties the ring} -body {
    check_case tie_stack
} -result {0 {} {guard_ring: pass}}

test guard_ring-4.5 {the same stack without via2 does not} -body {
    check_case tie_stack_broken
} -result {1 {{tie: the ring is on an unlabelled net, not vss}} {guard_ring: FAIL}}

test guard_ring-4.6 {a vss label on the ring's li ties it} -body {
    check_case tie_li
} -result {0 {} {guard_ring: pass}}

test guard_ring-4.7 {a vss label on met1's drawing layer ties the ring} -body {
    check_case tie_drawing
} -result {0 {} {guard_ring: pass}}

test guard_ring-4.8 {a vss label on the inner edge of the ring's met1 ties it} -body {
    check_case tie_edge
} -result {0 {} {guard_ring: pass}}

test guard_ring-4.9 {a vss label one grid step off the ring's met1 does not} -body {
    check_case tie_off
} -result {1 {{tie: the ring is on an unlabelled net, not vss}} {guard_ring: FAIL}}

# devices
test guard_ring-5.1 {a gate outside the ring fails} -body {
    check_case gate_outside
} -result {1 {{inside: gate at (44.925, 14.790) to (45.075, 15.210) is not inside the ring}} {guard_ring: FAIL}}

test guard_ring-5.2 {a capm outside the ring fails} -body {
    check_case capm_outside
} -result {1 {{inside: capm at (44.000, 5.000) to (50.000, 12.000) is not inside the ring}} {guard_ring: FAIL}}

test guard_ring-5.3 {an n-well outside the ring fails} -body {
    check_case nwell_outside
} -result {1 {{inside: n-well at (44.000, 12.000) to (48.000, 16.000) is not inside the ring}} {guard_ring: FAIL}}

test guard_ring-5.4 {a device outside is not counted inside} -body {
    lindex [summary gate_outside] 1
} -result {devices inside: 5 of 6 (gate 3, capm 1, n-well 1)}

test guard_ring-5.5 {a gate touching the ring's inner edge passes} -body {
    check_case gate_touch
} -result {0 {} {guard_ring: pass}}

test guard_ring-5.6 {a gate one grid step across the inner edge fails} -body {
    check_case gate_across
} -result {1 {{inside: gate at (19.925, 29.085) to (20.075, 29.505) is not inside the ring}} {guard_ring: FAIL}}

test guard_ring-5.7 {a capm touching the ring's inner edge passes} -body {
    check_case capm_touch
} -result {0 {} {guard_ring: pass}}

test guard_ring-5.8 {a capm one grid step across the inner edge fails} -body {
    check_case capm_across
} -result {1 {{inside: capm at (29.505, 6.000) to (39.505, 16.000) is not inside the ring}} {guard_ring: FAIL}}

test guard_ring-5.9 {an n-well touching the ring's inner edge passes} -body {
    check_case nwell_touch
} -result {0 {} {guard_ring: pass}}

test guard_ring-5.10 {an n-well one grid step across the inner edge fails twice} -body {
    check_case nwell_across
} -result {1 {{layers: the ring's tap lies in n-well at (0.495, 24.000) to (0.500, 28.000)} {inside: n-well at (0.495, 24.000) to (4.000, 28.000) is not inside the ring}} {guard_ring: FAIL}}

# the outermost tap, the interior and the least width
test guard_ring-6.1 {an inner ring drawn first does not hide the guard ring} -body {
    list [check_case inner_first] [lindex [summary inner_first] 0]
} -result {{0 {} {guard_ring: pass}} {ring: (0.000, 0.000) to (40.000, 30.000) um, width 0.500 um}}

test guard_ring-6.2 {an inner ring drawn last does not hide the guard ring} -body {
    list [check_case inner_last] [lindex [summary inner_last] 0]
} -result {{0 {} {guard_ring: pass}} {ring: (0.000, 0.000) to (40.000, 30.000) um, width 0.500 um}}

test guard_ring-6.3 {a smaller ring on the right fails as outside} -body {
    list [check_case beside_right] [lindex [summary beside_right] 0]
} -result {{1 {{outermost: a tap at (44.000, 0.000) to (50.000, 6.000) lies outside the ring}} {guard_ring: FAIL}} {ring: (0.000, 0.000) to (40.000, 30.000) um, width 0.500 um}}

test guard_ring-6.4 {a smaller ring on the left, drawn first, fails as outside} -body {
    list [check_case beside_left] [lindex [summary beside_left] 0]
} -result {{1 {{outermost: a tap at (-10.000, 0.000) to (-4.000, 6.000) lies outside the ring}} {guard_ring: FAIL}} {ring: (0.000, 0.000) to (40.000, 30.000) um, width 0.500 um}}

test guard_ring-6.5 {a bar across the ring, smaller hole on the left, passes} -body {
    check_case bar_left
} -result {0 {} {guard_ring: pass}}

test guard_ring-6.6 {a bar across the ring, smaller hole on the right, passes} -body {
    check_case bar_right
} -result {0 {} {guard_ring: pass}}

test guard_ring-6.7 {the narrower left side gives the width} -body {
    list [check_case narrow_left] [lindex [summary narrow_left] 0]
} -result {{0 {} {guard_ring: pass}} {ring: (0.200, 0.000) to (40.000, 30.000) um, width 0.300 um}}

test guard_ring-6.8 {the narrower right side gives the width} -body {
    list [check_case narrow_right] [lindex [summary narrow_right] 0]
} -result {{0 {} {guard_ring: pass}} {ring: (0.000, 0.000) to (39.800, 30.000) um, width 0.300 um}}

test guard_ring-6.9 {a wider side leaves the width} -body {
    list [check_case wide_left] [lindex [summary wide_left] 0]
} -result {{0 {} {guard_ring: pass}} {ring: (0.000, 0.000) to (40.000, 30.000) um, width 0.500 um}}

# layouts that cannot be checked
test guard_ring-7.1 {a missing gds file is refused} -body {
    refused [file join $drawn nosuchfile.gds] sampler
} -match glob -result {2 {} {guard_ring: no layout file *nosuchfile.gds}}

test guard_ring-7.2 {a gds file of text is refused} -body {
    set gds [write_text [file join $drawn garbled.gds] "this is not a stream file\n"]
    refused $gds sampler
} -match glob -result {2 {} {guard_ring: cannot read *garbled.gds: *}}

test guard_ring-7.3 {a gds file cut short is refused} -body {
    set channel [open [draw_case pass] rb]
    set stream [read $channel]
    close $channel
    set gds [file join $drawn cut.gds]
    set channel [open $gds wb]
    puts -nonewline $channel [string range $stream 0 [expr {[string length $stream] / 2}]]
    close $channel
    refused $gds sampler
} -match glob -result {2 {} {guard_ring: cannot read *cut.gds: *}}

test guard_ring-7.4 {a missing cell is refused} -body {
    refused [draw_case pass] nosuchcell
} -match glob -result {2 {} {guard_ring: no cell nosuchcell in *pass.gds}}

test guard_ring-7.5 {a layout without a substrate tap is refused} -body {
    refused [draw_case no_tap] sampler
} -result {2 {} {guard_ring: no tap outside the n-wells of sampler, so no guard ring}}

test guard_ring-7.6 {a layout without a vss label is refused} -body {
    refused [draw_case no_vss] sampler
} -result {2 {} {guard_ring: no label vss in sampler}}

test guard_ring-7.7 {a layout without a label of the named net is refused} -body {
    refused [draw_case renamed] sampler
} -result {2 {} {guard_ring: no label vss in sampler}}

cleanupTests
