# refswitch floorplan: the nfet over the pfet, both on one vertical axis.
# the plate joins their left diffusions and the reference their right ones,
# each on a metal2 wire beside the rings. the straps meet in the middle:
# vss from the nfet's ring, vdd from the pfet's.

source [file join [file dirname [info script]] common.tcl]

set reference [dict get [read_sizes] switches reference]
set l [dict get $reference l]
set wn [dict get $reference w]
set wp [dict get $reference wp]

start_cell refswitch

# place: pfet ring from y = 0 up, nfet ring above it
set gap 1.4
set p_height [expr {$wp + 1.31}]
set n_height [expr {$wn + 1.26}]
set pfet [place_mos sky130_fd_pr__pfet_01v8 pass_p [list 0 [expr {$p_height / 2.0}]] $wp $l bottom]
set nfet [place_mos sky130_fd_pr__nfet_01v8 pass_n [list 0 [expr {$p_height + $gap + $n_height / 2.0}]] $wn $l top]

# plate on the left, reference on the right
set side 1.5
foreach {terminal x} [list left [expr {-$side}] right $side] {
    set ends {}
    foreach device [list $pfet $nfet] {
        lassign [dict get $device $terminal] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        strip_bar [dict get $device $terminal] $y $x
        via1_at [list $x $y]
        lappend ends $y
    }
    paint_rect metal2 [list [expr {$x - 0.25}] [lindex $ends 0] [expr {$x + 0.25}] [lindex $ends 1]]
    dict set wire $terminal [list [expr {$x - 0.25}] [lindex $ends 0] [expr {$x + 0.25}] [lindex $ends 1]]
}

# straps: vdd and vss out to the left edge under the plate wire
set edge [expr {-$side - 1.0}]
lassign [dict get $pfet strap] x1 y1 x2 y2
paint_rect metal1 [list $edge $y1 $x2 $y2]
set vdd_bar [list $edge $y1 $x2 $y2]
lassign [dict get $nfet strap] x1 y1 x2 y2
paint_rect metal1 [list $edge $y1 $x2 $y2]
set vss_bar [list $edge $y1 $x2 $y2]

# gates out at the top and bottom edges
lassign [dict get $nfet gate] x1 y1 x2 y2
set top [expr {[lindex [dict get $nfet ring] 3] + 0.8}]
paint_rect metal1 [list $x1 $y1 $x2 $top]
lassign [dict get $pfet gate] x1 y1 x2 y2
set bottom -0.8
paint_rect metal1 [list $x1 $bottom $x2 $y2]

# label
set mid [expr {($p_height + $gap / 2.0)}]
lassign [dict get $wire left] x1 y1 x2 y2
port_label plate     1 metal2 [list $x1 [expr {$y2 - 0.5}] $x2 $y2]
lassign [dict get $wire right] x1 y1 x2 y2
port_label reference 2 metal2 [list $x1 [expr {$y2 - 0.5}] $x2 $y2]
port_label en        3 metal1 [list -0.145 [expr {$top - 0.5}] 0.145 $top]
port_label enb       4 metal1 [list -0.145 $bottom 0.145 [expr {$bottom + 0.5}]]
port_label vdd       5 metal1 $vdd_bar
port_label vss       6 metal1 $vss_bar

# write
finish_cell refswitch
