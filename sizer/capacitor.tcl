# sampling capacitor from the sampled kT/C noise budget

namespace eval ::borsamp {
    variable boltzmann 1.380649e-23
    variable cs_units 4
    variable cs_grid 0.01
    variable max_mim_area 15000.0
}

# in-band noise of a differential branch sampling in both phases, 4kT/(Cs OSR),
# held under thermal_share of an ideal quantizer's delta^2/12
proc ::borsamp::capacitor_needed {spec temp} {
    variable boltzmann
    dict with spec {}
    set delta [expr {$swing / 2.0 ** $resolution}]
    set budget [expr {$thermal_share * $delta ** 2 / 12.0}]
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    return [expr {4.0 * $kt / ($osr * $budget)}]
}

proc ::borsamp::round_up {value grid} {
    return [expr {ceil($value / $grid - 1e-9) * $grid}]
}

# mim constants by corner name; the corner needing the largest unit sets it,
# and a unit is never drawn under the kit's least mim side
proc ::borsamp::size_capacitor {spec temps mims} {
    variable cs_units
    variable cs_grid
    variable max_mim_area
    variable mim_min_side
    set hottest [tcl::mathfunc::max {*}[dict values $temps]]
    set needed [capacitor_needed $spec $hottest]

    set side 0.0
    set setter ""
    dict for {corner mim} $mims {
        dict with mim {}
        if {$ca <= 0} {
            error "capacitor: corner $corner has mim density $ca"
        }
        set candidate [expr {sqrt($needed / ($cs_units * $ca)) - $dw}]
        if {$setter eq "" || $candidate > $side} {
            set side $candidate
            set setter $corner
        }
    }
    set at_least [expr {$side < $mim_min_side}]
    set side [round_up [expr {max($side, $mim_min_side)}] $cs_grid]

    set values [dict create]
    dict for {corner mim} $mims {
        dict with mim {}
        dict set values $corner [expr {$cs_units * $ca * ($side + $dw) ** 2}]
    }
    set area [expr {2 * $cs_units * $side ** 2}]
    if {$area > $max_mim_area} {
        error [format "capacitor: resolution %d bit needs Cs of %.3g pF per side, %.0f um2 of mim for the pair, over the %.0f um2 that the sampler may take; the %.2f V swing that the supply allows cannot reach it" \
                   [dict get $spec resolution] [expr {$needed * 1e12}] $area $max_mim_area [dict get $spec swing]]
    }
    return [dict create needed $needed temp $hottest units $cs_units side $side \
                corner $setter at_least $at_least values $values \
                low [tcl::mathfunc::min {*}[dict values $values]] \
                high [tcl::mathfunc::max {*}[dict values $values]]]
}
