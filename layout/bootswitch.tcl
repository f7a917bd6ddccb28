# bootswitch floorplan: the seven nfets in a row on the vss rail, the tall
# ones (switch, follower, guard) on the left and the short ones on the right,
# the relay last. the tall precharge pfet stands on the rail at the right end,
# and the tie and pass pfets share its well in a row over the short nfets,
# with the lift pfet in a vdd well of its own at the row's left end. the
# capacitor lies over both rows left of the precharge pfet, its top plate met
# by a stack on the precharge strap and its bottom plate by metal3 from the
# nfet row. out leaves on the left, in runs along the rail on metal2 to the
# right edge, and clk, clkb and vdd leave on the right.

source [file join [file dirname [info script]] common.tcl]

set sizes [read_sizes]
set boot [dict get $sizes bootstrap devices]
set lengths [dict get $sizes bootstrap lengths]
set side [dict get $sizes bootstrap side]
set lvt [dict get $sizes bootstrap lvt]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set roles {XB bottom XPC precharge XPS pass XT tie XG guard XD discharge XBG ground XF follow XR relay XL lift}
dict set w XS [dict get $sizes switches input w]
dict set len XS [dict get $sizes switches input l]
foreach {name role} $roles {
    dict set w $name [dict get $boot $role]
    dict set len $name [dict get $lengths $role]
}

# the kit's lvt model where the sizes list the device's role
proc model {name base} {
    global roles lvt
    if {[dict exists $roles $name] && [dict get $roles $name] in $lvt} {
        return ${base}_lvt
    }
    return $base
}

