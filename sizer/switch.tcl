# switch on-resistance from the track window, the summing-side common mode
# and the floating-node check

namespace eval ::borsamp {
    variable switch_length 0.15
    variable width_grid 0.01
    variable nonoverlap 5e-9
    variable drive_allowance 5e-9
    variable boot_share 0.9
    variable input_levels 9
    variable vcms_grid 0.01
    variable island_floor -0.2
    variable floating_bound 0.2
}

proc ::borsamp::device_constants {constants type length} {
    if {![dict exists $constants ${type}fet $length]} {
        error "constants: corner [dict get $constants corner] has no ${type}fet at L = $length um"
    }
    set device [dict get $constants ${type}fet $length]
    dict set device cox [dict get $constants ${type}fet cox]
    return $device
}

# a source below the bulk is taken at zero bias, which raises the threshold
# and so overstates the on-resistance
proc ::borsamp::overdrive {device vgs vsb} {
    return [expr {$vgs - [threshold $device [expr {max($vsb, 0.0)}]]}]
}

# the case whose value under key comes first by order (> or <); the first of
# equal ones wins
proc ::borsamp::extreme {cases key order name} {
    if {$cases eq ""} {
        error "$name: no cases"
    }
    set best [lindex $cases 0]
    foreach case [lrange $cases 1 end] {
        if {[::tcl::mathop::$order [dict get $case $key] [dict get $best $key]]} {
            set best $case
        }
    }
    return $best
}

proc ::borsamp::greatest {cases key} {
    extreme $cases $key > greatest
}

proc ::borsamp::least {cases key} {
    extreme $cases $key < least
}

proc ::borsamp::input_levels {spec} {
    variable input_levels
    dict with spec {}
    set low [expr {$vcm - $swing / 4.0}]
    set step [expr {$swing / 2.0 / ($input_levels - 1)}]
    return [lmap i [lsearch -all [lrepeat $input_levels x] x] {
        format %.4g [expr {$low + $i * $step}]
    }]
}

# one device of a switch at its terminals: the lower terminal is the nfet's
# source and the higher the pfet's. share is its width over the switch width.
proc ::borsamp::nfet_at {gate a b share} {
    set source [expr {min($a, $b)}]
    return [dict create type n vgs [expr {$gate - $source}] vsb $source share $share]
}

proc ::borsamp::pfet_at {gate a b vdd share} {
    set source [expr {max($a, $b)}]
    return [dict create type p vgs [expr {$source - $gate}] vsb [expr {$vdd - $source}] share $share]
}

# the terminal voltages of every switch in series with Cs, in the phase in
# which it conducts. ratio is the reference gates' pfet width over nfet width.
proc ::borsamp::switch_cases {spec vcms ratio} {
    variable boot_share
    dict with spec {}
    set step [expr {$swing / 2.0}]
    set levels [input_levels $spec]
    set cases {}

    # sampling: the input switch's gate rides boot_share vdd over the input;
    # its plate starts where the last transfer left it and ends at the input
    foreach vin $levels {
        foreach plate [list $vin $vrefn $vrefp] {
            set gate [expr {$vin + $boot_share * $vdd}]
            lappend cases [dict create switch input phase p1 \
                               where "input $vin V, plate $plate V" \
                               devices [list [nfet_at $gate $vin $plate 1.0]]]
        }
    }
    # the island is held at vcms and kicked by the DAC step both ways when the
    # input-side plate moves
    foreach {switch phase} {bottom_plate p1e summing p2e} {
        foreach island [list $vcms [expr {$vcms + $step}] [expr {$vcms - $step}]] {
            lappend cases [dict create switch $switch phase $phase \
                               where [format "island %.3f V, vcms %.3f V" $island $vcms] \
                               devices [list [nfet_at $vdd $island $vcms 1.0]]]
        }
    }
    # transfer: a reference gate drives the input-side plate from the sampled
    # input to its level
    foreach vref [list $vrefp $vrefn] {
        foreach plate [concat [list $vref] $levels] {
            lappend cases [dict create switch reference phase p2d \
                               where "reference $vref V, plate $plate V" \
                               devices [list [nfet_at $vdd $vref $plate 1.0] \
                                            [pfet_at 0.0 $vref $plate $vdd $ratio]]]
        }
    }
    return $cases
}

# conductance per um of switch width at one corner; a device under the floor
# is off, and a switch with every device off is refused
proc ::borsamp::case_conductance {case constants floor} {
    variable switch_length
    set total 0.0
    set worst ""
    foreach device [dict get $case devices] {
        dict with device {}
        set fitted [device_constants $constants $type $switch_length]
        set vov [overdrive $fitted $vgs $vsb]
        if {$worst eq "" || $vov > [lindex $worst 0]} {
            set worst [list $vov ${type}fet]
        }
        if {$vov >= $floor} {
            set total [expr {$total + $share * [dict get $fitted kp] * $vov / $switch_length}]
        }
    }
    if {$total <= 0} {
        lassign $worst vov which
        return -code error -errorcode [list BORSAMP FLOOR $vov] \
            [format "switch: %s switch is under the %g V overdrive_floor at %s, %s: %s overdrive %.4f V" \
                 [dict get $case switch] $floor [dict get $constants corner] \
                 [dict get $case where] $which $vov]
    }
    return $total
}

