source [file join [file dirname [info script]] .. helpers.tcl]

set cases [file join $root tests cases centroid]
set drawn [file join $root build tests centroid]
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
    exec [python] [file join $root tests checks array_case.py] [file join $cases $name.case] $gds
    return $gds
}

# the check on one layout: exit status, stdout and stderr
proc run_check {gds cell args} {
    set folder [file join $::drawn [file rootname [file tail $gds]]]
    file mkdir $folder
    run_apart $folder [list [python] checks/centroid.py $gds $cell {*}$args]
}

# a drawn case through the check: exit status, the findings, the last line
proc check_case {name args} {
    lassign [run_check [draw_case $name] caparray {*}$args] status printed
    set lines [split [string trimright $printed \n] \n]
    set findings [lmap line [lrange $lines 0 end-1] {
        if {[regexp {^(units:|strips:|pitch:|side )} $line]} continue
        set line
    }]
    list $status $findings [lindex $lines end]
}

proc summary {name} {
    lassign [run_check [draw_case $name] caparray] status printed
    lmap line [split $printed \n] {
        if {![regexp {^(units:|pitch:|side )} $line]} continue
        set line
    }
}

# layouts the check must refuse: exit status, stdout, stderr
proc refused {gds cell} {
    lassign [run_check $gds $cell] status printed complaint
    list $status $printed [string trim $complaint]
}

test centroid-1.1 {the python has klayout} -body {
    exec [python] -c "import klayout.db; print('ok')"
} -result ok

test centroid-1.2 {P N N P over N P P N in a dummy ring passes} -body {
    check_case pass
} -result {0 {} {centroid: pass}}

test centroid-1.3 {counts, centroids and pitch are printed} -body {
    summary pass
} -result {{units: 24, of which 16 dummy} {pitch: 13.0000 um in x, 13.0000 um in y} {side islandp/platep: 4 units, centroid (45.5000, 32.5000) um} {side islandn/platen: 4 units, centroid (45.5000, 32.5000) um}}

test centroid-1.4 {rows and columns keep their own pitch} -body {
    list [check_case pitch_unequal] [lindex [summary pitch_unequal] 1]
} -result {{0 {} {centroid: pass}} {pitch: 13.0000 um in x, 14.5000 um in y}}

test centroid-1.5 {a label inside a unit's own cell names no net} -body {
    check_case stray_label
} -result {0 {} {centroid: pass}}

# grid. the sites are the grid most units agree on, so a single stray unit
# is measured from where it belongs
test centroid-2.1 {a unit well off its site fails in x and in y} -body {
    lrange [check_case move_far] 0 1
} -result {1 {{grid: unit at column 2 row 3 (26.500, 39.300) is +0.5000 um off its site in x} {grid: unit at column 2 row 3 (26.500, 39.300) is +0.3000 um off its site in y} {offset: the centroids of the two sides are 0.1250 um apart in x} {offset: the centroids of the two sides are 0.0750 um apart in y}}}

test centroid-2.2 {a unit one grid step off its site passes} -body {
    check_case move_one_step
} -result {0 {} {centroid: pass}}

test centroid-2.3 {a unit two grid steps right of its site fails} -body {
    check_case move_two_steps
} -result {1 {{grid: unit at column 3 row 2 (39.010, 26.000) is +0.0100 um off its site in x}} {centroid: FAIL}}

test centroid-2.4 {a unit two grid steps left of its site fails} -body {
    check_case move_back_two_steps
} -result {1 {{grid: unit at column 3 row 2 (38.990, 26.000) is -0.0100 um off its site in x}} {centroid: FAIL}}

test centroid-2.5 {a unit two grid steps above its site fails} -body {
    check_case move_up_two_steps
} -result {1 {{grid: unit at column 4 row 3 (52.000, 39.010) is +0.0100 um off its site in y}} {centroid: FAIL}}

test centroid-2.6 {the first unit one grid step off each way passes} -body {
    check_case move_first_one_step
} -result {0 {} {centroid: pass}}

test centroid-2.7 {the first unit two grid steps off fails, and only it} -body {
    check_case move_first_two_steps
} -result {1 {{grid: unit at column 1 row 1 (12.990, 13.000) is -0.0100 um off its site in x}} {centroid: FAIL}}

test centroid-2.8 {the last unit two grid steps off fails, and only it} -body {
    check_case move_last_two_steps
} -result {1 {{grid: unit at column 6 row 4 (78.000, 51.990) is -0.0100 um off its site in y}} {centroid: FAIL}}

