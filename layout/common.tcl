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

proc port_label {name index layer rect} {
    set_box $rect
    paint $layer
    label $name c $layer
    port make $index
}

proc finish_cell {name} {
    file mkdir build/gds
    select top cell
    gds write build/gds/$name.gds
    quit -noprompt
}
