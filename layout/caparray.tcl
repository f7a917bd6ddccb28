# caparray floorplan: the mim units of both sides in two rows inside a ring of
# narrow dummy strips on vss, P N N P ... in the lower row and the complement
# above, on grid rows 1 and 2 and columns 1 to units. the upper half of the
# grid is mirrored left to right, so the array is point symmetric
# about its centre and the wiring of one side is the other's turned by 180
# degrees (exactly so when the unit count is a multiple of 4).
#
# islands run on met4 and plates on met3 in the channels between the rows,
# never one over the other: in the middle channel the plate tracks lie
# outside the island tracks, in the lower channel the p plate links nest
# inside the p island bus, and the upper channel is the same turned round.

source [file join [file dirname [info script]] common.tcl]

set sizes [read_sizes]
set units [dict get $sizes cs units]
set side [dict get $sizes cs side]
if {$units % 2} {
    error "caparray: $units units per side cannot be placed in the common-centroid pattern, it needs an even count"
}
set mim sky130_fd_pr__cap_mim_m3_1
set half [expr {$side / 2.0}]

# the generator's unit, measured from the capm edge: met3 margin, met4
# inset of the top plate, inner edge of the via3 strip and end of the met3
# under it
set margin 0.2
set inset 0.195
set strip 1.16
set reach 1.66

# met3 of another unit keeps 1.34 um from a capm (capm.11)
set clear 1.34
set island_width 0.5
set plate_width 0.8
set pair_gap 0.5
set island_gap 1.0
set bus_gap 1.6
set stub 4.0

# the last column of a count that is not a multiple of 4 takes its n plate
# up the right-hand column gap, so that gap grows for it
set column_gap [expr {$units % 4 ? 5.0 : 3.1}]
set row_gap [expr {2 * ($clear + $plate_width + $pair_gap + $island_width) + $island_gap}]
set pitch_x [expr {$side + $column_gap}]
set pitch_y [expr {$side + $row_gap}]

proc site_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc site_y {row} {
    return [expr {$row * $::pitch_y}]
}

# active column c sits in grid column c + 1
proc column_x {column} {
    return [site_x [expr {$column + 1}]]
}

proc flipped {row} {
    return [expr {$row >= 2}]
}

proc unit_side {column row} {
    set first [expr {$column % 4 == 0 || $column % 4 == 3}]
    return [expr {($first ^ ($row == 2)) ? "p" : "n"}]
}