# on-resistance times width of one switch, greatest over its cases and
# corners. a switch under the floor is refused where its overdrive is least.
proc ::borsamp::switch_resistance {cases switch corners floor} {
    set rated {}
    set refusals {}
    foreach case $cases {
        if {[dict get $case switch] ne $switch} {
            continue
        }
        dict for {name constants} $corners {
            if {[catch {case_conductance $case $constants $floor} g options]} {
                lassign [dict get $options -errorcode] owner kind vov
                if {$owner ne "BORSAMP" || $kind ne "FLOOR"} {
                    return -options $options $g
                }
                lappend refusals [dict create vov $vov message $g]
                continue
            }
            lappend rated [dict create corner $name where [dict get $case where] rw [expr {1.0 / $g}]]
        }
    }
    if {$refusals ne ""} {
        error [dict get [least $refusals vov] message]
    }
    if {$rated eq ""} {
        error "switch: no cases for $switch"
    }
    return [greatest $rated rw]
}

# highest vcms on the grid under vcm at which the bottom-plate and summing
# switches keep the floor at every corner, with the island above its floor
proc ::borsamp::choose_vcms {spec corners} {
    variable vcms_grid
    dict with spec {}
    set step [expr {$swing / 2.0}]
    set count [expr {int(round($vcm / $vcms_grid))}]
    for {set i $count} {$i >= 0} {incr i -1} {
        set vcms [expr {$i * $vcms_grid}]
        set cases [lmap case [switch_cases $spec $vcms 1.0] {
            expr {[dict get $case switch] in {bottom_plate summing} ? $case : [continue]}
        }]
        set ok 1
        foreach case $cases {
            dict for {name constants} $corners {
                if {[catch {case_conductance $case $constants $overdrive_floor}]} {
                    set ok 0
                    break
                }
            }
            if {!$ok} {
                break
            }
        }
        if {$ok} {
            check_island $vcms $step
            return [format %.2f $vcms]
        }
    }
    error "switch: no vcms from vcm $vcm V down keeps the bottom-plate and summing switches over the $overdrive_floor V overdrive_floor"
}

# the island steps down by half the swing when the input-side plate moves
proc ::borsamp::check_island {vcms step} {
    variable island_floor
    set low [expr {$vcms - $step}]
    if {$low < $island_floor - 1e-9} {
        error [format "switch: vcms %.3f V lets the island fall to %.3f V in the %.2f V transfer step that the swing sets, under %.1f V" \
                   $vcms $low $step $island_floor]
    }
}

# the track window: half a period less the non-overlap, the bottom-plate
# delay and the time the bootstrapped gate takes to reach full drive
proc ::borsamp::track_window {spec {delay 0.0}} {
    variable nonoverlap
    variable drive_allowance
    set window [expr {0.5 / [dict get $spec fs] - $nonoverlap - $delay - $drive_allowance}]
    if {$window <= 0} {
        error "switch: fs [dict get $spec fs] Hz leaves no track window"
    }
    return $window
}

# series resistance in each phase from the window, a full-scale step settling
# to settling_error and the settling margin, at the largest Cs
proc ::borsamp::series_budget {spec window settling_error cs_high} {
    dict with spec {}
    set constants [expr {log($swing / $settling_error)}]
    set tau [expr {$window / ($constants * $settling_margin)}]
    return [dict create window $window time_constants $constants tau $tau \
                resistance [expr {$tau / $cs_high}]]
}

proc ::borsamp::size_switches {spec corners vcms ratio resistance} {
    variable switch_length
    variable width_grid
    variable kit_min_width
    set cases [switch_cases $spec $vcms $ratio]
    set floor [dict get $spec overdrive_floor]
    set share [expr {$resistance / 2.0}]
    set result [dict create]
    foreach switch {input bottom_plate summing reference} {
        set worst [switch_resistance $cases $switch $corners $floor]
        set least [expr {$switch eq "input" ? [dict get $spec input_min_width] : $kit_min_width}]
        set needed [expr {[dict get $worst rw] / $share}]
        set w [round_up [expr {max($needed, $least)}] $width_grid]
        dict set result $switch [dict create w [format %.2f $w] l $switch_length \
                                     needed $needed least $least ron [expr {[dict get $worst rw] / $w}] \
                                     corner [dict get $worst corner] where [dict get $worst where]]
    }
    dict set result reference wp [format %.2f [round_up [expr {$ratio * [dict get $result reference w]}] $width_grid]]
    return $result
}

