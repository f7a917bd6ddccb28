# bottom-plate delay for the clock table, and the bootstrap capacitor

namespace eval ::borsamp {
    variable driver_width 4.0
    variable clock_edge 0.2e-9
    variable clock_wiring 10e-15
    variable delay_grid 0.1e-9
    variable skew_margin 0.5e-9
    variable boot_wiring 5e-15
    variable buffer_first 0.5
    variable buffer_ratio 2.5

    # the bootstrap cell's devices besides the input switch. width is a share
    # of the input switch's width, and 0 is the kit's least width; length is
    # the switch length unless given. boot lists what a device puts on the
    # boot node, the upper plate joined to the gate while on: a gate over a
    # channel, or a junction from another node into the upper plate's well or
    # the substrate.
    #
    # the shares keep every device inside the kit's operating range (review
    # finding DR12). the wide precharge pfet refills the upper plate while the
    # gate takes its charge at the start of p1. the long discharge and ground
    # nfets let the guard node and the lower plate fall slowly enough at the
    # end of p1 for the gate and the upper plate to follow. the guard nfet is
    # low-threshold, so it conducts with its source higher and never carries
    # more than 1.95 V; its junction is taken as the standard nfet's, as the
    # two differ only in the threshold implant. the relay nfet carries inputs
    # past the follow nfet's threshold on to pgate.
    variable boot_cell {
        bottom    {type n width 0.5  boot gate}
        precharge {type p width 2.0  boot {gate junction}}
        pass      {type p width 0.25 boot gate}
        tie       {type p width 0    boot {gate junction}}
        guard     {type n width 1.0  lvt 1 boot junction}
        discharge {type n width 0    length 0.5 boot {}}
        ground    {type n width 0    length 0.5 boot {}}
        follow    {type n width 0.25 boot {}}
        relay     {type n width 0.25 boot gate}
        lift      {type p width 0.25 boot {}}
    }
}

# gate capacitance of one switch when on: channel and both overlaps
proc ::borsamp::gate_load {device w l} {
    return [expr {$w * $l * [dict get $device cox] + 2 * $w * [dict get $device cov]}]
}

# the early phase's last stage, an nfet of driver_width at full gate drive and
# in saturation, pulls the gates of both sides' bottom-plate switches from vdd
# down to vcms plus their threshold; half the input edge passes first
proc ::borsamp::turn_off_time {constants vcms w} {
    variable switch_length
    variable driver_width
    variable clock_edge
    variable clock_wiring
    set device [device_constants $constants n $switch_length]
    set vdd [dict get $constants vdd]
    set load [expr {2 * [gate_load $device $w $switch_length] + $clock_wiring}]
    set off [expr {$vcms + [threshold $device $vcms]}]
    set current [expr {[dict get $device kp] / 2.0 * $driver_width / $switch_length \
                           * ($vdd - [dict get $device vt0]) ** 2}]
    return [expr {$clock_edge / 2.0 + $load * ($vdd - $off) / $current}]
}

# the slowest turn-off time and a margin for skew between the buffer chains
# of the early and late phases, rounded up to 0.1 ns
proc ::borsamp::bottom_plate_delay {corners vcms w} {
    variable delay_grid
    variable skew_margin
    set times {}
    dict for {name constants} $corners {
        lappend times [dict create corner $name time [turn_off_time $constants $vcms $w]]
    }
    set worst [greatest $times time]
    dict set worst delay [round_up [expr {[dict get $worst time] + $skew_margin}] $delay_grid]
    return $worst
}

proc ::borsamp::clock_table {spec delay} {
    variable nonoverlap
    set half [expr {0.5 / [dict get $spec fs]}]
    set fall [expr {$half - $nonoverlap}]
    set ns {value {format %.4g [expr {$value * 1e9}]}}
    return [dict create \
                p1 [list [apply $ns 0.0] [apply $ns $fall]] \
                p1e [list [apply $ns 0.0] [apply $ns [expr {$fall - $delay}]]] \
                p2d [list [apply $ns $half] [apply $ns [expr {$half + $fall}]]] \
                p2e [list [apply $ns $half] [apply $ns [expr {$half + $fall - $delay}]]]]
}