proc rect {layer x1 y1 x2 y2} {
    paint_rect $layer [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                           [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc track {layer x1 x2 y width} {
    set w [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $w}] [expr {$y - $w}] [expr {max($x1, $x2) + $w}] [expr {$y + $w}]
}

proc riser {layer x y1 y2 width} {
    set w [expr {$width / 2.0}]
    rect $layer [expr {$x - $w}] $y1 [expr {$x + $w}] $y2
}

# where a stub meets a unit's top plate or met3 plate, on its upper (1) or
# lower (-1) edge
proc island_edge {row sense} {
    global half inset
    return [expr {[site_y $row] + $sense * ($half - $inset - 0.3)}]
}

proc plate_edge {row sense} {
    global half
    return [expr {[site_y $row] + $sense * ($half + 0.05)}]
}

# met3 span of a unit, the strip side reaching further
proc plate_span {column row} {
    global half margin reach
    set x [site_x $column]
    if {[flipped $row]} {
        return [list [expr {$x - $half - $reach}] [expr {$x + $half + $margin}]]
    }
    return [list [expr {$x - $half - $margin}] [expr {$x + $half + $reach}]]
}

# one generator instance of w by l with its capm centred on x, y, turned
# left to right when flipped
proc place_mim {name w l x y flip} {
    global mim grid
    place_device $mim $name {0 0} [list w $w l $l nx 1 ny 1]
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set centre [expr {([lindex $fixed 0] + [lindex $fixed 2]) / 2.0 * $grid}]
    select cell $name
    if {$flip} {
        set bounds [select bbox]
        set middle [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0 * $grid}]
        sideways
        set centre [expr {2 * $middle - $centre}]
    }
    # magic drops a copy that lands on an identical instance, even on the way
    # to its site, so the unit goes up to its row before it goes across, and
    # a move of zero, which would take magic's default step, is left out
    set dx [expr {$x - $centre}]
    if {$y != 0} {
        move [expr {$y < 0 ? "s" : "n"}] [um [expr {abs($y)}]]
    }
    if {$dx != 0} {
        move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    }
    select clear
}

# a unit on its grid site
proc place_unit {name column row} {
    place_mim $name $::side $::side [site_x $column] [site_y $row] [flipped $row]
}

# met3 across the gap between two units that share a plate net
proc join_across {column row} {
    set left [lindex [plate_span $column $row] 1]
    set right [lindex [plate_span [expr {$column + 1}] $row] 0]
    set y [site_y $row]
    set h [expr {$::half + $::margin}]
    rect metal3 [expr {$left - 0.05}] [expr {$y - $h}] [expr {$right + 0.05}] [expr {$y + $h}]
}

# a dummy strip with its capm on box and both plates on vss. the generator's
# plate contact runs along the right-hand side, or the left one when flipped.
# returns the box of its met3
proc place_strip {name box flip} {
    global margin reach inset strip
    lassign $box x1 y1 x2 y2
    place_mim $name [format %.3f [expr {$x2 - $x1}]] [format %.3f [expr {$y2 - $y1}]] \
        [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $flip

    # top plate tied to the plate contact
    set y [expr {($y1 + $y2) / 2.0}]
    if {$flip} {
        rect metal4 [expr {$x1 + $inset + 0.3}] [expr {$y - 0.5}] [expr {$x1 - $strip - 0.1}] [expr {$y + 0.5}]
        return [list [expr {$x1 - $reach}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    }
    rect metal4 [expr {$x2 - $inset - 0.3}] [expr {$y - 0.5}] [expr {$x2 + $strip + 0.1}] [expr {$y + 0.5}]
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $reach}] [expr {$y2 + $margin}]]
}

# a box turned by 180 degrees about the array's centre
proc turned {box} {
    global centre_x centre_y
    lassign $box x1 y1 x2 y2
    list [expr {2 * $centre_x - $x2}] [expr {2 * $centre_y - $y2}] [expr {2 * $centre_x - $x1}] [expr {2 * $centre_y - $y1}]
}

# met3 across the gap between two strips in one line
proc join_strips {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    if {$c1 > $a2} {
        rect metal3 [expr {$a2 - 0.05}] [expr {max($b1, $d1)}] [expr {$c1 + 0.05}] [expr {min($b2, $d2)}]
    } elseif {$a1 > $c2} {
        rect metal3 [expr {$c2 - 0.05}] [expr {max($b1, $d1)}] [expr {$a1 + 0.05}] [expr {min($b2, $d2)}]
    } elseif {$d1 > $b2} {
        rect metal3 [expr {max($a1, $c1)}] [expr {$b2 - 0.05}] [expr {min($a2, $c2)}] [expr {$d1 + 0.05}]
    } else {
        rect metal3 [expr {max($a1, $c1)}] [expr {$d2 - 0.05}] [expr {min($a2, $c2)}] [expr {$b1 + 0.05}]
    }
}

# met3 round a corner: along the side strip's width to the row strip's
# height, then across to the row strip
proc join_corner {side row} {
    lassign $side s1 t1 s2 t2
    lassign $row r1 q1 r2 q2
    if {$q2 < $t1} {
        rect metal3 $s1 $q1 $s2 [expr {$t1 + 0.05}]
    } else {
        rect metal3 $s1 [expr {$t2 - 0.05}] $s2 $q2
    }
    if {$r1 > $s2} {
        rect metal3 $s1 $q1 [expr {$r1 + 0.05}] $q2
    } else {
        rect metal3 [expr {$r2 - 0.05}] $q1 $s2 $q2
    }
}

# a label box at the end of a bus
proc end_box {x1 x2 y width} {
    return [list $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]]
}

