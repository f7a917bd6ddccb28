# pedestal, time constant and figure of merit of a plain nfet sampler and
# its dummy-switch and CMOS alternatives; the plain sampler's input range

namespace eval ::borsamp {
    variable range_step 0.001
    variable plain_levels 5
}

# the switch and capacitor of a plain sampler netlist: one nfet_01v8 and one
# cap_mim_m3_1, lengths in um
proc ::borsamp::read_plain_sampler {path} {
    if {![file readable $path]} {
        error "predict: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sampler [dict create]
    foreach {model keys} {sky130_fd_pr__nfet_01v8 {w l} sky130_fd_pr__cap_mim_m3_1 {w l}} {
        set lines [regexp -all -inline -line "^\[XxMm\]\\S*\\s.*\\m$model\\M.*$" $text]
        if {[llength $lines] != 1} {
            error "predict: $path has [llength $lines] $model, not one"
        }
        foreach key $keys {
            if {![regexp "\\m$key=(\[0-9.eE+-\]+)" [lindex $lines 0] -> value]} {
                error "predict: the $model of $path has no $key"
            }
            dict set sampler [expr {$model eq "sky130_fd_pr__nfet_01v8" ? "switch_$key" : "cap_$key"}] $value
        }
    }
    return $sampler
}

proc ::borsamp::mim_value {constants w l} {
    dict with constants mim {}
    return [expr {$ca * ($w + $dw) * ($l + $dw)}]
}

# 0 V up to the highest level, on a 1 mV grid, at which the switch keeps the
# overdrive floor at every corner
proc ::borsamp::plain_range {corners length vh floor} {
    variable range_step
    set high ""
    set setter ""
    dict for {name constants} $corners {
        set device [device_constants $constants n $length]
        if {[overdrive $device $vh 0.0] < $floor} {
            error [format "predict: the plain switch is under the %g V overdrive_floor at 0 V at %s" $floor $name]
        }
        set level 0.0
        for {set i 1} {[overdrive $device [expr {$vh - $i * $range_step}] [expr {$i * $range_step}]] >= $floor} {incr i} {
            set level [expr {$i * $range_step}]
        }
        if {$setter eq "" || $level < $high} {
            set high $level
            set setter $name
        }
    }
    return [dict create low 0.0 high [format %.3f $high] corner $setter floor $floor]
}

proc ::borsamp::check_level {range vin} {
    if {$vin < [dict get $range low] || $vin > [dict get $range high]} {
        error [format "predict: %g V is outside the plain sampler's range, %g to %g V, which overdrive_floor %g V sets at %s" \
                   $vin [dict get $range low] [dict get $range high] [dict get $range floor] [dict get $range corner]]
    }
}

proc ::borsamp::levels_across {range count} {
    set low [dict get $range low]
    set high [dict get $range high]
    return [lmap i [lsearch -all [lrepeat $count x] x] {
        format %.4g [expr {$low + ($high - $low) * $i / ($count - 1.0)}]
    }]
}

# nfet opening onto cs: half its channel charge with the model's threshold at
# the input's source-bulk voltage, and the overlap feedthrough. both push the
# held level down and are given as magnitudes.
proc ::borsamp::pedestal {device w l cs vh vl vin} {
    set vov [channel_overdrive $device [expr {$vh - $vin}] $vin]
    if {$vov <= 0} {
        error [format "predict: the switch is under the model's threshold at %g V, inside the range that overdrive_floor allows" $vin]
    }
    set overlap [expr {[dict get $device cov] * $w}]
    set channel [expr {$w * $l * [dict get $device cox] * $vov / (2.0 * $cs)}]
    set feedthrough [expr {$overlap * ($vh - $vl) / ($cs + $overlap)}]
    return [dict create channel $channel feedthrough $feedthrough total [expr {$channel + $feedthrough}]]
}

# one level of the plain sampler at one corner
proc ::borsamp::predict_plain {constants sampler range vh vl vin} {
    check_level $range $vin
    dict with sampler {}
    set device [device_constants $constants n $switch_l]
    set cs [mim_value $constants $cap_w $cap_l]
    set vov [overdrive $device [expr {$vh - $vin}] $vin]
    set ron [expr {$switch_l / ([dict get $device kp] * $switch_w * $vov)}]
    set load [expr {$cs + $switch_w * [junction $device $vin]}]
    set step [pedestal $device $switch_w $switch_l $cs $vh $vl $vin]
    set tau [expr {$ron * $load}]
    return [dict create vin $vin ron $ron cs $cs tau $tau pedestal [dict get $step total] \
                channel [dict get $step channel] feedthrough [dict get $step feedthrough] \
                fom [expr {$tau * [dict get $step total]}]]
}

# the dummy is half the width on the inverted clock, with both its ends on
# the held side. to first order it takes back the half channel charge and the
# feedthrough, so what remains is the width rounding; the equal split of the
# channel charge is assumed, which a slow gate edge does not give.
proc ::borsamp::predict_dummy {constants sampler range vh vl vin} {
    variable width_grid
    set plain [predict_plain $constants $sampler $range $vh $vl $vin]
    dict with sampler {}
    set device [device_constants $constants n $switch_l]
    set wd [format %.2f [round_up [expr {$switch_w / 2.0}] $width_grid]]
    set cs [dict get $plain cs]
    set vov [channel_overdrive $device [expr {$vh - $vin}] $vin]
    set cox [dict get $device cox]
    set cov [dict get $device cov]
    set load [expr {$cs + ($switch_w + 2 * $wd) * [junction $device $vin] + 2 * $cov * $wd}]
    set channel [expr {($switch_w / 2.0 - $wd) * $switch_l * $cox * $vov / $load}]
    set feedthrough [expr {($switch_w - 2 * $wd) * $cov * ($vh - $vl) / $load}]
    set tau [expr {[dict get $plain ron] * $load}]
    set total [expr {abs($channel + $feedthrough)}]
    return [dict create vin $vin ron [dict get $plain ron] tau $tau pedestal $total \
                wd $wd fom [expr {$tau * $total}]]
}

# nfet and pfet in parallel, the pfet wider by kp_n/kp_p at tt. the pfet's
# charge and feedthrough are of the other sign. a device under the floor is
# left out of the on-resistance; its channel charge counts while it is on.
proc ::borsamp::predict_cmos {constants sampler range vh vl vin ratio floor} {
    variable width_grid
    check_level $range $vin
    dict with sampler {}
    set n [device_constants $constants n $switch_l]
    set p [device_constants $constants p $switch_l]
    set wp [format %.2f [round_up [expr {$switch_w * $ratio}] $width_grid]]
    set vdd [dict get $constants vdd]
    set cs [mim_value $constants $cap_w $cap_l]
    set vovn [overdrive $n [expr {$vh - $vin}] $vin]
    set vovp [overdrive $p [expr {$vin - $vl}] [expr {$vdd - $vin}]]
    set chargen [channel_overdrive $n [expr {$vh - $vin}] $vin]
    set chargep [channel_overdrive $p [expr {$vin - $vl}] [expr {$vdd - $vin}]]
    set conductance 0.0
    foreach {device width vov} [list $n $switch_w $vovn $p $wp $vovp] {
        if {$vov >= $floor} {
            set conductance [expr {$conductance + [dict get $device kp] * $width * $vov / $switch_l}]
        }
    }
    if {$conductance <= 0} {
        error [format "predict: the CMOS switch is under the %g V overdrive_floor at %g V" $floor $vin]
    }
    set ron [expr {1.0 / $conductance}]
    set overlap [expr {[dict get $n cov] * $switch_w + [dict get $p cov] * $wp}]
    set load [expr {$cs + $switch_w * [junction $n $vin] + $wp * [junction $p [expr {$vdd - $vin}]]}]
    set charge [expr {$switch_l * ($switch_w * [dict get $n cox] * max($chargen, 0.0) \
                                   - $wp * [dict get $p cox] * max($chargep, 0.0)) / 2.0}]
    set feed [expr {([dict get $n cov] * $switch_w - [dict get $p cov] * $wp) * ($vh - $vl)}]
    set total [expr {abs($charge + $feed) / ($cs + $overlap)}]
    set tau [expr {$ron * $load}]
    return [dict create vin $vin ron $ron tau $tau pedestal $total wp $wp fom [expr {$tau * $total}]]
}

# the three switches at five levels over the range and every corner, with
# the greatest of each figure and where it falls
proc ::borsamp::alternatives {corners sampler range vh vl ratio floor} {
    variable plain_levels
    set result [dict create]
    foreach kind {plain dummy cmos} {
        set rows {}
        dict for {name constants} $corners {
            foreach vin [levels_across $range $plain_levels] {
                switch $kind {
                    plain {set row [predict_plain $constants $sampler $range $vh $vl $vin]}
                    dummy {set row [predict_dummy $constants $sampler $range $vh $vl $vin]}
                    cmos {set row [predict_cmos $constants $sampler $range $vh $vl $vin $ratio $floor]}
                }
                dict set row corner $name
                lappend rows $row
            }
        }
        set worst [dict create]
        foreach key {ron tau pedestal fom} {
            dict set worst $key [greatest $rows $key]
        }
        dict set result $kind $worst
    }
    return $result
}

# the plain sampler of cells/nsampler.spice with its gate from vss to vdd
proc ::borsamp::plain_setup {root spec corners} {
    set sampler [read_plain_sampler [file join $root cells nsampler.spice]]
    set vh [dict get $spec vdd]
    set vl 0.0
    set floor [dict get $spec overdrive_floor]
    set range [plain_range $corners [dict get $sampler switch_l] $vh $floor]
    set ratio [gate_ratio [dict get $corners tt] [dict get $sampler switch_l]]
    return [dict create sampler $sampler vh $vh vl $vl floor $floor range $range ratio $ratio]
}

proc ::borsamp::plain_summary {plain corners} {
    dict with plain {}
    set lines [list [format "range        %g to %g V, where the overdrive of the %s/%s um switch meets the %.2f V floor at %s" \
                         [dict get $range low] [dict get $range high] [dict get $sampler switch_w] \
                         [dict get $sampler switch_l] $floor [dict get $range corner]]]
    set table [alternatives $corners $sampler $range $vh $vl $ratio $floor]
    lappend lines [format "%-8s %-26s %-26s %-26s %s" switch "on-resistance" "time constant" "pedestal" "tau x pedestal"]
    dict for {kind worst} $table {
        set cells {}
        foreach {key scale unit} {ron 1 ohm tau 1e9 ns pedestal 1e3 mV fom 1e12 ns.mV} {
            set row [dict get $worst $key]
            lappend cells [format "%.4g %s (%s %g V)" [expr {[dict get $row $key] * $scale}] $unit \
                               [dict get $row corner] [dict get $row vin]]
        }
        lappend lines [format "%-8s %-26s %-26s %-26s %s" $kind {*}$cells]
    }
    lappend lines "the dummy's pedestal assumes an equal split of the channel charge"
    return [join $lines \n]
}
