# sampler floorplan: the capacitor array in the middle inside its ring of
# dummy strips. the reference switches and the islandswitch of side p lie
# under the lower row of units, those of side n under the upper row, turned
# by 180 degrees about the array's centre as the array itself is. under the
# plates only li, met1 and met2 are drawn. the two bootswitches stand left of
# the array with their capacitors in the rows, and the clock buffers in a
# column left of them. the phases come down a trunk between the two, along a
# channel under the array (side p) or over it (side n) and up or down a bus
# inside the array's pitch. the references and vcms come in from the right.
# a p+ ring on vss closes round the cell.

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
set channel [open build/gds/caparray.frame]
set array [read $channel]
close $channel
start_cell sampler

# a transform maps a cell's or a side's coordinates into the cell's,
# x' = a x + b y + tx, y' = c x + d y + ty
proc map_point {t x y} {
    lassign $t a b c d tx ty
    list [expr {$a * $x + $b * $y + $tx}] [expr {$c * $x + $d * $y + $ty}]
}

proc map_rect {t rect} {
    lassign $rect x1 y1 x2 y2
    lassign [map_point $t $x1 $y1] p q
    lassign [map_point $t $x2 $y2] r s
    list [expr {min($p, $r)}] [expr {min($q, $s)}] [expr {max($p, $r)}] [expr {max($q, $s)}]
}

proc compose {outer inner} {
    lassign $outer a b c d tx ty
    lassign $inner e f g h ux uy
    list [expr {$a * $e + $b * $g}] [expr {$a * $f + $b * $h}] \
        [expr {$c * $e + $d * $g}] [expr {$c * $f + $d * $h}] \
        [expr {$a * $ux + $b * $uy + $tx}] [expr {$c * $ux + $d * $uy + $ty}]
}

proc mid {rect axis} {
    lassign $rect x1 y1 x2 y2
    expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}
}

set identity {1 0 0 1 0 0}
set frame $identity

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

# magic's orientation commands for each turn or mirror of a transform
set orientations {
    {1 0 0 1} {}
    {-1 0 0 1} {sideways}
    {1 0 0 -1} {upsidedown}
    {-1 0 0 -1} {sideways upsidedown}
    {0 1 -1 0} {{clockwise 90}}
    {0 -1 1 0} {{clockwise 270}}
    {0 1 1 0} {{clockwise 90} upsidedown}
    {0 -1 -1 0} {{clockwise 90} sideways}
}