start_cell caparray

# place
for {set row 1} {$row <= 2} {incr row} {
    for {set column 1} {$column <= $units} {incr column} {
        set c [expr {$column - 1}]
        place_unit [unit_side $c $row]_${c}_[expr {$row - 1}] $column $row
    }
}

# track levels
set mid_top [expr {[site_y 2] - $half}]
set mid_bottom [expr {[site_y 1] + $half}]
set p_plate_level [expr {$mid_top - $clear - $plate_width / 2.0}]
set p_island_level [expr {$p_plate_level - ($plate_width + $island_width) / 2.0 - $pair_gap}]
set n_plate_level [expr {$mid_bottom + $clear + $plate_width / 2.0}]
set n_island_level [expr {$n_plate_level + ($plate_width + $island_width) / 2.0 + $pair_gap}]
set low_plate [expr {[site_y 1] - $half - $clear - $plate_width / 2.0}]
set low_island [expr {$low_plate - ($plate_width + $island_width) / 2.0 - $bus_gap}]
set high_plate [expr {[site_y 2] + $half + $clear + $plate_width / 2.0}]
set high_island [expr {$high_plate + ($plate_width + $island_width) / 2.0 + $bus_gap}]
set p_island_end [expr {[column_x [expr {$units - 1}]] + $stub + 1.5}]
set n_island_end [expr {[column_x 0] - $stub - 1.5}]

# plates shared across the column gaps
for {set c 0} {$c + 1 < $units} {incr c} {
    if {$c % 4 == 1 || $c % 4 == 3} {
        join_across [expr {$c + 1}] 1
        join_across [expr {$c + 1}] 2
    }
}

# middle channel, four columns at a time
for {set c0 0} {$c0 + 1 < $units} {incr c0 4} {
    set c1 [expr {$c0 + 1}]
    set c2 [expr {$c0 + 2}]
    set c3 [expr {$c0 + 3}]
    set upper_end [expr {min($c2, $units - 1)}]

    # p island: up from the lower unit, into the upper pair
    riser metal4 [expr {[column_x $c0] + $stub}] [island_edge 1 1] $p_island_level $island_width
    track metal4 [expr {[column_x $c0] + $stub}] [expr {[column_x $upper_end] + $stub}] $p_island_level $island_width
    for {set c $c1} {$c <= $upper_end} {incr c} {
        riser metal4 [expr {[column_x $c] + $stub}] [island_edge 2 -1] $p_island_level $island_width
    }

    # p plate, outside the island
    riser metal3 [expr {[column_x $c0] - $stub}] [plate_edge 1 1] $p_plate_level $plate_width
    track metal3 [expr {[column_x $c0] - $stub}] [expr {[column_x $c1] - $stub}] $p_plate_level $plate_width
    riser metal3 [expr {[column_x $c1] - $stub}] [plate_edge 2 -1] $p_plate_level $plate_width

    if {$c3 < $units} {
        # n island: up from the lower pair, into the upper unit
        track metal4 [expr {[column_x $c1] - $stub}] [expr {[column_x $c3] - $stub}] $n_island_level $island_width
        foreach c [list $c1 $c2] {
            riser metal4 [expr {[column_x $c] - $stub}] [island_edge 1 1] $n_island_level $island_width
        }
        riser metal4 [expr {[column_x $c3] - $stub}] [island_edge 2 -1] $n_island_level $island_width

        # n plate
        riser metal3 [expr {[column_x $c2] + $stub}] [plate_edge 1 1] $n_plate_level $plate_width
        track metal3 [expr {[column_x $c2] + $stub}] [expr {[column_x $c3] + $stub}] $n_plate_level $plate_width
        riser metal3 [expr {[column_x $c3] + $stub}] [plate_edge 2 -1] $n_plate_level $plate_width
    }
}

