# clkbuf floorplan: two inverters side by side, nfets in a row on the vss
# rail, pfets in a row under the vdd rail, gates joined across the gap
# between the rows. the first stage makes outb, the second out.

source [file join [file dirname [info script]] common.tcl]

set sizes [read_sizes]
set buffer [dict get $sizes buffer]
set l [dict get $sizes switches input l]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

start_cell clkbuf

# place: ring bottoms on y = 0, ring tops on the pfet row's line
set column {first 0 last 4.0}
set gap 2.6
set n_height [expr {max([dict get $buffer first n], [dict get $buffer last n]) + 1.26}]
set p_height [expr {max([dict get $buffer first p], [dict get $buffer last p]) + 1.31}]
set p_top [expr {$n_height + $gap + $p_height}]
foreach stage {first last} {
    set x [dict get $column $stage]
    set wn [dict get $buffer $stage n]
    set wp [dict get $buffer $stage p]
    dict set n $stage [place_mos $nfet n_$stage [list $x [expr {$wn / 2.0 + 0.63}]] $wn $l top]
    dict set p $stage [place_mos $pfet p_$stage [list $x [expr {$p_top - $wp / 2.0 - 0.655}]] $wp $l bottom]
}

# rails over the ring straps
set right [expr {[dict get $column last] + 2.2}]
set left -2.2
set vss_rail [list $left -0.6 $right 0.115]
set vdd_rail [list $left [expr {$p_top - 0.115}] $right [expr {$p_top + 0.6}]]
paint_rect metal1 $vss_rail
paint_rect metal1 $vdd_rail

# sources to the straps, gates joined, drains out to the right
set mid [expr {$n_height + $gap / 2.0}]
foreach stage {first last} {
    set x [dict get $column $stage]
    set ndev [dict get $n $stage]
    set pdev [dict get $p $stage]
    lassign [dict get $ndev left] x1 y1 x2 y2
    paint_rect metal1 [list $x1 [lindex [dict get $ndev strap] 1] $x2 $y2]
    lassign [dict get $pdev left] x1 y1 x2 y2
    paint_rect metal1 [list $x1 $y1 $x2 [lindex [dict get $pdev strap] 3]]

    paint_rect metal1 [list [expr {$x - 0.145}] [lindex [dict get $ndev gate] 1] \
                           [expr {$x + 0.145}] [lindex [dict get $pdev gate] 3]]

    set drain_x [expr {$x + 1.3}]
    foreach device [list $ndev $pdev] {
        lassign [dict get $device right] x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        paint_rect metal1 [list $x1 [expr {$yc - 0.15}] [expr {$drain_x + 0.3}] [expr {$yc + 0.15}]]
    }
    set ny [expr {([lindex [dict get $ndev right] 1] + [lindex [dict get $ndev right] 3]) / 2.0}]
    set py [expr {([lindex [dict get $pdev right] 1] + [lindex [dict get $pdev right] 3]) / 2.0}]
    dict set drain $stage [list $drain_x [expr {$ny - 0.15}] [expr {$drain_x + 0.3}] [expr {$py + 0.15}]]
    paint_rect metal1 [dict get $drain $stage]
}

# outb to the second gate, in from the left
set second [dict get $column last]
paint_rect metal1 [list [lindex [dict get $drain first] 0] [expr {$mid - 0.15}] $second [expr {$mid + 0.15}]]
paint_rect metal1 [list $left [expr {$mid - 0.15}] [dict get $column first] [expr {$mid + 0.15}]]

# label
port_label in   1 metal1 [list $left [expr {$mid - 0.15}] [expr {$left + 0.5}] [expr {$mid + 0.15}]]
lassign [dict get $drain last] x1 y1 x2 y2
port_label out  2 metal1 [list $x1 [expr {$mid - 0.25}] $x2 [expr {$mid + 0.25}]]
lassign [dict get $drain first] x1 y1 x2 y2
port_label outb 3 metal1 [list $x1 [expr {$mid + 0.3}] $x2 [expr {$mid + 0.8}]]
port_label vdd  4 metal1 $vdd_rail
port_label vss  5 metal1 $vss_rail

# write
finish_cell clkbuf