# a single via1 cut, its metals stretched along one axis for the end rule
proc via1 {x y {axis y}} {
    lassign [expr {$axis eq "y" ? {0.13 0.16} : {0.16 0.13}}] hx hy
    foreach layer {metal1 metal2} {
        paint_rect $layer [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
    }
    paint_rect via1 [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

# a device turned left to right, the lower-right corner of its box on corner
proc place_flipped {device name corner params} {
    global grid
    place_device $device $name {0 0} $params
    select cell $name
    sideways
    lassign [lmap value [select bbox] {expr {$value * $grid}}] x1 y1 x2 y2
    lassign $corner x y
    set dx [expr {$x - $x2}]
    set dy [expr {$y - $y1}]
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
    select clear
    return [list [expr {$x1 + $dx}] $y $x [expr {$y2 + $dy}]]
}

proc middle {rect axis} {
    lassign $rect x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

# half the ring's width; the ring's box is 1.43 um wider than the gate
proc half {name} {
    return [expr {([dict get $::len $name] + 1.43) / 2.0}]
}

# a horizontal or vertical metal1 wire 0.3 um wide, centred on a line
proc hbar {x1 x2 y} {
    paint_rect metal1 [list [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]]
}

proc vbar {x y1 y2} {
    paint_rect metal1 [list [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]]
}

proc ring_top {names} {
    set top 0
    foreach name $names {
        set top [expr {max($top, [lindex [dict get $::n $name ring] 3])}]
    }
    return $top
}

start_cell bootswitch

# ring boxes 0.82 um apart keep the implants of neighbours 0.4 um apart.
# the relay ring stands 0.17 um from the follow ring instead, so that their
# taps merge and the licons of the two sides keep 0.17 um apart
set gap 0.82
set tap_gap 0.17

# place: nfet rings on y = 0
set x 0
set previous {}
foreach name {XS XB XG XD XBG XF XR} {
    if {$previous ne ""} {
        set space [expr {$name eq "XR" ? $tap_gap : $gap}]
        set x [expr {$x + [half $previous] + $space + [half $name]}]
    }
    set width [dict get $w $name]
    dict set n $name [place_mos [model $name $nfet] $name [list $x [expr {$width / 2.0 + 0.63}]] $width [dict get $len $name] top]
    dict set at $name $x
    set previous $name
}

# heights in the channel over the short nfets: clkb over the bottom stacks,
# then clk, then the gate track, then the pfet row. the clkb and clk pins
# keep 0.8 um apart for the sampler's met3 lifts at the right edge
set low [expr {[lindex [dict get $n XG right] 1] + 0.125}]
set clkb_y [expr {max($low + 1.2, [middle [dict get $n XBG gate] y])}]
set clk_y [expr {max($clkb_y + 0.8, [middle [dict get $n XF gate] y])}]
set track [expr {$clk_y + 0.6}]
set base [expr {max([ring_top {XD XBG XF XR}] + 0.48, $track - 0.08)}]

# x positions: the pgate riser over the follow and relay taps; right of
# the relay the gate riser to the precharge gate, then the precharge ring,
# whose well keeps 0.13 um from the relay's tap
set pgate_x [expr {[dict get $at XF] + [half XF] + $tap_gap / 2.0}]
set row_edge [expr {[dict get $at XR] + [half XR]}]
set gate_x [expr {$row_edge + 0.35}]
set precharge_x [expr {max($gate_x + 0.25, $row_edge + 0.48) + [half XPC]}]
set pass_x [expr {$precharge_x - [half XPC] - $gap - [half XPS]}]
set tie_x [expr {$pass_x - [half XPS] - $gap - [half XT]}]

# the lift ring's well keeps 1.27 um from the top well, and the lift ring
# clears the guard when the pfet row sits below the guard's top
set lift_x [expr {$tie_x - [half XT] - 1.83 - [half XL]}]
set shift 0
if {$base < [ring_top XG] + 0.48} {
    set shift [expr {max(0, [dict get $at XG] + [half XG] + 0.5 - ($lift_x - [half XL]))}]
}
foreach var {gate_x precharge_x pass_x tie_x lift_x} {
    set $var [expr {[set $var] + $shift}]
}

# place: pfets, gate contacts down. the precharge ring stands on the rail
# unless it is too short to reach the pass strap from there
set pw [dict get $w XPC]
set precharge_y [expr {max(0, $base + [dict get $w XPS] - $pw)}]
dict set p XPC [place_mos [model XPC $pfet] XPC [list $precharge_x [expr {$precharge_y + ($pw + 1.31) / 2.0}]] \
                    $pw [dict get $len XPC] bottom]
dict set at XPC $precharge_x
foreach {name x} [list XL $lift_x XT $tie_x XPS $pass_x] {
    set pw [dict get $w $name]
    dict set p $name [place_mos [model $name $pfet] $name [list $x [expr {$base + ($pw + 1.31) / 2.0}]] $pw [dict get $len $name] bottom]
    dict set at $name $x
}

# one well for top, the gaps between the three rings' wells filled
foreach {a b} {XT XPS XPS XPC} {
    lassign [dict get $p $a ring] ax1 ay1 ax2 ay2
    lassign [dict get $p $b ring] bx1 by1 bx2 by2
    paint_rect nwell [list [expr {$ax2 + 0.2}] [expr {max($ay1, $by1) - 0.265}] \
                          [expr {$bx1 - 0.2}] [expr {min($ay2, $by2) + 0.265}]]
}

# the capacitor over both rows, left of the precharge well. capm keeps clear
# of every well, tap and metal1 under it, and it is turned so that the
# bottom plate's met4 strip is on the left and the top plate is met from the
# precharge strap on the right
set band 0
foreach name {XS XB XG XD XBG XF XR} {
    set band [expr {max($band, [lindex [dict get $n $name ring] 3] + 0.085)}]
}
foreach name {XL XT XPS} {
    set band [expr {max($band, [lindex [dict get $p $name ring] 3] + 0.265)}]
}
set cap_y [expr {$band - 0.1}]
set capm_right [expr {[lindex [dict get $p XPC ring] 0] - 0.365}]
lassign [place_flipped sky130_fd_pr__cap_mim_m3_1 XC [list [expr {$capm_right + 0.2}] $cap_y] \
             [list w $side l $side]] cap_x
set plate [list [expr {$capm_right - $side + 0.195}] [expr {$cap_y + 0.395}] \
                [expr {$capm_right - 0.195}] [expr {$cap_y + $side + 0.005}]]
set stack_x [expr {$capm_right + 0.75}]
set left [expr {min(-1.5, $cap_x)}]
set right [expr {max($stack_x + 2.0, [lindex [dict get $p XPC ring] 2] + 0.8)}]

# vss rail under the ring straps, vss sources down to it
paint_rect metal1 [list $left -0.6 $right 0.115]
foreach {name key} {XD right XBG left} {
    lassign [dict get $n $name $key] x1 y1 x2 y2
    paint_rect metal1 [list $x1 [lindex [dict get $n $name strap] 1] $x2 $y2]
}

# neighbours joined across their rings: guard, bottom, pgate and the wide
# in. each bar keeps under the lower diffusion top, because a narrow device
# brings its gate contact down beside it
foreach {a b most} {XG XD 0.8 XBG XF 0.8 XF XR 0.8 XS XB 1.8} {
    set top [expr {min([lindex [dict get $n $a right] 3], [lindex [dict get $n $b left] 3])}]
    set height [expr {max(0.3, min($most, $top - $low))}]
    paint_rect metal1 [list [lindex [dict get $n $a right] 0] $low [lindex [dict get $n $b left] 2] [expr {$low + $height}]]
}
set switch_top [lindex [dict get $n XS right] 3]

# out to the left edge, on a bar no taller than the pin where a wide
# capacitor moves the edge out, so that the block stays under 3 um (met1.3)
lassign [dict get $n XS left] x1 y1 x2 y2
paint_rect metal1 [list -1.5 $low $x2 [expr {max($y2 - 0.175, $low + 0.3)}]]
paint_rect metal1 [list $left $low -1.5 [expr {$low + 1.0}]]

# in down to metal2 and along the rail to the right edge, two rows of cuts
# where the bar is tall enough and one flat row where it is not
set lane_top 0.3
set in_x [expr {[lindex [dict get $n XS right] 0] + 0.5}]
set rows [lsearch -all -inline -not [list \
    [expr {$low + 0.18 + 0.16 <= $switch_top ? $low + 0.18 : ""}] \
    [expr {$low + 0.63 + 0.16 <= $switch_top ? $low + 0.63 : ""}]] {}]
set axis y
if {[llength $rows] == 0} {
    set rows [list [expr {$low + 0.13}]]
    set axis x
}
for {set i 0} {$i < 4} {incr i} {
    foreach y $rows {
        via1 [expr {$in_x + 0.45 * $i}] $y $axis
    }
}
paint_rect metal2 [list [expr {$in_x - 0.15}] -0.6 [expr {$in_x + 1.5}] [expr {[lindex $rows end] + 0.16}]]
paint_rect metal2 [list [expr {$in_x - 0.15}] -0.6 $right $lane_top]

# bottom: follower, ground and relay drains lifted to metal3 and joined,
# metal3 up to the plate
set bottom_x [expr {[lindex [dict get $n XB right] 0] + 0.195}]
set riser_x [expr {[lindex [dict get $n XBG right] 0] + 0.195}]
set relay_x [expr {[lindex [dict get $n XR right] 0] + 0.195}]
foreach x [list $bottom_x $riser_x $relay_x] {
    via_stack [list $x $low] metal3
}
paint_rect metal3 [list [expr {$bottom_x + 0.6}] [expr {$low - 0.1}] [expr {$relay_x + 1.2}] [expr {$low + 0.9}]]
paint_rect metal3 [list [expr {$riser_x + 0.6}] [expr {$low - 0.1}] [expr {$riser_x + 1.2}] [expr {$cap_y + 0.5}]]

# a small capacitor can end right of the riser, so a strip along the plate's
# lower edge meets it
paint_rect metal3 [list [expr {min($riser_x + 0.6, $cap_x + 0.2)}] $cap_y \
                       [expr {max($riser_x + 1.2, $cap_x + 0.8)}] [expr {$cap_y + 0.5}]]

# gate: follower and switch gates on the follower's column
set follower_pad [dict get $n XB gate]
set switch_pad [dict get $n XS gate]
set bx [dict get $at XB]
vbar $bx [lindex $follower_pad 1] [expr {max([lindex $switch_pad 3], $track + 0.16)}]

# a switch gate lower than the follower's rises to it first, so that the
# run across keeps over the follower's diffusion
set gate_y [expr {max([middle $switch_pad y], [middle $follower_pad y])}]
paint_rect metal1 [list [lindex $switch_pad 0] [lindex $switch_pad 1] [lindex $switch_pad 2] [expr {$gate_y + 0.115}]]
paint_rect metal1 [list [lindex $switch_pad 0] [expr {$gate_y - 0.115}] [expr {$bx + 0.15}] [expr {$gate_y + 0.115}]]

# gate: guard drain led left of its ring and up to the track
set gx [expr {[dict get $at XG] - 0.7}]
lassign [dict get $n XG left] x1 y1 x2 y2
paint_rect metal1 [list $gx $y1 $x2 $y2]
paint_rect metal1 [list $gx $y1 [expr {$gx + 0.3}] [expr {max($y2, $track + 0.16)}]]

# gate: pass drain right and down to the precharge gate
set pass_drain [dict get $p XPS right]
set precharge_pad [dict get $p XPC gate]
set jog_y [expr {[lindex $pass_drain 1] + 0.15}]
hbar [lindex $pass_drain 0] [expr {$gate_x + 0.15}] $jog_y
vbar $gate_x [expr {min([lindex $precharge_pad 1], $track - 0.16)}] [expr {$jog_y + 0.15}]
paint_rect metal1 [list [expr {$gate_x - 0.15}] [lindex $precharge_pad 1] [lindex $precharge_pad 2] [lindex $precharge_pad 3]]

# gate: the tie gate down to the track, the track on metal2 joining all four
set tie_pad [dict get $p XT gate]
set tx [dict get $at XT]
vbar $tx [expr {$track - 0.16}] [lindex $tie_pad 3]
foreach x [list $bx [expr {$gx + 0.15}] $tx $gate_x] {
    via1 $x $track
}
paint_rect metal2 [list [expr {$bx - 0.13}] [expr {$track - 0.15}] [expr {$gate_x + 0.13}] [expr {$track + 0.15}]]

# gate: relay gate right to the riser, over the relay's stack. a relay under
# about 1 um wide would bring its gate pad within 0.14 um of the stack
set relay_pad [dict get $n XR gate]
paint_rect metal1 [list [lindex $relay_pad 0] [lindex $relay_pad 1] [expr {$gate_x + 0.15}] [lindex $relay_pad 3]]

# pgate: a riser from the follow and relay drains' bar into the pass gate
set pass_pad [dict get $p XPS gate]
vbar $pgate_x $low [lindex $pass_pad 3]
paint_rect metal1 [list [expr {min([lindex $pass_pad 0], $pgate_x - 0.15)}] [lindex $pass_pad 1] \
                       [expr {max([lindex $pass_pad 2], $pgate_x + 0.15)}] [lindex $pass_pad 3]]

# pgate: lift and tie drains joined across the well gap, over metal2 to the
# pass gate
set lift_drain [dict get $p XL right]
set tie_drain [dict get $p XT left]
paint_rect metal1 [list [lindex $lift_drain 0] [lindex $tie_drain 1] [lindex $tie_drain 2] [expr {[lindex $tie_drain 1] + 0.3}]]
set drain_x [middle $tie_drain x]
set drain_y [expr {[lindex $tie_drain 1] + 0.21}]
set px [dict get $at XPS]
set pass_y [middle $pass_pad y]
via1 $drain_x $drain_y
via1 $px $pass_y x
paint_rect metal2 [list [expr {$drain_x - 0.13}] [expr {$drain_y - 0.13}] [expr {$px + 0.13}] [expr {$drain_y + 0.13}]]
paint_rect metal2 [list [expr {$px - 0.13}] [expr {$pass_y - 0.13}] [expr {$px + 0.13}] [expr {$drain_y + 0.13}]]

# clk: follow and lift gates down and up to a metal2 track to the right edge
set follow_pad [dict get $n XF gate]
set lift_pad [dict get $p XL gate]
set fx [dict get $at XF]
set lx [dict get $at XL]
vbar $fx [lindex $follow_pad 1] [expr {$clk_y + 0.16}]
vbar $lx [expr {$clk_y - 0.16}] [lindex $lift_pad 3]
via1 $fx $clk_y
via1 $lx $clk_y
paint_rect metal2 [list [expr {$lx - 0.13}] [expr {$clk_y - 0.15}] $right [expr {$clk_y + 0.15}]]

# clkb: discharge and ground gates joined, out on metal2
set discharge_pad [dict get $n XD gate]
set ground_pad [dict get $n XBG gate]
paint_rect metal1 [list [lindex $discharge_pad 0] [lindex $discharge_pad 1] [lindex $ground_pad 2] [lindex $discharge_pad 3]]
set clkb_x [expr {([dict get $at XD] + [half XD] + [dict get $at XBG] - [half XBG]) / 2.0}]
via1 $clkb_x [middle $ground_pad y] x
paint_rect metal2 [list [expr {$clkb_x - 0.16}] [middle $ground_pad y] [expr {$clkb_x + 0.16}] [expr {$clkb_y + 0.15}]]
paint_rect metal2 [list [expr {$clkb_x - 0.16}] [expr {$clkb_y - 0.15}] $right [expr {$clkb_y + 0.15}]]

# vdd: guard gate over to the lift source, the source up to its ring
set guard_pad [dict get $n XG gate]
set lift_source [dict get $p XL left]
set lift_strap [dict get $p XL strap]
set pad_y [middle $guard_pad y]
set source_y [expr {min(max($pad_y, [lindex $lift_source 1] + 0.115), [lindex $lift_source 3] - 0.115)}]
set turn_x [expr {[lindex [dict get $p XL ring] 0] - 0.3}]
paint_rect metal1 [list [lindex $guard_pad 0] [lindex $guard_pad 1] [expr {$turn_x + 0.15}] [lindex $guard_pad 3]]
vbar $turn_x [expr {$pad_y - 0.115}] [expr {$source_y + 0.115}]
paint_rect metal1 [list [expr {$turn_x - 0.15}] [expr {$source_y - 0.115}] [lindex $lift_source 2] [expr {$source_y + 0.115}]]
lassign $lift_source x1 y1 x2 y2
paint_rect metal1 [list $x1 $y1 $x2 [lindex $lift_strap 3]]

# vdd: lift ring over metal2 to the precharge source, which runs out to the
# right edge
set precharge_source [dict get $p XPC right]
set vdd_x [middle $precharge_source x]
set vdd_y [middle $lift_strap y]
via1 $lx $vdd_y x
via1 $vdd_x $vdd_y
paint_rect metal2 [list [expr {$lx - 0.16}] [expr {$vdd_y - 0.13}] [expr {$vdd_x + 0.13}] [expr {$vdd_y + 0.13}]]
paint_rect metal1 [list [lindex $precharge_source 0] [expr {$vdd_y - 0.15}] $right [expr {$vdd_y + 0.15}]]

# top: sources up to the straps, the tie and pass straps joined and led
# right to the precharge drain, which rises to its own strap
foreach {name key} {XT right XPS left XPC left} {
    lassign [dict get $p $name $key] x1 y1 x2 y2
    paint_rect metal1 [list $x1 $y1 $x2 [lindex [dict get $p $name strap] 3]]
}
set tie_strap [dict get $p XT strap]
set pass_strap [dict get $p XPS strap]
paint_rect metal1 [list [lindex $tie_strap 2] [expr {min([lindex $tie_strap 1], [lindex $pass_strap 1])}] \
                       [lindex $pass_strap 0] [expr {max([lindex $tie_strap 3], [lindex $pass_strap 3])}]]
paint_rect metal1 [list [lindex $pass_strap 2] [lindex $pass_strap 1] [lindex [dict get $p XPC left] 2] [lindex $pass_strap 3]]

# top: a stack on the precharge strap, its met3 1.34 um clear of capm
# (capm.11), and met4 back left onto the plate
set strap [dict get $p XPC strap]
set stack_y [expr {[lindex $strap 1] + 0.1}]
via_stack [list $stack_x $stack_y] metal3
paint_rect via3 [list [expr {$stack_x + 1.4}] $stack_y [expr {$stack_x + 1.8}] [expr {$stack_y + 0.8}]]
paint_rect metal4 [list [expr {[lindex $plate 2] - 0.8}] [expr {min($stack_y - 0.1, [lindex $plate 3] - 0.5)}] \
                       [expr {$stack_x + 1.9}] [expr {max($stack_y + 0.9, [lindex $plate 1] + 0.5)}]]

# label
port_label in   1 metal2 [list [expr {$right - 0.5}] -0.6 $right $lane_top]
port_label out  2 metal1 [list $left $low [expr {$left + 0.5}] [expr {$low + 1.0}]]
port_label clk  3 metal2 [list [expr {$right - 0.5}] [expr {$clk_y - 0.15}] $right [expr {$clk_y + 0.15}]]
port_label clkb 4 metal2 [list [expr {$right - 0.5}] [expr {$clkb_y - 0.15}] $right [expr {$clkb_y + 0.15}]]
port_label vdd  5 metal1 [list [expr {$right - 0.5}] [expr {$vdd_y - 0.15}] $right [expr {$vdd_y + 0.15}]]
port_label vss  6 metal1 [list $left -0.6 $right 0.115]

# write
finish_cell bootswitch