# lower channel: p island bus under every lower p unit, p plate links
# nested inside it, one per block of four
for {set c 0} {$c < $units} {incr c} {
    if {[unit_side $c 1] eq "p"} {
        set x [expr {[column_x $c] + ($c % 4 == 0 ? -$stub : $stub)}]
        riser metal4 $x [island_edge 1 -1] $low_island $island_width
    }
}
track metal4 [expr {[column_x 0] - $stub}] $p_island_end $low_island $island_width
for {set c0 0} {$c0 + 3 < $units} {incr c0 4} {
    set x1 [expr {[column_x $c0] + $stub}]
    set x2 [expr {[column_x [expr {$c0 + 3}]] - $stub}]
    riser metal3 $x1 [plate_edge 1 -1] $low_plate $plate_width
    riser metal3 $x2 [plate_edge 1 -1] $low_plate $plate_width
    track metal3 $x1 $x2 $low_plate $plate_width
}

# upper channel: n island bus over every upper n unit, n plate links
set last_stub 0
for {set c 0} {$c < $units} {incr c} {
    if {[unit_side $c 2] eq "n"} {
        set x [expr {[column_x $c] + ($c % 4 == 0 ? -$stub : $stub)}]
        riser metal4 $x [island_edge 2 1] $high_island $island_width
        set last_stub $x
    }
}
track metal4 $n_island_end $last_stub $high_island $island_width
for {set c0 0} {$c0 + 3 < $units} {incr c0 4} {
    set x1 [expr {[column_x $c0] + $stub}]
    set x2 [expr {[column_x [expr {$c0 + 3}]] - $stub}]
    riser metal3 $x1 [plate_edge 2 1] $high_plate $plate_width
    riser metal3 $x2 [plate_edge 2 1] $high_plate $plate_width
    track metal3 $x1 $x2 $high_plate $plate_width
}

# plate ends: n from the strip side of the first upper unit, p from the last
# lower unit, each no further than that unit's contact strip
set x [expr {[column_x 0] - $half}]
set n_plate_end [expr {$x - $reach}]
rect metal3 $n_plate_end [expr {[site_y 2] + $half + 0.15}] \
    [expr {$x - $margin}] [expr {$high_plate + $plate_width / 2.0}]
track metal3 [expr {$n_plate_end + $plate_width / 2.0}] [expr {$x - $margin - $plate_width / 2.0}] $high_plate $plate_width
set x [expr {[column_x [expr {$units - 1}]] + $half}]
set p_plate_end [expr {$x + $reach}]
if {$units % 4 == 0} {
    rect metal3 [expr {$x + $margin}] [expr {[site_y 1] - $half - 0.15}] \
        $p_plate_end [expr {$low_plate - $plate_width / 2.0}]
    track metal3 [expr {$x + $margin + $plate_width / 2.0}] [expr {$p_plate_end - $plate_width / 2.0}] $low_plate $plate_width
} else {
    # the last lower p unit is the second last column here
    set x [expr {[column_x [expr {$units - 2}]] + $stub}]
    riser metal3 $x [plate_edge 1 -1] $low_plate $plate_width
    track metal3 $x [expr {$p_plate_end - $plate_width / 2.0}] $low_plate $plate_width
}

# last column of a count that is not a multiple of 4: its lower n unit goes
# round the upper p unit, island inside, plate outside
if {$units % 4} {
    set c [expr {$units - 1}]
    set x [column_x $c]
    set target [column_x [expr {$c - 1}]]
    set island_x [expr {$x + $half + 1.0}]
    set plate_x [expr {$x + $half + 2.2}]

    riser metal4 $x [island_edge 1 1] $n_island_level $island_width
    track metal4 $x $island_x $n_island_level $island_width
    riser metal4 $island_x $n_island_level $high_plate $island_width
    track metal4 $island_x [expr {$target + $stub}] $high_plate $island_width
    riser metal4 [expr {$target + $stub}] [island_edge 2 1] $high_plate $island_width

    set y [site_y 1]
    rect metal3 [expr {$x + $half + $reach - 0.05}] [expr {$y - $half - $margin}] \
        [expr {$plate_x + $plate_width / 2.0}] [expr {$y + $half + $margin}]
    riser metal3 $plate_x $y $high_island $plate_width
    track metal3 $plate_x $target $high_island $plate_width
    riser metal3 $target [plate_edge 2 1] $high_island $plate_width
}

