# islandswitch floorplan: the bottom-plate switch on the left, the summing
# switch on the right, the island between them on one short metal1 bar.
# gates leave at the top, the ring straps join the vss rail at the bottom.

source [file join [file dirname [info script]] common.tcl]

set switches [dict get [read_sizes] switches]
set nfet sky130_fd_pr__nfet_01v8

start_cell islandswitch

# place, ring bottoms on y = 0
set pitch 2.4
foreach {name key x} [list bottom bottom_plate 0 summing summing $pitch] {
    set w [dict get $switches $key w]
    set l [dict get $switches $key l]
    dict set device $name [place_mos $nfet $name [list $x [expr {$w / 2.0 + 0.63}]] $w $l top]
}
set bottom [dict get $device bottom]
set summing [dict get $device summing]

# island between the switches, vcms to the left, sum to the right
lassign [dict get $bottom right] x1 y1 x2 y2
set middle [expr {($y1 + $y2) / 2.0}]
strip_bar [dict get $bottom right] $middle [lindex [dict get $summing left] 2]
set left -2.0
set right [expr {$pitch + 2.0}]
strip_bar [dict get $bottom left] $middle $left
strip_bar [dict get $summing right] $middle $right

# vss rail under the straps
paint_rect metal1 [list $left -0.6 $right 0.115]

# gates up to the top edge
set top [expr {[lindex [dict get $bottom ring] 3] + 1.0}]
foreach name {bottom summing} {
    lassign [dict get $device $name gate] x1 y1 x2 y2
    paint_rect metal1 [list $x1 $y1 $x2 $top]
}

# label
lassign [dict get $bottom gate] x1
port_label island   1 metal1 [list [expr {$pitch / 2.0 - 0.25}] [expr {$middle - 0.15}] [expr {$pitch / 2.0 + 0.25}] [expr {$middle + 0.15}]]
port_label common   2 metal1 [list $left [expr {$middle - 0.15}] [expr {$left + 0.5}] [expr {$middle + 0.15}]]
port_label sum      3 metal1 [list [expr {$right - 0.5}] [expr {$middle - 0.15}] $right [expr {$middle + 0.15}]]
port_label early    4 metal1 [list -0.145 [expr {$top - 0.5}] 0.145 $top]
port_label transfer 5 metal1 [list [expr {$pitch - 0.145}] [expr {$top - 0.5}] [expr {$pitch + 0.145}] $top]
port_label vss      6 metal1 [list $left -0.6 $right 0.115]

# write
finish_cell islandswitch
