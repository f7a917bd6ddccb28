# nsampler floorplan: nfet in its guard ring on the left, mim capacitor on the
# right, vss rail along the bottom. coordinates in um, device centres given.

source [file join [file dirname [info script]] common.tcl]

set nfet {w 10 l 0.18 nf 1 guard 1 botc 0 viagb 100}
set cap  {w 22.21 l 22.21}

start_cell nsampler

# place
set ring [place_device sky130_fd_pr__nfet_01v8 xm1 {0 0} $nfet]
set cap_x 17.5
set plate [place_device sky130_fd_pr__cap_mim_m3_1 xc1 [list $cap_x 0] $cap]
set plate_left [lindex $plate 0]
set plate_bottom [lindex $plate 1]

# in: drain strip to the left
paint_rect metal1 {-3.5 -0.5 -0.12 0.5}

# gate: upper poly contact through the ring
paint_rect metal1 {-0.145 5.16 0.145 7.0}
paint_rect metal1 {-0.5 7.0 0.5 8.0}

# out: source strip to the via stack, then metal4 onto the top plate
paint_rect metal1 {0.12 -0.5 2.4 0.5}
via_stack {1.8 -0.4} metal4
paint_rect metal4 [list 3.2 -0.5 [expr {$plate_left + 2.0}] 0.5]

# vss: ring bottom and bottom plate down to the rail
set rail_top [expr {$plate_bottom - 1.5}]
set rail_bottom [expr {$rail_top - 1.2}]
paint_rect metal1 [list -0.5 [expr {$rail_top - 0.1}] 0.5 [expr {[lindex $ring 1] + 0.05}]]
paint_rect metal1 [list -3.5 $rail_bottom [expr {$cap_x + 4.0}] $rail_top]
paint_rect metal3 [list [expr {$cap_x - 1.0}] [expr {$rail_bottom + 0.1}] [expr {$cap_x + 1.0}] [expr {$plate_bottom + 0.5}]]
via_stack [list [expr {$cap_x - 0.8}] [expr {$rail_bottom + 0.2}]] metal3

# label
port_label in     1 metal1 {-3.5 -0.5 -2.5 0.5}
port_label out    2 metal4 {3.2 -0.5 4.2 0.5}
port_label gate   3 metal1 {-0.5 7.0 0.5 8.0}
port_label vss    4 metal1 [list -3.5 $rail_bottom -2.5 $rail_top]

# write
finish_cell nsampler
