# drawing primitives shared by the layout scripts, run inside magic with the
# kit's magicrc. every length is in um.

set grid 0.005

proc um {value} {
    return "[format %.3f $value]um"
}

proc set_box {rect} {
    lassign $rect x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc start_cell {name} {
    cellname create $name
    load $name
    snap internal
    drc off
}

# the generator puts the lower-left corner of the device's fixed bounding box
# at the box, so the instance is moved afterwards to land its origin on centre
proc place_device {device name centre params} {
    global grid
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    lassign $fixed fx1 fy1 fx2 fy2
    lassign $centre cx cy
    set dx [expr {$cx + $fx1 * $grid}]
    set dy [expr {$cy + $fy1 * $grid}]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
    select clear
    return [list [expr {$cx + $fx1 * $grid}] [expr {$cy + $fy1 * $grid}] \
                [expr {$cx + $fx2 * $grid}] [expr {$cy + $fy2 * $grid}]]
}

proc paint_rect {layer rect} {
    set_box $rect
    paint $layer
}

# stacked vias are staggered by 0.7 um, each cut box 0.4 by 0.8 um, with the
# metal between two cuts bridged
proc via_stack {corner top} {
    lassign $corner x y
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4}
    set stop [lsearch $levels $top]
    set step 0
    for {set i 1} {$i < $stop} {incr i 2} {
        set via [lindex $levels $i]
        set lower [lindex $levels [expr {$i - 1}]]
        set upper [lindex $levels [expr {$i + 1}]]
        set x1 [expr {$x + 0.7 * $step}]
        paint_rect $lower [list [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x1 + 0.5}] [expr {$y + 0.9}]]
        paint_rect $upper [list [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x1 + 1.2}] [expr {$y + 0.9}]]
        paint_rect $via [list $x1 $y [expr {$x1 + 0.4}] [expr {$y + 0.8}]]
        incr step
    }
}

# the ports drawn so far, for the cell's pin file
set ports {}

proc port_label {name index layer rect} {
    global ports
    set_box $rect
    paint $layer
    label $name c $layer
    port make $index
    lappend ports [list $name $layer {*}[lmap value $rect {format %.3f $value}]]
}

# writes the GDS and, for the cells that place this one, its ports as
# lines of name, layer and box in um
proc finish_cell {name} {
    global ports
    file mkdir build/gds
    select top cell
    gds write build/gds/$name.gds
    set channel [open build/gds/$name.pins w]
    puts $channel [join $ports \n]
    close $channel
    quit -noprompt
}

# sizes of the cell being drawn: design/sizes.tcl, or the file that the
# environment names in SIZES
proc read_sizes {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root sizer]
    package require borsamp
    set path [expr {[info exists env(SIZES)] ? $env(SIZES) : [file join $root design sizes.tcl]}]
    return [::borsamp::read_sizes $path]
}

# a single-finger mosfet in its own tap ring, gate contact on one side only
# and the ring strapped to metal1 on the opposite side. returns the ring's
# box and the metal1 of each terminal: left and right diffusion, gate pad,
# ring strap. the generator shifts the diffusion away from the gate contact,
# by the offsets below, so the ring stays centred. the lvt nfet is drawn as
# the plain one with lvtn over the gate, so it takes the same offsets.
set mos_offsets {
    sky130_fd_pr__nfet_01v8 {shift 0.155 gap 0.16}
    sky130_fd_pr__nfet_01v8_lvt {shift 0.155 gap 0.16}
    sky130_fd_pr__pfet_01v8 {shift 0.18 gap 0.205}
}

proc place_mos {device name centre w l gate_side} {
    global mos_offsets
    if {$gate_side eq "top"} {
        set params [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100]
        set sense 1
    } else {
        set params [list w $w l $l nf 1 guard 1 topc 0 botc 1 viagt 100]
        set sense -1
    }
    set ring [place_device $device $name $centre $params]
    lassign $centre x y
    lassign $ring rx1 ry1 rx2 ry2
    set shift [dict get $mos_offsets $device shift]
    set gap [dict get $mos_offsets $device gap]

    # spans measured from the centre towards the gate contact
    set diffusion [list [expr {-$w / 2.0 - $shift}] [expr {$w / 2.0 - $shift}]]
    set pad [list [expr {$w / 2.0 - $shift + $gap}] [expr {$w / 2.0 - $shift + $gap + 0.23}]]
    set half [expr {($ry2 - $ry1) / 2.0}]
    set strap [list [expr {-$half - 0.115}] [expr {-$half + 0.115}]]

    set half_l [expr {$l / 2.0}]
    set result [dict create ring $ring]
    foreach {key x1 x2 span} [list \
            left [expr {$x - $half_l - 0.26}] [expr {$x - $half_l - 0.03}] $diffusion \
            right [expr {$x + $half_l + 0.03}] [expr {$x + $half_l + 0.26}] $diffusion \
            gate [expr {$x - 0.145}] [expr {$x + 0.145}] $pad \
            strap [expr {$rx1 + 0.025}] [expr {$rx2 - 0.025}] $strap] {
        set ya [expr {$y + $sense * [lindex $span 0]}]
        set yb [expr {$y + $sense * [lindex $span 1]}]
        dict set result $key [list $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]]
    }
    return $result
}

# one via1 cut box centred on a point, with both metals around it
proc via1_at {point} {
    lassign $point x y
    paint_rect metal1 [list [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]]
    paint_rect metal2 [list [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]]
    paint_rect via1 [list [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
}

# a horizontal metal1 bar 0.3 um high across a diffusion strip at height y
proc strip_bar {strip y x_end} {
    lassign $strip x1 y1 x2 y2
    paint_rect metal1 [list [expr {min($x1, $x_end)}] [expr {$y - 0.15}] [expr {max($x2, $x_end)}] [expr {$y + 0.15}]]
}