test centroid-2.9 {a column off the pitch fails for each of its units} -body {
    check_case column_off
} -result {1 {{grid: unit at column 6 row 1 (78.500, 13.000) is +0.5000 um off its site in x} {grid: unit at column 6 row 2 (78.500, 26.000) is +0.5000 um off its site in x} {grid: unit at column 6 row 3 (78.500, 39.000) is +0.5000 um off its site in x} {grid: unit at column 6 row 4 (78.500, 52.000) is +0.5000 um off its site in x}} {centroid: FAIL}}

test centroid-2.10 {a column left out keeps its place in the grid} -body {
    lassign [check_case column_missing] status findings verdict
    list $status [lsearch -all -inline $findings neighbours:*] $verdict
} -result {1 {{neighbours: unit at column 2 row 2 (26.000, 26.000) has no unit at column 3 row 3, column 3 row 2, column 3 row 1} {neighbours: unit at column 4 row 2 (52.000, 26.000) has no unit at column 3 row 3, column 3 row 2, column 3 row 1} {neighbours: unit at column 2 row 3 (26.000, 39.000) has no unit at column 3 row 4, column 3 row 3, column 3 row 2} {neighbours: unit at column 4 row 3 (52.000, 39.000) has no unit at column 3 row 4, column 3 row 3, column 3 row 2}} {centroid: FAIL}}

# centroids. each unit moves by one grid step at most, so the grid rule holds
test centroid-3.1 {centroids one grid step apart in x pass} -body {
    check_case centroid_one_step
} -result {0 {} {centroid: pass}}

test centroid-3.2 {centroids two grid steps apart in x fail, p to the right} -body {
    check_case centroid_two_steps
} -result {1 {{offset: the centroids of the two sides are 0.0100 um apart in x}} {centroid: FAIL}}

test centroid-3.3 {centroids two grid steps apart in x fail, n to the right} -body {
    check_case centroid_two_steps_reversed
} -result {1 {{offset: the centroids of the two sides are 0.0100 um apart in x}} {centroid: FAIL}}

test centroid-3.4 {centroids one grid step apart in y pass} -body {
    check_case centroid_y_one_step
} -result {0 {} {centroid: pass}}

test centroid-3.5 {centroids two grid steps apart in y fail} -body {
    check_case centroid_y_two_steps
} -result {1 {{offset: the centroids of the two sides are 0.0100 um apart in y}} {centroid: FAIL}}

test centroid-3.6 {equal counts side by side are no common centroid} -body {
    check_case side_by_side
} -result {1 {{offset: the centroids of the two sides are 26.0000 um apart in x}} {centroid: FAIL}}

# sizes
test centroid-4.1 {a unit one grid step wider passes} -body {
    check_case size_one_step
} -result {0 {} {centroid: pass}}

test centroid-4.2 {a unit two grid steps wider fails} -body {
    check_case size_wide
} -result {1 {{size: unit widths range from 10.000 um at column 1 row 1 (13.000, 13.000) to 10.010 um at column 3 row 2 (39.005, 26.000)}} {centroid: FAIL}}

test centroid-4.3 {a unit two grid steps narrower fails} -body {
    check_case size_narrow
} -result {1 {{size: unit widths range from 9.990 um at column 3 row 2 (38.995, 26.000) to 10.000 um at column 1 row 1 (13.000, 13.000)}} {centroid: FAIL}}

test centroid-4.4 {the first unit two grid steps wider fails} -body {
    check_case size_wide_first
} -result {1 {{size: unit widths range from 10.000 um at column 2 row 1 (26.000, 13.000) to 10.010 um at column 1 row 1 (13.005, 13.000)}} {centroid: FAIL}}

test centroid-4.5 {the last unit two grid steps taller fails} -body {
    check_case size_tall_last
} -result {1 {{size: unit heights range from 10.000 um at column 1 row 1 (13.000, 13.000) to 10.010 um at column 6 row 4 (78.000, 52.005)}} {centroid: FAIL}}

test centroid-4.6 {a larger unit on its site fails in width and height} -body {
    check_case size_large
} -result {1 {{size: unit widths range from 10.000 um at column 1 row 1 (13.000, 13.000) to 10.500 um at column 4 row 3 (52.000, 39.000)} {size: unit heights range from 10.000 um at column 1 row 1 (13.000, 13.000) to 10.500 um at column 4 row 3 (52.000, 39.000)}} {centroid: FAIL}}

# neighbours
test centroid-5.1 {a dummy missing beside an edge unit fails} -body {
    check_case dummy_missing_side
} -result {1 {{neighbours: unit at column 2 row 2 (26.000, 26.000) has no unit at column 1 row 2} {neighbours: unit at column 2 row 3 (26.000, 39.000) has no unit at column 1 row 2}} {centroid: FAIL}}

test centroid-5.2 {a corner dummy missing fails for its diagonal neighbour} -body {
    check_case dummy_missing_corner
} -result {1 {{neighbours: unit at column 5 row 3 (65.000, 39.000) has no unit at column 6 row 4}} {centroid: FAIL}}

