# sampler floorplan: the capacitor array in the middle, the switches of side p
# in a column at its right edge by that side's exits, and the same column
# turned by 180 degrees about the array's centre at its left edge for side n.
# in each column the islandswitch sits at the island exit, the refswitches
# stand above it and the bootswitch beside them. the phases come up a trunk
# outside each column from the bus over the clock buffers, which sit in a row
# under the array. the references, vcms and vdd come round the top of the
# array to a lane outside each trunk. a p+ ring on vss closes round the cell.

source [file join [file dirname [info script]] common.tcl]

# the generator names a device cell by a hash of its parameters, so two files
# can carry cells of one name. each file's device cells are renamed after its
# top cell before the next file is read, so every instance keeps its own
proc read_subcell {cell} {
    global outline pins grid
    set before [cellname list allcells]
    gds read build/gds/$cell.gds
    foreach name [cellname list allcells] {
        if {[lsearch -exact $before $name] < 0 && $name ne $cell} {
            cellname rename $name ${cell}_$name
        }
    }
    load $cell
    select top cell
    set outline($cell) [lmap value [select bbox] {expr {$value * $grid}}]
    set channel [open build/gds/$cell.pins]
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line name layer x1 y1 x2 y2
        dict set pins($cell) $name [list $x1 $y1 $x2 $y2]
    }
    close $channel
}

foreach cell {clkbuf bootswitch refswitch islandswitch caparray} {
    read_subcell $cell
}
start_cell sampler

# a frame maps one side's coordinates into the cell's, x' = sx x + tx
proc map_point {frame x y} {
    lassign $frame sx sy tx ty
    list [expr {$sx * $x + $tx}] [expr {$sy * $y + $ty}]
}

proc map_rect {frame rect} {
    lassign $rect x1 y1 x2 y2
    lassign [map_point $frame $x1 $y1] a b
    lassign [map_point $frame $x2 $y2] c d
    list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
}

proc compose {outer inner} {
    lassign $outer sx sy tx ty
    lassign $inner ix iy jx jy
    list [expr {$sx * $ix}] [expr {$sy * $iy}] [expr {$sx * $jx + $tx}] [expr {$sy * $jy + $ty}]
}

proc inverse {frame} {
    lassign $frame sx sy tx ty
    list $sx $sy [expr {-$sx * $tx}] [expr {-$sy * $ty}]
}

proc mid {rect axis} {
    lassign $rect x1 y1 x2 y2
    expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}
}

set frame {1 1 0 0}

