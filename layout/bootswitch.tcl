# bootswitch floorplan: the six nfets in a row on the vss rail, the pfets in
# a row above them (three in the well of top, the lift pfet alone in a vdd
# well), the capacitor over the pfet row. out leaves on the left, in runs
# along the rail on metal2 to the right edge.

source [file join [file dirname [info script]] common.tcl]

set sizes [read_sizes]
set l [dict get $sizes switches input l]
set boot [dict get $sizes bootstrap devices]
set side [dict get $sizes bootstrap side]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# a single via1 cut, its metals stretched along one axis for the end rule
proc via1 {x y {axis y}} {
    lassign [expr {$axis eq "y" ? {0.13 0.16} : {0.16 0.13}}] hx hy
    foreach layer {metal1 metal2} {
        paint_rect $layer [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
    }
    paint_rect via1 [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

# a device with the lower-left corner of its fixed box on corner
proc place_corner {device name corner params} {
    lassign [place_device $device $name {0 0} $params] x1 y1 x2 y2
    lassign $corner x y
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
    select clear
    return [list $x $y [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc middle {rect axis} {
    lassign $rect x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

start_cell bootswitch

# place: nfet rings on y = 0, one column each
set pitch 2.4
set switch_w [dict get $sizes switches input w]
set column 0
foreach {name w} [list XS $switch_w XB [dict get $boot bottom] XG [dict get $boot guard] \
                      XD [dict get $boot discharge] XBG [dict get $boot ground] XF [dict get $boot follow]] {
    set x [expr {$column * $pitch}]
    dict set n $name [place_mos $nfet $name [list $x [expr {$w / 2.0 + 0.63}]] $w $l top]
    dict set at $name $x
    incr column
}

# the pfet row clears the follower's ring, and the tie pfet's source clears
# the switch gate, which crosses to it at the height of the gate contact
set row [expr {max([lindex [dict get $n XB ring] 3] + 0.8, $switch_w + 0.25)}]
foreach {name column w} [list XT 1 [dict get $boot tie] XPS 2 [dict get $boot pass] \
                             XPC 3 [dict get $boot precharge] XL 5 [dict get $boot lift]] {
    set x [expr {$column * $pitch}]
    dict set p $name [place_mos $pfet $name [list $x [expr {$row + ($w + 1.31) / 2.0}]] $w $l bottom]
    dict set at $name $x
}

# one well for top, the gaps between the three rings' wells filled
foreach {a b} {XT XPS XPS XPC} {
    set well_top [expr {min([lindex [dict get $p $a ring] 3], [lindex [dict get $p $b ring] 3]) + 0.265}]
    paint_rect nwell [list [expr {[dict get $at $a] + 1.0}] [expr {$row - 0.265}] [expr {[dict get $at $b] - 1.0}] $well_top]
}

# the top plate's stack sits left of the capacitor, and its metal3 must stay
# 1.34 um from capm (capm.11), so the capacitor starts 1.2 um past it
set left -1.5
set strap [dict get $p XPC strap]
set stack_x [expr {$left + 0.2}]
set cap_x [expr {$stack_x + 1.9 + 1.2}]
set cap_y [expr {[lindex $strap 3] + 0.125}]
place_corner sky130_fd_pr__cap_mim_m3_1 XC [list $cap_x $cap_y] [list w $side l $side]
set plate_x [expr {$cap_x + 0.395}]
set plate_y [expr {$cap_y + 0.395}]
set fx [dict get $at XF]
set lead [expr {$fx + 1.15}]
set right [expr {max($cap_x + $side + 1.86, $lead + 0.65)}]

# heights in the channel over the nfets
set low [expr {[lindex [dict get $n XG right] 1] + 0.125}]
set short_top 0
foreach name {XG XD XBG XF} {
    set short_top [expr {max($short_top, [lindex [dict get $n $name ring] 3])}]
}
set pgate_y [expr {$short_top + 0.44}]
set clk_y [expr {$pgate_y + 0.75}]
set clkb_y [expr {$pgate_y - 0.65}]
set track [expr {[lindex [dict get $n XB ring] 3] + 0.09}]

# vss rail under the ring straps, vss sources down to it
paint_rect metal1 [list $left -0.6 $right 0.115]
foreach {name key} {XD right XBG left} {
    lassign [dict get $n $name $key] x1 y1 x2 y2
    paint_rect metal1 [list $x1 [lindex [dict get $n $name strap] 1] $x2 $y2]
}

# neighbours joined across their rings: guard, bottom and the wide in. the
# in bar keeps under the switch's diffusion top, because a narrow switch
# brings its gate contact down beside it
set switch_top [lindex [dict get $n XS right] 3]
set in_height [expr {min(1.8, $switch_top - $low)}]
foreach {a b height} [list XG XD 0.8 XBG XF 0.8 XS XB $in_height] {
    paint_rect metal1 [list [lindex [dict get $n $a right] 0] $low [lindex [dict get $n $b left] 2] [expr {$low + $height}]]
}

# out to the left edge
lassign [dict get $n XS left] x1 y1 x2 y2
paint_rect metal1 [list $left $low $x2 [expr {max($y2 - 0.175, $low + 0.3)}]]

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

# bottom: follower drain over metal2 to the stack, metal3 up to the plate
lassign [dict get $n XB right] x1 y1 x2 y2
set stub [expr {$x2 + 0.7}]
paint_rect metal1 [list $x1 [expr {$low + 0.15}] [expr {$stub + 0.16}] [expr {$low + 0.65}]]
via1 $stub [expr {$low + 0.4}] x
set riser_x [expr {[lindex [dict get $n XBG right] 0] + 0.195}]
via_stack [list $riser_x $low] metal3
paint_rect metal2 [list [expr {$stub - 0.16}] [expr {$low + 0.25}] $riser_x [expr {$low + 0.55}]]
paint_rect metal3 [list [expr {$riser_x + 0.6}] [expr {$low - 0.1}] [expr {$riser_x + 1.2}] [expr {$cap_y + 0.5}]]

# a small capacitor's plate ends short of the riser, so a strip along the
# plate's lower edge meets it
paint_rect metal3 [list [expr {$cap_x + 0.4}] $cap_y [expr {$riser_x + 1.2}] [expr {$cap_y + 0.5}]]

# gate: follower, switch and tie gates on the follower's column
set follower_pad [dict get $n XB gate]
set tie_pad [dict get $p XT gate]
set switch_pad [dict get $n XS gate]
set bx [dict get $at XB]
paint_rect metal1 [list [expr {$bx - 0.15}] [lindex $follower_pad 1] [expr {$bx + 0.15}] \
                       [expr {max([lindex $tie_pad 3], [lindex $switch_pad 3])}]]

# a switch gate lower than the follower's rises to it first, so that the
# run across keeps over the follower's diffusion
set gate_y [expr {max([middle $switch_pad y], [middle $follower_pad y])}]
paint_rect metal1 [list [lindex $switch_pad 0] [lindex $switch_pad 1] [lindex $switch_pad 2] [expr {$gate_y + 0.115}]]
paint_rect metal1 [list [lindex $switch_pad 0] [expr {$gate_y - 0.115}] [expr {$bx + 0.15}] [expr {$gate_y + 0.115}]]

# gate: guard drain up to the pass drain, left of both gate contacts
set gx [expr {[dict get $at XG] - 0.7}]
set guard_drain [dict get $n XG left]
set pass_drain [dict get $p XPS left]
set gate_high [expr {[lindex $pass_drain 1] + 0.315}]
paint_rect metal1 [list $gx [expr {$low + 0.4}] [lindex $guard_drain 2] [lindex $guard_drain 3]]
paint_rect metal1 [list $gx [expr {$low + 0.4}] [expr {$gx + 0.3}] $gate_high]
paint_rect metal1 [list $gx [lindex $pass_drain 1] [lindex $pass_drain 2] $gate_high]

# gate: one track over the follower's ring to the precharge gate
set precharge_pad [dict get $p XPC gate]
paint_rect metal1 [list [expr {$bx - 0.15}] $track [lindex $precharge_pad 2] [expr {$track + 0.3}]]
paint_rect metal1 [list [lindex $precharge_pad 0] $track [lindex $precharge_pad 2] [lindex $precharge_pad 3]]

# pgate: tie drain and pass gate joined on metal2
set tie_drain [dict get $p XT right]
set pass_pad [dict get $p XPS gate]
set px [dict get $at XPS]
set tx [middle $tie_drain x]
set ty [expr {[lindex $tie_drain 1] + 0.21}]
set pass_y [middle $pass_pad y]
via1 $tx $ty
via1 $px $pass_y
paint_rect metal2 [list [expr {$tx - 0.13}] [expr {$pass_y - 0.13}] [expr {$px + 0.13}] [expr {$pass_y + 0.13}]]
paint_rect metal2 [list [expr {$tx - 0.13}] [expr {$pass_y - 0.13}] [expr {$tx + 0.13}] $ty]

# pgate: down to a track over the nfets, over clk on metal2
set hop [expr {$fx - 0.6}]
via1 $px $pgate_y x
paint_rect metal2 [list [expr {$px - 0.13}] $pgate_y [expr {$px + 0.13}] $pass_y]
paint_rect metal1 [list [expr {$px - 0.16}] [expr {$pgate_y - 0.15}] [expr {$hop + 0.16}] [expr {$pgate_y + 0.15}]]
via1 $hop $pgate_y x
via1 $lead $pgate_y
paint_rect metal2 [list $hop [expr {$pgate_y - 0.15}] $lead [expr {$pgate_y + 0.15}]]

# pgate: follow and lift drains led out to the right and joined
set follow_drain [dict get $n XF right]
set lift_drain [dict get $p XL right]
set follow_y [expr {[lindex $follow_drain 1] + 0.375}]
set lift_y [expr {[lindex $lift_drain 1] + 0.215}]
paint_rect metal1 [list [lindex $follow_drain 0] [expr {$follow_y - 0.15}] [expr {$lead + 0.15}] [expr {$follow_y + 0.15}]]
paint_rect metal1 [list [lindex $lift_drain 0] [expr {$lift_y - 0.15}] [expr {$lead + 0.15}] [expr {$lift_y + 0.15}]]
paint_rect metal1 [list [expr {$lead - 0.15}] [expr {$follow_y - 0.15}] [expr {$lead + 0.15}] [expr {$lift_y + 0.15}]]

# clk: follow and lift gates joined, out on metal2
set follow_pad [dict get $n XF gate]
set lift_pad [dict get $p XL gate]
paint_rect metal1 [list [lindex $follow_pad 0] [lindex $follow_pad 1] [lindex $follow_pad 2] [lindex $lift_pad 3]]
via1 $fx $clk_y
paint_rect metal2 [list [expr {$fx - 0.13}] [expr {$clk_y - 0.15}] $right [expr {$clk_y + 0.15}]]

# clkb: discharge and ground gates joined, out on metal2
set discharge_pad [dict get $n XD gate]
set ground_pad [dict get $n XBG gate]
paint_rect metal1 [list [lindex $discharge_pad 0] [lindex $discharge_pad 1] [lindex $ground_pad 2] [lindex $discharge_pad 3]]
set clkb_x [expr {[lindex $ground_pad 0] - 0.6}]
via1 $clkb_x [middle $ground_pad y] x
paint_rect metal2 [list [expr {$clkb_x - 0.16}] [middle $ground_pad y] [expr {$clkb_x + 0.16}] [expr {$clkb_y + 0.15}]]
paint_rect metal2 [list [expr {$clkb_x - 0.16}] [expr {$clkb_y - 0.15}] $right [expr {$clkb_y + 0.15}]]

# vdd: guard gate over metal2 to a bar from the precharge source to the
# lift source and ring, out to the right along the lift ring's strap
set guard_x [dict get $at XG]
set guard_y [middle [dict get $n XG gate] y]
set vdd_x [expr {[dict get $at XD] + 1.2}]
set vdd_y [expr {[lindex [dict get $p XPC right] 1] + 0.165}]
via1 $guard_x $guard_y x
paint_rect metal2 [list [expr {$guard_x - 0.16}] [expr {$guard_y - 0.13}] [expr {$vdd_x + 0.13}] [expr {$guard_y + 0.13}]]
paint_rect metal2 [list [expr {$vdd_x - 0.13}] [expr {$guard_y - 0.13}] [expr {$vdd_x + 0.13}] $vdd_y]
via1 $vdd_x $vdd_y
paint_rect metal1 [list [lindex [dict get $p XPC right] 0] [expr {$vdd_y - 0.15}] [lindex [dict get $p XL left] 2] [expr {$vdd_y + 0.15}]]
set lift_strap [dict get $p XL strap]
lassign [dict get $p XL left] x1 y1 x2 y2
paint_rect metal1 [list $x1 $y1 $x2 [lindex $lift_strap 3]]
paint_rect metal1 [list [lindex $lift_strap 0] [lindex $lift_strap 1] $right [lindex $lift_strap 3]]

# top: sources up to the straps, straps joined and led left to the stack
foreach {name key} {XT left XPS right XPC left} {
    lassign [dict get $p $name $key] x1 y1 x2 y2
    paint_rect metal1 [list $x1 $y1 $x2 [lindex [dict get $p $name strap] 3]]
}
set tie_strap [dict get $p XT strap]
paint_rect metal1 [list [expr {$left + 0.1}] [lindex $strap 1] [lindex $strap 2] [lindex $strap 3]]
paint_rect metal1 [list [lindex $tie_strap 0] [lindex $tie_strap 1] [lindex $tie_strap 2] [lindex $strap 3]]
via_stack [list $stack_x [expr {[lindex $strap 1] + 0.1}]] metal4
paint_rect metal4 [list [expr {$stack_x + 1.3}] [lindex $strap 1] [expr {$plate_x + 0.8}] [expr {$plate_y + 0.5}]]

# label
port_label in   1 metal2 [list [expr {$right - 0.5}] -0.6 $right $lane_top]
port_label out  2 metal1 [list $left $low [expr {$left + 0.5}] [expr {$low + 1.0}]]
port_label clk  3 metal2 [list [expr {$right - 0.5}] [expr {$clk_y - 0.15}] $right [expr {$clk_y + 0.15}]]
port_label clkb 4 metal2 [list [expr {$right - 0.5}] [expr {$clkb_y - 0.15}] $right [expr {$clkb_y + 0.15}]]
port_label vdd  5 metal1 [list [expr {$right - 0.5}] [lindex $lift_strap 1] $right [lindex $lift_strap 3]]
port_label vss  6 metal1 [list $left -0.6 $right 0.115]

# write
finish_cell bootswitch
