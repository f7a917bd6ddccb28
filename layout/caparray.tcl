# caparray floorplan: the mim units of both sides in two rows inside a ring of
# dummy units, P N N P ... in the lower row and the complement above. grid
# rows 0 and 3 and columns 0 and units + 1 are the dummies. the upper half
# of the grid is mirrored left to right, so the array is point symmetric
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

# one generator instance with its capm centred on the grid site
proc place_unit {name column row} {
    global mim side
    place_device $mim $name {0 0} [list w $side l $side nx 1 ny 1]
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set centre [expr {([lindex $fixed 0] + [lindex $fixed 2]) / 2.0 * $::grid}]
    select cell $name
    if {[flipped $row]} {
        set bounds [select bbox]
        set middle [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0 * $::grid}]
        sideways
        set centre [expr {2 * $middle - $centre}]
    }
    # magic drops a copy that lands on an identical instance, even on the way
    # to its site, so the unit goes up to its row before it goes across, and
    # a move of zero, which would take magic's default step, is left out
    set dx [expr {[site_x $column] - $centre}]
    set dy [site_y $row]
    if {$dy != 0} {
        move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
    }
    if {$dx != 0} {
        move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    }
    select clear
}

# met3 across the gap between two units that share a plate net
proc join_across {column row} {
    set left [lindex [plate_span $column $row] 1]
    set right [lindex [plate_span [expr {$column + 1}] $row] 0]
    set y [site_y $row]
    set h [expr {$::half + $::margin}]
    rect metal3 [expr {$left - 0.05}] [expr {$y - $h}] [expr {$right + 0.05}] [expr {$y + $h}]
}

proc join_up {column row} {
    set x [site_x $column]
    rect metal3 [expr {$x - $::half}] [expr {[site_y $row] + $::half + 0.15}] \
        [expr {$x + $::half}] [expr {[site_y [expr {$row + 1}]] - $::half - 0.15}]
}

# a dummy's top plate bridged to its own strip
proc short_dummy {column row} {
    global half inset strip
    set sense [expr {[flipped $row] ? -1 : 1}]
    set x [site_x $column]
    set y [site_y $row]
    rect metal4 [expr {$x + $sense * ($half - $inset - 0.3)}] [expr {$y - 1.0}] \
        [expr {$x + $sense * ($half + $strip + 0.1)}] [expr {$y + 1.0}]
}

proc via3_pad {x y} {
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a label box at the end of a bus
proc end_box {x1 x2 y width} {
    return [list $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]]
}

start_cell caparray

# place
set last_column [expr {$units + 1}]
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column <= $last_column} {incr column} {
        set active [expr {$row >= 1 && $row <= 2 && $column >= 1 && $column <= $units}]
        if {$active} {
            set c [expr {$column - 1}]
            place_unit [unit_side $c $row]_${c}_[expr {$row - 1}] $column $row
        } else {
            place_unit dummy_${column}_$row $column $row
        }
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
set left_edge [expr {[site_x 0] - $half - $reach}]
set right_edge [expr {[site_x $last_column] + $half + $reach}]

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
track metal4 [expr {[column_x 0] - $stub}] [expr {$right_edge - $island_width / 2.0}] $low_island $island_width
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
track metal4 [expr {$left_edge + $island_width / 2.0}] $last_stub $high_island $island_width
for {set c0 0} {$c0 + 3 < $units} {incr c0 4} {
    set x1 [expr {[column_x $c0] + $stub}]
    set x2 [expr {[column_x [expr {$c0 + 3}]] - $stub}]
    riser metal3 $x1 [plate_edge 2 1] $high_plate $plate_width
    riser metal3 $x2 [plate_edge 2 1] $high_plate $plate_width
    track metal3 $x1 $x2 $high_plate $plate_width
}

# plates out to the edges: n from the strip side of the first upper unit,
# p from the last lower unit
set x [expr {[column_x 0] - $half}]
rect metal3 [expr {$x - $reach}] [expr {[site_y 2] + $half + 0.15}] \
    [expr {$x - $margin}] [expr {$high_plate + $plate_width / 2.0}]
track metal3 [expr {$left_edge + $plate_width / 2.0}] [expr {$x - $margin - $plate_width / 2.0}] $high_plate $plate_width
set x [expr {[column_x [expr {$units - 1}]] + $half}]
if {$units % 4 == 0} {
    rect metal3 [expr {$x + $margin}] [expr {[site_y 1] - $half - 0.15}] \
        [expr {$x + $reach}] [expr {$low_plate - $plate_width / 2.0}]
    track metal3 [expr {$x + $margin + $plate_width / 2.0}] [expr {$right_edge - $plate_width / 2.0}] $low_plate $plate_width
} else {
    # the last lower p unit is the second last column here
    set x [expr {[column_x [expr {$units - 2}]] + $stub}]
    riser metal3 $x [plate_edge 1 -1] $low_plate $plate_width
    track metal3 $x [expr {$right_edge - $plate_width / 2.0}] $low_plate $plate_width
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

# dummies: both plates on vss, joined round the ring except where the buses
# leave
for {set column 0} {$column <= $last_column} {incr column} {
    foreach row {0 3} {
        short_dummy $column $row
        if {$column < $last_column} {
            join_across $column $row
        }
    }
}
foreach row {1 2} {
    short_dummy 0 $row
    short_dummy $last_column $row
}
join_up 0 0
join_up 0 1
join_up $last_column 1
join_up $last_column 2

# vss across the two bus gaps, over the plate and under the island
set x [site_x $last_column]
set y [expr {($low_plate - $plate_width / 2.0 + $low_island + $island_width / 2.0) / 2.0}]
via3_pad $x $y
riser metal4 $x [island_edge 1 -1] $y 0.6
riser metal3 $x $y [plate_edge 0 1] 0.4
set x [site_x 0]
set y [expr {($high_plate + $plate_width / 2.0 + $high_island - $island_width / 2.0) / 2.0}]
via3_pad $x $y
riser metal4 $x [island_edge 2 1] $y 0.6
riser metal3 $x $y [plate_edge 3 -1] 0.4

# label
set right_inner [expr {$right_edge - 1.0}]
set left_inner [expr {$left_edge + 1.0}]
port_label islandp 1 metal4 [end_box $right_inner $right_edge $low_island $island_width]
port_label platep  2 metal3 [end_box $right_inner $right_edge $low_plate $plate_width]
port_label islandn 3 metal4 [end_box $left_edge $left_inner $high_island $island_width]
port_label platen  4 metal3 [end_box $left_edge $left_inner $high_plate $plate_width]
port_label vss     5 metal4 {-2.0 -2.0 2.0 2.0}

# write
finish_cell caparray