test centroid-5.3 {an array without dummies fails for every unit} -body {
    lassign [check_case no_ring] status findings verdict
    list $status [llength $findings] [lindex $findings 0] $verdict
} -result {1 8 {neighbours: unit at column 1 row 1 (13.000, 13.000) has no unit at column 0 row 2, column 0 row 1, column 0 row 0, column 1 row 0, column 2 row 0} {centroid: FAIL}}

# plates and nets
test centroid-6.1 {a unit on the other side's nets fails the count} -body {
    check_case other_side
} -result {1 {{count: side islandp/platep has 3 units, side islandn/platen 5} {offset: the centroids of the two sides are 3.4667 um apart in x} {offset: the centroids of the two sides are 3.4667 um apart in y}} {centroid: FAIL}}

test centroid-6.2 {a unit with its plates on different sides is named} -body {
    lrange [check_case mixed_sides] 0 1
} -result {1 {{plates: unit at column 3 row 2 (39.000, 26.000) has its capm on islandp and its met3 on platen} {count: side islandp/platep has 3 units, side islandn/platen 4} {offset: the centroids of the two sides are 2.1667 um apart in x} {offset: the centroids of the two sides are 2.1667 um apart in y}}}

test centroid-6.3 {a unit with island and plate exchanged fails} -body {
    lindex [check_case flipped] 1 0
} -result {plates: unit at column 3 row 2 (39.000, 26.000) has its capm on platep and its met3 on islandp}

test centroid-6.4 {a dummy with one plate off vss fails} -body {
    check_case dummy_half
} -result {1 {{plates: unit at column 1 row 1 (13.000, 13.000) has its capm on vss and its met3 on platep}} {centroid: FAIL}}

test centroid-6.5 {an unlabelled plate fails} -body {
    lindex [check_case unlabelled] 1 0
} -result {plates: unit at column 3 row 2 (39.000, 26.000) has its capm on islandp and its met3 on an unlabelled net}

test centroid-6.6 {dummies alone fail with no unit on either side} -body {
    check_case dummies_only
} -result {1 {{count: side islandp/platep has no units} {count: side islandn/platen has no units}} {centroid: FAIL}}

test centroid-6.7 {other net names pass when given as options} -body {
    check_case renamed --p-side capp,botp --n-side capn,botn --dummy gnd
} -result {0 {} {centroid: pass}}

test centroid-6.8 {other net names fail under the default names} -body {
    lassign [check_case renamed] status findings verdict
    list $status [llength $findings] $verdict
} -result {1 26 {centroid: FAIL}}

# layouts that cannot be checked
test centroid-7.1 {a missing gds file is refused} -body {
    refused [file join $drawn nosuchfile.gds] caparray
} -match glob -result {2 {} {centroid: no layout file *nosuchfile.gds}}

test centroid-7.2 {a gds file of text is refused} -body {
    set gds [write_text [file join $drawn garbled.gds] "this is not a stream file\n"]
    refused $gds caparray
} -match glob -result {2 {} {centroid: cannot read *garbled.gds: *}}

test centroid-7.3 {a gds file cut short is refused} -body {
    set channel [open [draw_case pass] rb]
    set stream [read $channel]
    close $channel
    set gds [file join $drawn cut.gds]
    set channel [open $gds wb]
    puts -nonewline $channel [string range $stream 0 [expr {[string length $stream] / 2}]]
    close $channel
    refused $gds caparray
} -match glob -result {2 {} {centroid: cannot read *cut.gds: *}}

test centroid-7.4 {a missing cell is refused} -body {
    refused [draw_case pass] nosuchcell
} -match glob -result {2 {} {centroid: no cell nosuchcell in *pass.gds}}

test centroid-7.5 {a layout without units is refused} -body {
    refused [draw_case no_units] caparray
} -result {2 {} {centroid: no capm units in caparray}}

test centroid-7.6 {a layout without labels is refused} -body {
    refused [draw_case no_labels] caparray
} -result {2 {} {centroid: no net labels on met2, met3 or met4 in caparray}}

# strip dummies. sites are 13 um apart and units 10 um wide, so the lower
# left unit's capm runs from 8 to 18 um and its left window from 0 to 8 um
test centroid-8.1 {P N N P over N P P N with a strip along every outer edge passes} -body {
    check_case strips
} -result {0 {} {centroid: pass}}

test centroid-8.2 {strips are counted apart from the units} -body {
    lassign [run_check [draw_case strips] caparray] status printed
    lsearch -all -inline -regexp [split $printed \n] {^(units|strips):}
} -result {{units: 8, of which 0 dummy} {strips: 12}}