# dummy strips: one a unit edge, 2 um wide, each as long as its edge and at
# the outer ends of the lower and upper rows a little longer, so that the
# corner units have a dummy across each diagonal. they keep the units' capm
# clearance from the buses and from the units' own contact strips
set strip_width 2.0
set corner_reach 1.0
set strip_gap 0.1
set strip_top [expr {$low_island - $plate_width / 2.0 - $clear - $strip_gap}]
set strip_bottom [expr {$strip_top - $strip_width}]
set centre_x [expr {([column_x 0] + [column_x [expr {$units - 1}]]) / 2.0}]
set centre_y [expr {([site_y 1] + [site_y 2]) / 2.0}]
set left_strip [expr {[column_x 0] - $half - $reach - $clear}]
set last [expr {$units - 1}]

for {set c 0} {$c < $units} {incr c} {
    set x1 [expr {[column_x $c] - $half - ($c == 0 ? $corner_reach : 0)}]
    set x2 [expr {[column_x $c] + $half + ($c == $last ? $corner_reach : 0)}]
    set box [list $x1 $strip_bottom $x2 $strip_top]
    dict set strips lower_$c [place_strip lower_$c $box 0]
    dict set strips upper_$c [place_strip upper_$c [turned $box] 1]
}
foreach row {1 2} {
    set box [list [expr {$left_strip - $strip_width}] [expr {[site_y $row] - $half}] $left_strip [expr {[site_y $row] + $half}]]
    dict set strips left_$row [place_strip left_$row $box 1]
    dict set strips right_[expr {3 - $row}] [place_strip right_[expr {3 - $row}] [turned $box] 0]
}

# ring: the strips' met3 joined across every gap and round the corners
for {set c 0} {$c < $last} {incr c} {
    set next [expr {$c + 1}]
    join_strips [dict get $strips lower_$c] [dict get $strips lower_$next]
    join_strips [dict get $strips upper_$c] [dict get $strips upper_$next]
}
join_strips [dict get $strips left_1] [dict get $strips left_2]
join_strips [dict get $strips right_1] [dict get $strips right_2]
join_corner [dict get $strips left_1] [dict get $strips lower_0]
join_corner [dict get $strips right_1] [dict get $strips lower_$last]
join_corner [dict get $strips left_2] [dict get $strips upper_0]
join_corner [dict get $strips right_2] [dict get $strips upper_$last]

# where the rows, channels and strips lie, for the cells that place this one
set columns {}
for {set c 0} {$c < $units} {incr c} {
    lappend columns [column_x $c]
}
set channel [open build/gds/caparray.frame w]
puts $channel [dict create side $side half $half reach $reach margin $margin clear $clear \
                   columns $columns rows [list [site_y 1] [site_y 2]] centre [list $centre_x $centre_y] \
                   low_plate $low_plate low_island $low_island high_plate $high_plate high_island $high_island \
                   plate_width $plate_width island_width $island_width \
                   p_island [list [expr {[column_x 0] - $stub}] $p_island_end] \
                   n_island [list $n_island_end [expr {[column_x $last] + $stub}]] \
                   strips $strips]
close $channel

# label
port_label islandp 1 metal4 [end_box [expr {$p_island_end - 1.0}] $p_island_end $low_island $island_width]
port_label platep  2 metal3 [end_box [expr {$p_plate_end - 1.0}] $p_plate_end $low_plate $plate_width]
port_label islandn 3 metal4 [end_box $n_island_end [expr {$n_island_end + 1.0}] $high_island $island_width]
port_label platen  4 metal3 [end_box $n_plate_end [expr {$n_plate_end + 1.0}] $high_plate $plate_width]
lassign [dict get $strips lower_0] x1 y1 x2 y2
port_label vss     5 metal3 [list [expr {$x1 + 0.2}] $y1 [expr {$x1 + 1.2}] $y2]

# write
finish_cell caparray