# the devices drawn as the kit's low-threshold fets
proc ::borsamp::boot_lvt {} {
    variable boot_cell
    set names {}
    dict for {name device} $boot_cell {
        if {[dict exists $device lvt] && [dict get $device lvt]} {
            lappend names $name
        }
    }
    return $names
}

# each device's length, the switch length unless the cell names one
proc ::borsamp::boot_lengths {} {
    variable boot_cell
    variable switch_length
    set lengths {}
    dict for {name device} $boot_cell {
        set length [expr {[dict exists $device length] ? [dict get $device length] : $switch_length}]
        dict set lengths $name [format %.2f $length]
    }
    return $lengths
}

proc ::borsamp::boot_widths {w} {
    variable boot_cell
    variable kit_min_width
    variable width_grid
    set widths {}
    dict for {name device} $boot_cell {
        set width [expr {max([dict get $device width] * $w, $kit_min_width)}]
        dict set widths $name [format %.2f [round_up $width $width_grid]]
    }
    return $widths
}

# the node that the bootstrap capacitor shares its charge with: the gates and
# junctions that the drawn cell puts on it, every junction at zero bias, and
# the wiring, an allowance until the layout is extracted
proc ::borsamp::boot_node {constants w {wiring ""}} {
    variable switch_length
    variable boot_cell
    variable boot_wiring
    if {$wiring eq ""} {
        set wiring $boot_wiring
    }
    set node [expr {[gate_load [device_constants $constants n $switch_length] $w $switch_length] + $wiring}]
    set lengths [boot_lengths]
    dict for {name width} [boot_widths $w] {
        if {[dict get $boot_cell $name boot] eq ""} {
            continue
        }
        set type [dict get $boot_cell $name type]
        set length [dict get $lengths $name]
        set device [device_constants $constants $type $length]
        foreach part [dict get $boot_cell $name boot] {
            switch -- $part {
                gate {set node [expr {$node + [gate_load $device $width $length]}]}
                junction {set node [expr {$node + $width * [junction $device 0.0]}]}
            }
        }
    }
    return $node
}

# two inverters: the first makes the complement, and the last stage's nfet is
# the driver that turn_off_time assumes
proc ::borsamp::clock_buffer {} {
    variable driver_width
    variable buffer_first
    variable buffer_ratio
    set first [expr {$driver_width * $buffer_first}]
    set widths {}
    foreach {stage n} [list first $first last $driver_width] {
        dict set widths $stage [list n [format %.2f $n] p [format %.2f [expr {$n * $buffer_ratio}]]]
    }
    return $widths
}

# the least capacitor that keeps boot_share of vdd across gate and source at
# every corner, drawn as one square mim within the kit's sides. input is the
# input switch as sized, with w, needed and least.
proc ::borsamp::bootstrap_capacitor {corners input {wiring ""}} {
    variable boot_share
    variable cs_grid
    variable mim_min_side
    variable mim_max_side
    set w [dict get $input w]
    set needs {}
    dict for {name constants} $corners {
        set node [boot_node $constants $w $wiring]
        set cb [expr {$boot_share / (1.0 - $boot_share) * $node}]
        dict with constants mim {}
        lappend needs [dict create corner $name cb $cb side [expr {sqrt($cb / $ca) - $dw}]]
    }
    set worst [greatest $needs side]
    set side [round_up [expr {max([dict get $worst side], $mim_min_side)}] $cs_grid]
    if {$side > $mim_max_side + 1e-9} {
        error [format "clock: the bootstrap capacitor of the %s um input switch, whose width %s sets, needs a %.2f um square mim at %s, past the kit's %g um side" \
                   $w [input_width_key $input] $side [dict get $worst corner] $mim_max_side]
    }
    set drives {}
    dict for {name constants} $corners {
        set cb [mim_value $constants $side $side]
        set node [boot_node $constants $w $wiring]
        lappend drives [dict create corner $name cb $cb share [expr {$cb / ($cb + $node)}]]
    }
    set weakest [least $drives share]
    return [dict create side $side needed [dict get $worst cb] corner [dict get $worst corner] \
                cb [dict get $weakest cb] share [dict get $weakest share] \
                drive_corner [dict get $weakest corner] devices [boot_widths $w] \
                lengths [boot_lengths] lvt [boot_lvt]]
}