# an instance by its transform in the current frame. returns its outline and
# pins in the frame's coordinates
proc place {cell name local} {
    global outline pins frame grid orientations
    set whole [compose $frame $local]
    set target [map_rect $whole $outline($cell)]
    lassign $target x1 y1
    box values [um $x1] [um $y1] [um $x1] [um $y1]
    select cell [getcell $cell]
    identify $name
    foreach command [dict get $orientations [lrange $whole 0 3]] {
        {*}$command
    }
    lassign [lmap value [select bbox] {expr {$value * $grid}}] bx1 by1
    set dx [expr {$x1 - $bx1}]
    set dy [expr {$y1 - $by1}]
    if {abs($dx) > 0.001} {
        move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    }
    if {abs($dy) > 0.001} {
        move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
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

# transforms that put a cell's outline with its lower-left corner on x, y
proc upright {cell x y} {
    lassign $::outline($cell) x1 y1
    list 1 0 0 1 [expr {$x - $x1}] [expr {$y - $y1}]
}

# turned by 90 degrees clockwise, the cell's top to the right
proc turned {cell x y} {
    lassign $::outline($cell) x1 y1 x2 y2
    list 0 1 -1 0 [expr {$x - $y1}] [expr {$y + $x2}]
}

# mirrored left to right
proc mirrored {cell x y} {
    lassign $::outline($cell) x1 y1 x2 y2
    list -1 0 0 1 [expr {$x + $x2}] [expr {$y - $y1}]
}

# widths, um
set line_width 0.4
set phase_width 0.3
set ring_width 0.8

# the array, at the cell's origin
box values 0 0 0 0
set placed [place caparray XCS $identity]
lassign [dict get $placed outline] ax1 ay1 ax2 ay2
lassign [dict get $array centre] cx cy
lassign [dict get $array rows] row_p row_n
lassign [dict get $array columns] column0 column1 column2 column3
set half [dict get $array half]
set reach [dict get $array reach]
set turn [list -1 0 0 -1 [expr {2 * $cx}] [expr {2 * $cy}]]

# heights under the lower row in the coordinates of side p: the switches'
# row from the units' lower edge, the phase lines over it, the references
# and vcms under it. these lines are turned with the side
set unit_bottom [expr {$row_p - $half}]
set switch_bottom [expr {$unit_bottom + 0.25}]
set levels_up {vdd 20.3 vss 21.2 s2nb 22.1 s1e 23.7 s2p 25.3 s2e 26.9 s2n 28.5}
set levels_down {vcms 12.6 vrefp 13.5 vrefn 14.4}
foreach {net y} $levels_up {
    dict set level $net [expr {$switch_bottom + $y - 15.3}]
}
foreach {net y} $levels_down {
    dict set level $net [expr {$switch_bottom + $y - 15.3}]
}

# the phase bus left of the switches, the net that goes highest outermost.
# no line runs beside its complement, and no line that idles high beside
# one that rises on the same edge: at 1.3 um, s2p and s2e rising beside an
# idle s2nb lifted it 0.16 V over vdd
set bus_nets {s2n s2e s2p s1e s2nb s2pb}
set shield_levels {}
foreach {lower upper} {s2nb s1e s1e s2p s2p s2e s2e s2n} {
    lappend shield_levels $upper [expr {([dict get $levels_up $lower] + [dict get $levels_up $upper]) / 2.0}]
}
set bus_x 5.4
set bus_pitch 1.44

# one row in the coordinates of side p. returns, in the cell's coordinates,
# the x of each bus line, the far ends of the supply and reference lines and
# where the sum wire leaves
proc draw_row {side} {
    global frame array level bus_nets bus_x bus_pitch switch_bottom reach half
    global column0 column3 line_width phase_width
    set names [dict get $side names]

    # place: the near refswitch under the first unit, the far one under the
    # last, the islandswitch between them
    set near [place refswitch [dict get $names near] [turned refswitch 13.5 $switch_bottom]]
    set far [place refswitch [dict get $names far] [turned refswitch 61.9 $switch_bottom]]
    set island_y [expr {$switch_bottom - [lindex $::outline(islandswitch) 1]}]
    set wing [place islandswitch [dict get $names wing] [upright islandswitch 40.0 $switch_bottom]]

    # plates: via2 up into the contact strip of the unit above each plate wire
    foreach {ref x} [list $near [expr {$column0 + $half + 0.4}] $far [expr {$column3 + $half + 0.4}]] {
        stack $x [mid [dict get $ref plate] y] metal2 metal3
    }

    # bus: each line up from the channel to its height and across to its pin
    set x $bus_x
    foreach net $bus_nets {
        dict set bus $net $x
        set x [expr {$x + $bus_pitch}]
    }
    set channel_y [dict get $side channel]
    # the refswitch pins lie inside their cells' ends, the islandswitch's on
    # its top edge, so a stub starts at the middle of the one and the foot of
    # the other
    set gates {}
    foreach {net ref port} [list s2p $near en s2nb $far enb s2n $far en] {
        set pin [dict get $ref $port]
        lappend gates $net [mid $pin x] [mid $pin y]
    }
    foreach {net port} {s1e early s2e transfer} {
        set pin [dict get $wing $port]
        lappend gates $net [mid $pin x] [lindex $pin 1]
    }
    foreach {net px foot} $gates {
        set y [dict get $level $net]
        vwire metal2 [dict get $bus $net] [dict get $channel_y $net] $y $phase_width
        hwire metal2 [dict get $bus $net] $px $y $phase_width
        stack $px $y metal1 metal2
        vwire metal1 $px $foot $y 0.29
    }
    set pin [dict get $near enb]
    set y [mid $pin y]
    vwire metal2 [dict get $bus s2pb] [dict get $channel_y s2pb] $y $phase_width
    stack [dict get $bus s2pb] $y metal1 metal2
    hwire metal1 [dict get $bus s2pb] [lindex $pin 2] $y 0.29

    # refswitch straps up to the supply lines
    foreach ref [list $near $far] {
        foreach net {vdd vss} {
            set bar [dict get $ref $net]
            set x [mid $bar x]
            vwire metal1 $x [mid $bar y] [dict get $level $net] 0.23
            stack $x [dict get $level $net] metal1 metal2
        }
    }

    # vss shields between the phase lines, each from past the bus line above
    # it to the side's own vss tie
    foreach {upper y} $::shield_levels {
        set y [expr {$switch_bottom + $y - 15.3}]
        set x [expr {[dict get $bus $upper] + 0.6}]
        hwire metal2 $x [dict get $side shield_end] $y $phase_width
        stack [dict get $side shield_end] $y metal2 metal3
    }

    # vss shields between the bus lines, up to the row shield or the vss line
    # that they meet
    set lowest [lindex $bus_nets end]
    foreach upper [lrange $bus_nets 0 end-1] lower [lrange $bus_nets 1 end] {
        set x [expr {[dict get $bus $upper] + $bus_pitch / 2.0}]
        if {$lower eq $lowest} {
            set top [dict get $level vss]
            hwire metal2 $x [expr {$column0 - 5.3}] $top $line_width
        } else {
            set top [expr {$switch_bottom + [dict get $::shield_levels $upper] - 15.3}]
        }
        vwire metal2 $x [lindex [dict values $channel_y] 0] $top $phase_width
    }

    # islandswitch rail out to the right and up to vss
    set rail [dict get $wing vss]
    set x [expr {[lindex $rail 2] + 1.0}]
    rect metal1 [lindex $rail 2] [lindex $rail 1] [expr {$x + 0.15}] [lindex $rail 3]
    vwire metal1 $x [mid $rail y] [dict get $level vss] 0.3
    stack $x [dict get $level vss] metal1 metal2

    # references: met2 jogs from their met1 lines up into the reference wires
    foreach {ref net} [list $near [dict get $side near_ref] $far [dict get $side far_ref]] {
        set wire [dict get $ref reference]
        set x [expr {$ref eq $near ? [lindex $wire 2] - 4.5 : [lindex $wire 0] + 0.3}]
        set y [dict get $level [expr {$ref eq $near ? "vrefp" : "vrefn"}]]
        stack $x $y metal1 metal2
        vwire metal2 $x $y [mid $wire y] $line_width
        dict set ends $net [list $x $y]
    }

    # vcms: up beside the islandswitch and in to its common end
    set pin [dict get $wing common]
    set x [expr {[lindex $pin 0] - 1.1}]
    set y [dict get $level vcms]
    stack $x $y metal1 metal2
    vwire metal2 $x $y [mid $pin y] $line_width
    stack $x [mid $pin y] metal1 metal2
    hwire metal1 $x [mid $pin x] [mid $pin y] 0.3
    dict set ends vcms [list $x $y]

    # island: down through the switch on met2 to the island bus
    set pin [dict get $wing island]
    set x [mid $pin x]
    stack $x [mid $pin y] metal1 metal2
    vwire metal2 $x [mid $pin y] [dict get $array low_island] $line_width
    stack $x [dict get $array low_island] metal2 metal4

    # sum: down through the switch, the array's lower edge and out
    set pin [dict get $wing sum]
    set x [mid $pin x]
    stack $x [mid $pin y] metal1 metal2
    vwire metal2 $x [mid $pin y] [dict get $side edge] $line_width
    dict set ends sum [list $x [dict get $side edge]]

    set result [dict create]
    foreach net [dict keys $bus] {
        dict set result bus $net [map_point $frame [dict get $bus $net] [dict get $channel_y $net]]
    }
    dict for {net point} $ends {
        dict set result $net [map_point $frame {*}$point]
    }
    foreach net {vdd vss} {
        dict set result $net [lindex [map_point $frame 0 [dict get $level $net]] 1]
    }
    return $result
}

# the channel heights of the phase lines, under the array for side p; side
# n's are the same turned
set channel_nets {s2pb s2nb s1e s2p s2e s2n}
set channel_pitch 1.6
set y [expr {$ay1 - 1.5}]
foreach net $channel_nets {
    dict set channel_p $net $y
    set y [expr {$y - $channel_pitch}]
}
set channel_bottom [expr {$y + $channel_pitch}]

# edge heights: the ring under the channel, vdd's run over side n's channel
# and the ring over that, the ports outside the ring
set vdd_run [expr {2 * $cy - $channel_bottom + $channel_pitch}]
set ring_bottom [expr {$channel_bottom - 1.0 - $ring_width}]
set ring_top [expr {$vdd_run + 0.2 + 1.0 + $ring_width}]
set edge_bottom [expr {$ring_bottom - 1.0}]
set edge_top [expr {$ring_top + 1.0}]

# right-hand lanes on met3 outside the array: the references, vcms, vdd and
# vss, fed from the ports on the right edge
set lane_x [expr {$ax2 + 1.2}]
foreach net {vcms vrefp vrefn vdd vss} {
    dict set lane $net $lane_x
    set lane_x [expr {$lane_x + 1.0}]
}
set lane_right [expr {$lane_x - 1.0}]

lassign [dict get $array strips left_1] strip_left strip_bottom strip_right
set strip_capm [expr {$strip_right - [dict get $array margin]}]

set sides [list \
    p [dict create names {near XRPP far XRPN wing XWP} near_ref vrefp far_ref vrefn channel $channel_p \
           edge [expr {$edge_bottom + 0.2}] shield_end [dict get $lane vss]] \
    n [dict create names {near XRNN far XRNP wing XWN} near_ref vrefn far_ref vrefp channel $channel_p \
           edge [expr {2 * $cy - $edge_top + 0.2}] shield_end [expr {2 * $cx - $strip_left - 0.5}]]]
dict set frames p $identity
dict set frames n $turn
foreach {name side} $sides {
    set frame [dict get $frames $name]
    dict set drawn $name [draw_row $side]
}
set frame $identity

# bootswitches left of the array, each capacitor centred on its row. the
# cell is mirrored so that out faces the array; side n is side p mirrored
# about the array's middle
set boot_right [expr {$strip_left - 0.45}]
lassign $outline(bootswitch) bx1 by1 bx2 by2
set cap_middle 13.8
set boot_p [mirrored bootswitch [expr {$boot_right - ($bx2 - $bx1)}] [expr {$row_p - $cap_middle + $by1}]]
set boot_n [compose [list 1 0 0 -1 0 [expr {2 * $cy}]] $boot_p]
set boots [dict create p [place bootswitch XIP $boot_p] n [place bootswitch XIN $boot_n]]

# bootswitch outputs to their plates: side p along met1 under the lower
# channel to the riser of the first plate link, side n to the end of its
# plate bus
set out [dict get $boots p out]
set y [mid $out y]
set x [expr {$column0 + 4.0}]
hwire metal1 [mid $out x] $x $y 0.3
stack $x $y metal1 metal2
vwire metal2 $x $y [expr {$row_p - $half - 0.75}] $line_width
stack $x [expr {$row_p - $half - 0.75}] metal2 metal3
set out [dict get $boots n out]
set y [mid $out y]
set plate_y [dict get $array high_plate]
set x [expr {$strip_right + 1.85}]
vwire metal1 [expr {[lindex $out 2] - 0.25}] $y $plate_y 0.3
hwire metal1 [expr {[lindex $out 2] - 0.25}] $x $plate_y 0.3
stack $x $plate_y metal1 metal3

# clock buffers in a column left of the trunks, turned so that their vdd
# rails face the trunks
set buffers {XK1 p1 s1 s1b XK1E p1e s1e {} XK2E p2e s2e {} XK2P p2dp s2p s2pb XK2N p2dn s2n s2nb}
set trunk_nets {s2n s2e s2p s1e s2nb s2pb s1 vdd s1b}
set trunk_pitch 1.2
set boot_left [lindex [dict get $boots p outline] 0]
set x [expr {$boot_left - 1.6}]
foreach net [lreverse $trunk_nets] {
    dict set trunk $net $x
    set x [expr {$x - $trunk_pitch}]
}
set column_right [expr {$x - 0.2}]
lassign $outline(clkbuf) kx1 ky1 kx2 ky2
set buffer_width [expr {$ky2 - $ky1}]
set buffer_height [expr {$kx2 - $kx1}]
set buffer_gap 1.2
set column_left [expr {$column_right - $buffer_width}]
set y [expr {$cy + (5 * $buffer_height + 4 * $buffer_gap) / 2.0 - $buffer_height}]
foreach {name input out outb} $buffers {
    set buffer [place clkbuf $name [turned clkbuf $column_left $y]]
    dict set inputs $input [dict get $buffer in]
    foreach {port net} [list out $out outb $outb] {
        if {$net ne ""} {
            set pin [dict get $buffer $port]
            set py [mid $pin y]
            stack [mid $pin x] $py metal1 metal3
            hwire metal3 [mid $pin x] [dict get $trunk $net] $py $phase_width
            stack [dict get $trunk $net] $py metal2 metal3
            dict lappend taps $net $py
        }
    }
    lappend vdd_rails [dict get $buffer vdd]
    lappend vss_rails [dict get $buffer vss]
    set y [expr {$y - $buffer_height - $buffer_gap}]
}

# buffer rails joined down the column
foreach rails [list $vdd_rails $vss_rails] {
    set x1 [lindex [lindex $rails 0] 0]
    set x2 [lindex [lindex $rails 0] 2]
    rect metal1 $x1 [lindex [lindex $rails end] 1] $x2 [lindex [lindex $rails 0] 3]
}

# s1 and s1b to both bootswitches, on met3 past the vdd trunk
foreach {net port} {s1 clk s1b clkb} {
    foreach side {p n} {
        set pin [dict get $boots $side $port]
        set py [mid $pin y]
        set stub [expr {[lindex $pin 0] - 0.5}]
        rect metal2 $stub [lindex $pin 1] [lindex $pin 2] [lindex $pin 3]
        stack $stub $py metal2 metal3
        hwire metal3 [dict get $trunk $net] $stub $py $phase_width
        stack [dict get $trunk $net] $py metal2 metal3
        dict lappend taps $net $py
    }
}

# vdd: the trunk feeds both bootswitches and the buffer rails
foreach side {p n} {
    set pin [dict get $boots $side vdd]
    set py [mid $pin y]
    hwire metal1 [dict get $trunk vdd] [lindex $pin 2] $py 0.3
    stack [dict get $trunk vdd] $py metal1 metal2
    dict lappend taps vdd $py
}
set rail [lindex $vdd_rails 0]
set py [expr {[lindex $rail 3] - 1.7}]
stack [mid $rail x] $py metal1 metal3
hwire metal3 [mid $rail x] [dict get $trunk vdd] $py $phase_width
stack [dict get $trunk vdd] $py metal2 metal3
dict lappend taps vdd $py

# channels: side p's under the array, side n's over it, each phase from its
# trunk to its bus line
foreach net $channel_nets {
    set low [dict get $channel_p $net]
    set high [expr {2 * $cy - $low}]
    lassign [dict get $drawn p bus $net] px
    lassign [dict get $drawn n bus $net] nx
    hwire metal3 [dict get $trunk $net] $px $low $phase_width
    hwire metal3 [dict get $trunk $net] $nx $high $phase_width
    stack [dict get $trunk $net] $low metal2 metal3
    stack [dict get $trunk $net] $high metal2 metal3
    stack $px $low metal2 metal3
    stack $nx $high metal2 metal3
    dict lappend taps $net $low $high
}

# vdd over the top channel, from the trunk to the right-hand side
dict lappend taps vdd $vdd_run
stack [dict get $trunk vdd] $vdd_run metal2 metal3

# trunks
foreach net $trunk_nets {
    set ys [dict get $taps $net]
    vwire metal2 [dict get $trunk $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] \
        [expr {$net eq "vdd" ? $line_width : $phase_width}]
}

# vss shields between the trunks and between the channel lines, tied to the
# ring at the trunks' outer side
set outer [expr {[dict get $trunk [lindex $trunk_nets 0]] - $trunk_pitch / 2.0}]
set low_end [expr {$ring_bottom + 0.4}]
set high_end [expr {$ring_top - 0.4}]
set x $outer
foreach net $trunk_nets {
    vwire metal2 $x $low_end $high_end $phase_width
    stack $x $low_end metal1 metal2
    stack $x $high_end metal1 metal2
    set x [expr {$x + $trunk_pitch}]
}
set p_end [expr {[tcl::mathfunc::max {*}[lmap net $channel_nets {lindex [dict get $drawn p bus $net] 0}]] + 0.8}]
set n_end [expr {[tcl::mathfunc::max {*}[lmap net $channel_nets {lindex [dict get $drawn n bus $net] 0}]] + 0.8}]
foreach net [lrange $channel_nets 0 end-1] {
    set y [expr {[dict get $channel_p $net] - $channel_pitch / 2.0}]
    hwire metal3 $outer $p_end $y $phase_width
    hwire metal3 $outer $n_end [expr {2 * $cy - $y}] $phase_width
    stack $outer $y metal2 metal3
    stack $outer [expr {2 * $cy - $y}] metal2 metal3
}

# supply lines of side p's row out to the lanes; side n's row takes vss from
# the left strip and vdd from a drop off the top run
foreach {upper y} $shield_levels {
    dict lappend lane_taps vss [expr {$switch_bottom + $y - 15.3}]
}
foreach net {vdd vss} {
    set y [dict get $drawn p $net]
    hwire metal2 [expr {$column0 - 5.3}] [dict get $lane $net] $y $line_width
    stack [dict get $lane $net] $y metal2 metal3
    dict lappend lane_taps $net $y
}
set y [dict get $drawn n vss]
set x [expr {$strip_left + 0.5}]
hwire metal2 $x [expr {2 * $cx - $column0 + 5.3}] $y $line_width
stack $x $y metal2 metal3
set y [dict get $drawn n vdd]
set x [expr {$strip_right + 0.85}]
hwire metal2 $x [expr {2 * $cx - $column0 + 5.3}] $y $line_width
vwire metal2 $x $y $vdd_run $line_width
stack $x $vdd_run metal2 metal3
hwire metal3 [dict get $trunk vdd] [dict get $lane vdd] $vdd_run $line_width
stack [dict get $lane vdd] $vdd_run metal2 metal3
dict lappend lane_taps vdd $vdd_run

# references and vcms: met1 lines from the lanes to each side's jog
foreach side {p n} {
    foreach net {vcms vrefp vrefn} {
        lassign [dict get $drawn $side $net] x y
        hwire metal1 $x [dict get $lane $net] $y 0.3
        stack [dict get $lane $net] $y metal1 metal3
        dict lappend lane_taps $net $y
    }
}
dict for {net ys} $lane_taps {
    vwire metal3 [dict get $lane $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $line_width
}

# ring
set ring_left [expr {$column_left - 1.2 - $ring_width}]
set ring_right [expr {$lane_right + 1.2 + $ring_width}]
set edge_left [expr {$ring_left - 1.0}]
set edge_right [expr {$ring_right + 1.0}]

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
guard_ring $ring_left $ring_bottom $ring_right $ring_top

# vss: the lane to the ring, the buffer rails to the ring, the bootswitch
# rails and the array's strips down to the ring
set x [dict get $lane vss]
vwire metal3 $x [lindex [dict get $lane_taps vss] 0] [expr {$ring_bottom + 0.4}] $line_width
stack $x [expr {$ring_bottom + 0.4}] metal1 metal3
set rail [lindex $vss_rails end]
rect metal1 $ring_left [lindex $rail 1] [lindex $rail 2] [expr {[lindex $rail 1] + 0.5}]
foreach side {p n} {
    set rail [dict get $boots $side vss]
    set x [expr {[lindex $rail 0] + 0.4}]
    vwire metal1 $x [mid $rail y] [expr {$side eq "p" ? $ring_bottom + 0.4 : $ring_top - 0.4}] 0.5
}
set x [expr {$strip_left + 0.4}]
set y [mid [dict get $array strips lower_0] y]
stack $x $y metal2 metal3
vwire metal2 $x $y [expr {$ring_bottom + 0.4}] $line_width
stack $x [expr {$ring_bottom + 0.4}] metal1 metal2

# ports: clocks on the left edge, inputs and sums on the bottom and top,
# references, vcms and vdd on the right
dict for {net pin} $inputs {
    set y [expr {[lindex $pin 3] + 0.6}]
    stack [mid $pin x] [mid $pin y] metal1 metal2
    vwire metal2 [mid $pin x] [mid $pin y] $y 0.3
    hwire metal2 [mid $pin x] [expr {$edge_left + 0.2}] $y 0.3
    dict set stubs $net [list $edge_left [expr {$y - 0.15}] [expr {$edge_left + 0.5}] [expr {$y + 0.15}]]
}
foreach {side net} {p inp n inn} {
    set pin [dict get $boots $side in]
    set x [mid $pin x]
    set edge [expr {$side eq "p" ? $edge_bottom : $edge_top}]
    vwire metal2 $x [mid $pin y] $edge 0.4
    dict set stubs $net [list [expr {$x - 0.2}] [expr {$side eq "p" ? $edge : $edge - 0.5}] \
                             [expr {$x + 0.2}] [expr {$side eq "p" ? $edge + 0.5 : $edge}]]
}
foreach {side net} {p sump n sumn} {
    lassign [dict get $drawn $side sum] x y
    set edge [expr {$side eq "p" ? $edge_bottom : $edge_top}]
    dict set stubs $net [list [expr {$x - 0.2}] [expr {$side eq "p" ? $edge : $edge - 0.5}] \
                             [expr {$x + 0.2}] [expr {$side eq "p" ? $edge + 0.5 : $edge}]]
}
foreach net {vrefp vrefn vcms vdd} {
    set x [dict get $lane $net]
    set y [expr {$cy + 2.0 * ([lsearch {vrefp vrefn vcms vdd} $net] - 1.5)}]
    stack $x $y metal3 metal4
    hwire metal4 $x $edge_right $y 0.4
    dict set stubs $net [list [expr {$edge_right - 0.5}] [expr {$y - 0.2}] $edge_right [expr {$y + 0.2}]]
}
set x [expr {$ring_left + 2.0}]
rect metal1 [expr {$x - 0.4}] $edge_bottom [expr {$x + 0.4}] [expr {$ring_bottom + 0.4}]
dict set stubs vss [list [expr {$x - 0.4}] $edge_bottom [expr {$x + 0.4}] [expr {$edge_bottom + 0.5}]]

# label
set index 1
foreach net {inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss} {
    set layer [expr {$net in {vrefp vrefn vcms vdd} ? "metal4" : ($net eq "vss" ? "metal1" : "metal2")}]
    port_label $net $index $layer [dict get $stubs $net]
    incr index
}

# write
finish_cell sampler