# pfet over nfet width for equal conduction at tt
proc ::borsamp::gate_ratio {constants {length ""}} {
    variable switch_length
    if {$length eq ""} {
        set length $switch_length
    }
    set n [device_constants $constants n $length]
    set p [device_constants $constants p $length]
    return [format %.2f [expr {[dict get $n kp] / [dict get $p kp]}]]
}

proc ::borsamp::junction {device vsb} {
    set table [dict get $device cj]
    set last ""
    foreach {v c} $table {
        if {$vsb <= $v} {
            if {$last eq ""} {
                return $c
            }
            lassign $last v0 c0
            return [expr {$c0 + ($c - $c0) * ($vsb - $v0) / ($v - $v0)}]
        }
        set last [list $v $c]
    }
    return [lindex $last 1]
}

# the model's threshold from the operating points of the constants deck,
# interpolated in source-bulk voltage. past either end of the table its end
# segment is extended by at most one segment's length, so a pfet at the rail
# (1.8 V over the 0.0 to 1.6 V grid) is still answered.
proc ::borsamp::model_threshold {device vsb} {
    if {![dict exists $device vth]} {
        error "constants: no model threshold in the constants (run make constants)"
    }
    set table [dict get $device vth]
    if {[llength $table] < 2 || [llength $table] % 2} {
        error "constants: the model threshold table '$table' is not pairs of numbers"
    }
    set before ""
    foreach {v t} $table {
        foreach value [list $v $t] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
                error "constants: the model threshold table '$table' is not pairs of numbers"
            }
        }
        if {$before ne "" && $v <= $before} {
            error "constants: the model threshold table '$table' does not rise in source-bulk voltage"
        }
        set before $v
    }
    if {[llength $table] == 2} {
        return [lindex $table 1]
    }

    set pairs [lmap {v t} $table {list $v $t}]
    set index 0
    while {$index < [llength $pairs] - 2 && $vsb > [lindex $pairs $index+1 0]} {
        incr index
    }
    lassign [lindex $pairs $index] v0 t0
    lassign [lindex $pairs $index+1] v1 t1
    set step [expr {$v1 - $v0}]
    if {$vsb < $v0 - $step - 1e-9 || $vsb > $v1 + $step + 1e-9} {
        error [format "constants: source-bulk voltage %g V is past the model threshold table, %g to %g V" \
                   $vsb [lindex $table 0] [lindex $table end-1]]
    }
    return [expr {$t0 + ($t1 - $t0) * ($vsb - $v0) / $step}]
}

proc ::borsamp::channel_overdrive {device vgs vsb} {
    return [expr {$vgs - [model_threshold $device $vsb]}]
}

# half the input switch's channel charge lands on the two floating plates
# when it opens after the bottom-plate switch. the charge takes the fitted
# threshold, which lies under the model's, and the node capacitance counts
# the junctions of every switch on either plate and the plates' wiring, none
# until the layout is extracted, so the step is overstated.
proc ::borsamp::floating_step {spec corners vcms switches {wiring 0.0}} {
    variable switch_length
    variable boot_share
    dict with spec {}
    set wi [dict get $switches input w]
    set wb [dict get $switches bottom_plate w]
    set ws [dict get $switches summing w]
    set wn [dict get $switches reference w]
    set wp [dict get $switches reference wp]
    set steps {}
    dict for {name constants} $corners {
        set n [device_constants $constants n $switch_length]
        set p [device_constants $constants p $switch_length]
        foreach vin [input_levels $spec] {
            set vgs [expr {$boot_share * $vdd}]
            set charge [expr {$wi * $switch_length * [dict get $n cox] * [overdrive $n $vgs $vin]}]
            set node [expr {$wi * [junction $n $vin] + 2 * $wn * [junction $n $vin] \
                                + 2 * $wp * [junction $p [expr {$vdd - $vin}]] \
                                + ($wb + $ws) * [junction $n $vcms] + $wiring}]
            lappend steps [dict create corner $name where "input $vin V" \
                               charge $charge node $node dv [expr {$charge / 2.0 / $node}]]
        }
    }
    set worst [greatest $steps dv]
    dict set worst width $wi
    dict set worst key [input_width_key [dict get $switches input]]
    return $worst
}

# the spec key that sets the input switch's width: its least width, or the
# settling budget when the on-resistance asks for more
proc ::borsamp::input_width_key {input} {
    expr {[dict get $input needed] < [dict get $input least] ? "input_min_width" : "settling_margin"}
}

proc ::borsamp::check_floating {step} {
    variable floating_bound
    if {[dict get $step dv] > $floating_bound} {
        error [format "switch: half the channel charge of the %s um input switch, whose width %s sets, %.3g fC, moves the floating plates by %.3f V through %.3g fF at %s, %s; the bound is %.1f V" \
                   [dict get $step width] [dict get $step key] \
                   [expr {[dict get $step charge] / 2e-15}] [dict get $step dv] \
                   [expr {[dict get $step node] * 1e15}] [dict get $step corner] \
                   [dict get $step where] $floating_bound]
    }
    return $step
}