# drawing in the current frame
proc rect {layer x1 y1 x2 y2} {
    paint_rect $layer [map_rect $::frame [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                                             [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# square pads of each level of a stacked via, metals before cuts. a lone met3
# or met4 pad is 0.5 um for its minimum area (met3.6, met4.4a)
set levels {metal1 via1 metal2 via2 metal3 via3 metal4}
set pad_sizes {metal1 0.32 via1 0.26 metal2 0.37 via2 0.28 metal3 0.5 via3 0.32 metal4 0.5}

proc stack {x y from to} {
    global levels pad_sizes
    set span [lrange $levels [lsearch $levels $from] [lsearch $levels $to]]
    foreach kind {metal via} {
        foreach layer $span {
            if {[string match $kind* $layer]} {
                set h [expr {[dict get $pad_sizes $layer] / 2.0}]
                rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
            }
        }
    }
}

# an instance by its transform in the current frame. returns its outline and
# pins in the frame's coordinates
proc place {cell name local} {
    global outline pins frame grid
    set target [map_rect [compose $frame $local] $outline($cell)]
    lassign $target x1 y1
    box values [um $x1] [um $y1] [um $x1] [um $y1]
    select cell [getcell $cell]
    identify $name
    lassign [compose $frame $local] sx sy
    if {$sx < 0} {
        sideways
    }
    if {$sy < 0} {
        upsidedown
    }
    foreach value [select bbox] expected $target {
        if {abs($value * $grid - $expected) > 0.003} {
            error "sampler: $name did not land on [format {%.3f %.3f %.3f %.3f} {*}$target]"
        }
    }
    select clear
    set result [dict create outline [map_rect $local $outline($cell)]]
    dict for {port rect} $pins($cell) {
        dict set result $port [map_rect $local $rect]
    }
    return $result
}

# transforms that put a cell's left edge on x and its origin at height y
proc upright {cell x y} {
    list 1 1 [expr {$x - [lindex $::outline($cell) 0]}] $y
}

proc flipped {cell x y} {
    list 1 -1 [expr {$x - [lindex $::outline($cell) 0]}] $y
}

# spacings and widths, um
set margin 0.5
set channel 2.2
set pair_gap 0.6
set lane 2.6
set trunk_gap 1.2

# the phase lines keep 1.2 um or more apart, and no line runs beside one
# that switches on the same edge. at 0.5 um, with s1 beside s1b, about 20 fF
# between them pushed the buffer outputs up to 0.18 V past the rails,
# outside the kit's operating range
set trunk_pitch 2.1
set bus_pitch 1.5
set static_pitch 1.0
set island_width 0.3
set plate_width 0.4
set track_width 0.3
set static_width 0.4
set ring_width 0.8
set phases {s1b s2p s1e s2n s1 s2pb s2e s2nb}
set statics {vdd near far vcms}

# the array, at the cell's origin
box values 0 0 0 0
set array [place caparray XCS {1 1 0 0}]
lassign [dict get $array outline] ax1 ay1 ax2 ay2
set cx [mid [dict get $array outline] x]
set cy [mid [dict get $array outline] y]

# one column in the coordinates of side p. returns the x of each trunk and
# lane line, the heights where met3 taps them (taps) or where they must reach
# on their own (reach), and the wires that go on to the edge and the ring
proc draw_side {side} {
    global frame array margin channel pair_gap lane trunk_gap trunk_pitch static_pitch
    global island_width plate_width track_width static_width phases statics
    set back [inverse $frame]
    set island_exit [map_rect $back [dict get $array [dict get $side island]]]
    set plate_exit [map_rect $back [dict get $array [dict get $side plate]]]
    set x0 [lindex $island_exit 2]
    set yi [mid $island_exit y]
    set yp [mid $plate_exit y]

    # place
    set island_y [mid [dict get $::pins(islandswitch) island] y]
    set wing [place islandswitch [dict get $side wing] \
                  [flipped islandswitch [expr {$x0 + $margin}] [expr {$yi + $island_y}]]]
    set bottom [expr {[lindex [dict get $wing outline] 3] + $channel}]
    set ref_y [expr {$bottom + [lindex $::outline(refswitch) 3]}]
    set near [place refswitch [dict get $side near] [flipped refswitch [expr {$x0 + $margin}] $ref_y]]
    set far [place refswitch [dict get $side far] \
                 [flipped refswitch [expr {[lindex [dict get $near outline] 2] + $pair_gap}] $ref_y]]
    set right [lindex [dict get $far outline] 2]
    set cross [mid [dict get $near plate] y]
    set out_y [mid [dict get $::pins(bootswitch) out] y]
    set boot [place bootswitch [dict get $side boot] \
                  [upright bootswitch [expr {$right + $lane}] [expr {$cross - $out_y}]]]
    set edge [lindex [dict get $boot outline] 2]
    set x [expr {$edge + $trunk_gap}]
    foreach net $phases {
        dict set line $net $x
        set x [expr {$x + $trunk_pitch}]
    }
    set x [expr {$x - $trunk_pitch + $static_pitch}]
    foreach net $statics {
        dict set line $net $x
        set outer $x
        set x [expr {$x + $static_pitch}]
    }

    # island: met4 from the exit to a stacked via on the island bar
    set island [dict get $wing island]
    hwire metal4 $x0 [mid $island x] $yi $island_width
    stack [mid $island x] $yi metal1 metal4

    # plate: the exit out to the near plate wire and up it, then across to
    # the far plate wire and the bootswitch out
    set near_x [mid [dict get $near plate] x]
    set out_x [mid [dict get $boot out] x]
    hwire metal3 $x0 $near_x $yp $plate_width
    stack $near_x $yp metal2 metal3
    vwire metal2 $near_x $yp $cross $plate_width
    stack $near_x $cross metal2 metal3
    hwire metal3 $near_x $out_x $cross $plate_width
    stack [mid [dict get $far plate] x] $cross metal2 metal3
    stack $out_x $cross metal1 metal3

    # vss: a post in the lane joins the islandswitch and bootswitch rails and
    # the straps of both refswitches
    set post [expr {$right + 0.6}]
    set wing_rail [dict get $wing vss]
    set boot_rail [dict get $boot vss]
    set strap [dict get $near vss]
    rect metal1 [lindex $wing_rail 2] [lindex $wing_rail 1] [expr {$post + 0.2}] [lindex $wing_rail 3]
    rect metal1 [expr {$post - 0.2}] [lindex $boot_rail 1] [lindex $boot_rail 0] [lindex $boot_rail 3]
    rect metal1 [lindex $strap 0] [lindex $strap 1] [expr {$post + 0.2}] [lindex $strap 3]
    rect metal1 [expr {$post - 0.2}] [lindex $wing_rail 1] [expr {$post + 0.2}] [lindex $strap 3]

    # vdd: both straps out to a riser in the lane
    set strap [dict get $near vdd]
    set riser [expr {$right + 1.5}]
    set vdd_y [mid $strap y]
    rect metal1 [lindex $strap 0] [lindex $strap 1] $riser [lindex $strap 3]
    stack $riser $vdd_y metal1 metal2

    # enables: near on the lower track, far on the upper one
    foreach {ref y net} [list $near [expr {$bottom - 1.5}] s2p $far [expr {$bottom - 0.7}] s2n] {
        set pin [dict get $ref en]
        set x [mid $pin x]
        vwire metal1 $x [lindex $pin 3] $y 0.29
        stack $x $y metal1 metal3
        hwire metal3 $x [dict get $line $net] $y $track_width
        dict lappend taps $net $y
    }

    # top channel: the references lowest, vdd between them and the enables.
    # the far enable crosses the near reference once, at right angles. its
    # met3 keeps 1.34 um from the bootstrap capacitor's capm (capm.11), which
    # may reach the bootswitch's top edge
    set y [expr {max([lindex [dict get $near outline] 3] + 0.9, [lindex [dict get $boot outline] 3] + 1.4)}]
    foreach {ref port net} [list $far reference far $near reference near {} vdd vdd \
                                $far enb s2nb $near enb s2pb] {
        if {$port eq "vdd"} {
            set x $riser
            vwire metal2 $x $vdd_y $y $static_width
            stack $x $y metal2 metal3
        } elseif {$port eq "reference"} {
            set pin [dict get $ref reference]
            set x [mid $pin x]
            vwire metal2 $x [mid $pin y] $y [expr {[lindex $pin 2] - [lindex $pin 0]}]
            stack $x $y metal2 metal3
        } else {
            set pin [dict get $ref enb]
            set x [mid $pin x]
            vwire metal1 $x [lindex $pin 1] $y 0.29
            stack $x $y metal1 metal3
        }
        hwire metal3 $x [dict get $line $net] $y $track_width
        dict lappend taps $net $y
        set y [expr {$y + 1.0}]
    }

    # islandswitch gates: early on the lower track, transfer on the upper
    set foot [lindex [dict get $wing outline] 1]
    foreach {port y net} [list early [expr {$foot - 1.6}] s1e transfer [expr {$foot - 0.8}] s2e] {
        set pin [dict get $wing $port]
        set x [mid $pin x]
        vwire metal1 $x [lindex $pin 3] $y 0.29
        stack $x $y metal1 metal3
        hwire metal3 $x [dict get $line $net] $y $track_width
        dict lappend taps $net $y
    }

    # vcms: down from the common end, then out to the lane on met1 well below
    # the gate tracks
    set x [mid [dict get $wing common] x]
    set y [expr {$foot - 9.0}]
    stack $x $yi metal1 metal2
    vwire metal2 $x $yi $y 0.32
    stack $x $y metal1 metal2
    hwire metal1 $x [dict get $line vcms] $y $track_width
    stack [dict get $line vcms] $y metal1 metal2
    dict set reach vcms $y

    # bootswitch phases and vdd, lifted to met3 just past its edge
    set stub [expr {$edge + 0.4}]
    foreach {port net} {clk s1 clkb s1b vdd vdd} {
        set pin [dict get $boot $port]
        set y [mid $pin y]
        set from [expr {$port eq "vdd" ? "metal1" : "metal2"}]
        rect $from [lindex $pin 0] [lindex $pin 1] [expr {$stub + 0.15}] [lindex $pin 3]
        stack $stub $y $from metal3
        hwire metal3 $stub [dict get $line $net] $y $track_width
        dict lappend taps $net $y
    }

    # on to the edge: input and sum on met3, vss along the islandswitch rail
    set pin [dict get $boot in]
    set y [mid $pin y]
    rect metal2 [lindex $pin 0] [lindex $pin 1] [expr {$stub + 0.15}] [lindex $pin 3]
    stack $stub $y metal2 metal3
    dict set leave in [list $stub $y]
    set x [mid [dict get $wing sum] x]
    stack $x $yi metal1 metal3
    dict set leave sum [list $x $yi]
    dict set leave vss [list $post [lindex $wing_rail 1] [lindex $wing_rail 3]]

    return [dict create line $line taps $taps reach $reach leave $leave outer $outer]
}

# sides
set sides {
    p {island islandp plate platep sum sump in inp wing XWP near XRPP far XRPN boot XIP ref {near vrefp far vrefn}}
    n {island islandn plate platen sum sumn in inn wing XWN near XRNN far XRNP boot XIN ref {near vrefn far vrefp}}
}
set turn [list -1 -1 [expr {2 * $cx}] [expr {2 * $cy}]]
dict set frames p {1 1 0 0}
dict set frames n $turn
foreach {name side} $sides {
    set frame [dict get $frames $name]
    dict set drawn $name [draw_side $side]
}
set frame {1 1 0 0}

# clock buffers in a row under the array, the phase bus over them
set buffers {XK1 p1 s1 s1b XK1E p1e s1e {} XK2E p2e s2e {} XK2P p2dp s2p s2pb XK2N p2dn s2n s2nb}
lassign $outline(clkbuf) bx1 by1 bx2 by2
set buffer_gap 1.2
set row_top [expr {$ay1 - 2.0}]
set row_y [expr {$row_top - $by2}]
set x [expr {$cx - (5 * ($bx2 - $bx1) + 4 * $buffer_gap) / 2.0}]
set row_left $x
foreach net $phases {
    dict set bus $net [expr {$row_top - 1.2 - $bus_pitch * [lsearch $phases $net]}]
}
foreach {name input out outb} $buffers {
    set buffer [place clkbuf $name [upright clkbuf $x $row_y]]
    dict set inputs $input [dict get $buffer in]
    foreach {port net} [list out $out outb $outb] {
        if {$net ne ""} {
            set pin [dict get $buffer $port]
            set px [mid $pin x]
            stack $px [mid $pin y] metal1 metal2
            vwire metal2 $px [mid $pin y] [dict get $bus $net] 0.32
            stack $px [dict get $bus $net] metal2 metal3
        }
    }
    set x [expr {$x + $bx2 - $bx1 + $buffer_gap}]
}
set vdd_rail [dict get $buffer vdd]
set vss_rail [dict get $buffer vss]

# the bus between the trunks, the top run between the lanes
foreach net $phases {
    set p_x [dict get $drawn p line $net]
    set n_x [expr {2 * $cx - [dict get $drawn n line $net]}]
    hwire metal3 $n_x $p_x [dict get $bus $net] $track_width
}
set y [expr {$ay2 + 1.5}]
foreach net {vdd vrefp vrefn vcms} {
    dict set run $net $y
    set run_top $y
    set y [expr {$y + 1.0}]
}
set p_outer [dict get $drawn p outer]
dict for {net y} $run {
    hwire metal3 [expr {2 * $cx - $p_outer}] $p_outer $y $track_width
}

# trunk and lane lines, each from its taps to the bus or the top run. the
# vdd lane of side p also reaches down to the buffers' rail
dict set drawn p reach vdd [mid $vdd_rail y]
foreach {name side} $sides {
    set frame [dict get $frames $name]
    set back [inverse $frame]
    set line [dict get $drawn $name line]
    set reach [dict get $drawn $name reach]
    foreach net [list {*}$phases {*}$statics] {
        if {$net in $phases} {
            set target [dict get $bus $net]
        } else {
            set target [dict get $run [expr {$net in {near far} ? [dict get $side ref $net] : $net}]]
        }
        set taps [expr {[dict exists $drawn $name taps $net] ? [dict get $drawn $name taps $net] : {}}]
        set ends [list {*}$taps [lindex [map_point $back 0 $target] 1]]
        set ys $ends
        if {[dict exists $reach $net]} {
            lappend ys [dict get $reach $net]
        }
        set width [expr {$net in $phases ? 0.3 : $static_width}]
        vwire metal2 [dict get $line $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $width
        foreach y $ends {
            stack [dict get $line $net] $y metal2 metal3
        }
    }
}
set frame {1 1 0 0}

# buffer supplies: vdd over to the lane of side p, vss across to the ring
set p_vdd [dict get $drawn p line vdd]
rect metal1 $row_left [lindex $vdd_rail 1] [expr {$p_vdd + 0.2}] [lindex $vdd_rail 3]
stack $p_vdd [mid $vdd_rail y] metal1 metal2

# ring and edges, both sides of the ring mirrored about the array's centre
set ring_x [expr {$p_outer + 1.2 + $ring_width}]
set ring_bottom [expr {$row_y + $by1 - 1.2 - $ring_width}]
set ring_top [expr {$run_top + 1.2 + $ring_width}]
set edge_x [expr {$ring_x + 1.0}]
set edge_bottom [expr {$ring_bottom - 1.0}]
set edge_top [expr {$ring_top + 1.0}]
rect metal1 [expr {2 * $cx - $ring_x}] [lindex $vss_rail 1] $ring_x [lindex $vss_rail 3]

# a closed p+ tap ring, 0.8 um wide, with its contacts, li and met1 on every
# side. the side contacts stop short of the corners, so the cut arrays of two
# sides never meet
proc guard_ring {x1 y1 x2 y2} {
    global ring_width
    foreach {a1 b1 a2 b2 along} [list $x1 $y1 $x2 [expr {$y1 + $ring_width}] x \
                                     $x1 [expr {$y2 - $ring_width}] $x2 $y2 x \
                                     $x1 $y1 [expr {$x1 + $ring_width}] $y2 y \
                                     [expr {$x2 - $ring_width}] $y1 $x2 $y2 y] {
        foreach layer {psubstratepdiff locali metal1} {
            rect $layer $a1 $b1 $a2 $b2
        }
        if {$along eq "x"} {
            rect psubstratepcontact [expr {$a1 + 0.3}] [expr {$b1 + 0.15}] [expr {$a2 - 0.3}] [expr {$b1 + 0.32}]
            rect mcon [expr {$a1 + 0.3}] [expr {$b1 + 0.48}] [expr {$a2 - 0.3}] [expr {$b1 + 0.65}]
        } else {
            set inset [expr {$ring_width + 0.5}]
            rect psubstratepcontact [expr {$a1 + 0.15}] [expr {$b1 + $inset}] [expr {$a1 + 0.32}] [expr {$b2 - $inset}]
            rect mcon [expr {$a1 + 0.48}] [expr {$b1 + $inset}] [expr {$a1 + 0.65}] [expr {$b2 - $inset}]
        }
    }
}
guard_ring [expr {2 * $cx - $ring_x}] $ring_bottom $ring_x $ring_top

# the array's dummies on vss: met4 down from its vss pad, then met1 to the
# rail. the stack keeps 1.34 um of met3 clearance from the dummies' capm
set vss_pad [dict get $array vss]
set x [mid $vss_pad x]
set y [expr {$ay1 - 1.8}]
vwire metal4 $x [mid $vss_pad y] $y 0.5
stack $x $y metal1 metal4
vwire metal1 $x $y [mid $vss_rail y] 0.5

# side wires to the edge, with vss shields either side of the sum wire
foreach {name side} $sides {
    set frame [dict get $frames $name]
    lassign [dict get $drawn $name leave vss] x y1 y2
    rect metal1 $x $y1 [expr {$ring_x - $ring_width / 2.0}] $y2
    foreach kind {in sum} {
        lassign [dict get $drawn $name leave $kind] x y
        hwire metal3 $x [expr {$edge_x - 0.2}] $y 0.4
        dict set stubs [dict get $side $kind] \
            [map_rect $frame [list [expr {$edge_x - 0.5}] [expr {$y - 0.2}] $edge_x [expr {$y + 0.2}]]]
    }
    lassign [dict get $drawn $name leave sum] x y
    set tie [expr {$ring_x - $ring_width / 2.0}]
    foreach shield [list [expr {$y - 2.0}] [expr {$y + 2.0}]] {
        hwire metal3 [expr {$x + 0.6}] $tie $shield $track_width
        stack $tie $shield metal1 metal3
    }
}
set frame {1 1 0 0}

# top ports off the run, bottom ports off the buffer inputs
set x [expr {$cx - 4.5}]
dict for {net y} $run {
    stack $x $y metal2 metal3
    vwire metal2 $x $y [expr {$edge_top - 0.2}] 0.4
    dict set stubs $net [list [expr {$x - 0.2}] [expr {$edge_top - 0.5}] [expr {$x + 0.2}] $edge_top]
    set x [expr {$x + 3.0}]
}
dict for {net pin} $inputs {
    set x [mid $pin x]
    stack $x [mid $pin y] metal1 metal2
    vwire metal2 $x [mid $pin y] [expr {$edge_bottom + 0.2}] 0.4
    dict set stubs $net [list [expr {$x - 0.2}] $edge_bottom [expr {$x + 0.2}] [expr {$edge_bottom + 0.5}]]
}
set x [expr {2 * $cx - $ring_x + 2.0}]
rect metal1 [expr {$x - 0.4}] $edge_bottom [expr {$x + 0.4}] [expr {$ring_bottom + 0.4}]
dict set stubs vss [list [expr {$x - 0.4}] $edge_bottom [expr {$x + 0.4}] [expr {$edge_bottom + 0.5}]]

# label
set index 1
foreach net {inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss} {
    set layer [expr {$net in {inp inn sump sumn} ? "metal3" : ($net eq "vss" ? "metal1" : "metal2")}]
    port_label $net $index $layer [dict get $stubs $net]
    incr index
}

# write
finish_cell sampler