test centroid-8.3 {the strip of one edge missing fails for its unit} -body {
    check_case strip_missing
} -result {1 {{neighbours: unit at column 1 row 1 (13.000, 13.000) has no unit at column 0 row 1}} {centroid: FAIL}}

test centroid-8.4 {strips a grid step short of either end of an edge pass} -body {
    check_case strip_span_one_step
} -result {0 {} {centroid: pass}}

test centroid-8.5 {a strip starting two grid steps short of its edge fails} -body {
    check_case strip_span_low_two_steps
} -result {1 {{neighbours: unit at column 2 row 1 (26.000, 13.000) has no unit at column 2 row 0}} {centroid: FAIL}}

test centroid-8.6 {a strip ending two grid steps short of its edge fails} -body {
    check_case strip_span_high_two_steps
} -result {1 {{neighbours: unit at column 1 row 2 (13.000, 26.000) has no unit at column 0 row 2}} {centroid: FAIL}}

test centroid-8.7 {a strip two grid steps into a corner covers the corner} -body {
    check_case strip_corner_in
} -result {0 {} {centroid: pass}}

test centroid-8.8 {strips a grid step short of a corner fail for the diagonal} -body {
    check_case strip_corner_short
} -result {1 {{neighbours: unit at column 1 row 1 (13.000, 13.000) has no unit at column 0 row 0} {neighbours: unit at column 4 row 2 (52.000, 26.000) has no unit at column 5 row 3}} {centroid: FAIL}}

test centroid-8.9 {a strip two grid steps inside the next site's centre passes} -body {
    check_case strip_far
} -result {0 {} {centroid: pass}}

test centroid-8.10 {a strip a grid step beyond the next site's centre fails} -body {
    check_case strip_beyond
} -result {1 {{neighbours: unit at column 1 row 1 (13.000, 13.000) has no unit at column 0 row 1}} {centroid: FAIL}}

test centroid-8.11 {a strip with its met3 off vss is a unit and fails} -body {
    check_case strip_half
} -result {1 {{grid: unit at column 1 row 1 (5.000, 13.000) is +5.0000 um off its site in x} {size: unit widths range from 2.000 um at column 1 row 1 (5.000, 13.000) to 10.000 um at column 2 row 1 (13.000, 13.000)} {size: unit heights range from 10.000 um at column 2 row 1 (13.000, 13.000) to 12.000 um at column 1 row 1 (5.000, 13.000)} {plates: unit at column 1 row 1 (5.000, 13.000) has its capm on vss and its met3 on platep}} {centroid: FAIL}}

test centroid-8.12 {a vss square narrower than a unit both ways fails the size check} -body {
    check_case strip_square
} -result {1 {{size: unit widths range from 2.000 um at column 1 row 1 (0.000, 0.000) to 10.000 um at column 2 row 2 (13.000, 13.000)} {size: unit heights range from 2.000 um at column 1 row 1 (0.000, 0.000) to 10.000 um at column 2 row 2 (13.000, 13.000)}} {centroid: FAIL}}

test centroid-8.13 {a strip a grid step shorter than a unit is still a strip} -body {
    check_case strip_length_one_step
} -result {0 {} {centroid: pass}}

test centroid-8.14 {a strip two grid steps shorter than a unit fails the size check} -body {
    check_case strip_length_two_steps
} -result {1 {{grid: unit at column 1 row 1 (5.000, 13.000) is +5.0000 um off its site in x} {size: unit widths range from 2.000 um at column 1 row 1 (5.000, 13.000) to 10.000 um at column 2 row 1 (13.000, 13.000)} {size: unit heights range from 9.990 um at column 1 row 1 (5.000, 13.000) to 10.000 um at column 2 row 1 (13.000, 13.000)}} {centroid: FAIL}}

test centroid-8.15 {strips on two edges and dummy units on the other two pass} -body {
    check_case strip_mixed
} -result {0 {} {centroid: pass}}

test centroid-8.16 {one row of units with strips all round fails above and below} -body {
    lassign [check_case strip_row] status findings verdict
    list $status [llength $findings] [lindex $findings 0] $verdict
} -result {1 4 {neighbours: unit at column 1 row 1 (13.000, 13.000) has no unit at column 0 row 2, column 1 row 2, column 2 row 2, column 0 row 0, column 1 row 0, column 2 row 0} {centroid: FAIL}}

test centroid-8.17 {a strip line short of a corner stops the drawing} -body {
    set fixture [write_text [file join $drawn strip_garbled.case] "row P N\nstrip 4 7 6\n"]
    catch {exec [python] [file join $root tests checks array_case.py] $fixture [file join $drawn strip_garbled.gds]} complaint
    set complaint
} -match glob -result {*strip takes X1 Y1 X2 Y2 and optionally TOP BOTTOM}

cleanupTests
