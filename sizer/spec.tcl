# the sizer's specification: a Tcl file of set commands, read in a safe
# interpreter and checked at the door

namespace eval ::borsamp {
    variable spec_keys {resolution osr fs swing vdd vcm vrefp vrefn thermal_share
        settling_margin overdrive_floor input_min_width}
}

proc ::borsamp::read_spec {path} {
    variable spec_keys
    if {![file readable $path]} {
        error "spec: cannot read $path"
    }
    set interp [interp create -safe]
    set before [$interp eval {info vars}]
    set status [catch {$interp invokehidden source $path} message]
    if {$status} {
        interp delete $interp
        error "spec: $path cannot be read: $message"
    }
    set spec [dict create]
    foreach name [$interp eval {info vars}] {
        if {$name in $before} {
            continue
        }
        if {$name ni $spec_keys} {
            interp delete $interp
            error "spec: $path sets unknown entry '$name'"
        }
        dict set spec $name [$interp eval [list set $name]]
    }
    interp delete $interp
    return [check_spec $spec]
}

proc ::borsamp::check_spec {spec} {
    variable spec_keys
    variable kit_min_width
    foreach key $spec_keys {
        if {![dict exists $spec $key]} {
            error "spec: no $key"
        }
        set value [dict get $spec $key]
        if {![string is double -strict $value]} {
            error "spec: $key is '$value', not a number"
        }
    }
    dict with spec {}
    foreach key {resolution osr} {
        set value [dict get $spec $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "spec: $key is $value, not a positive whole number"
        }
    }
    if {$osr < 2} {
        error "spec: osr is $osr, under 2"
    }
    foreach key {fs swing vdd thermal_share settling_margin overdrive_floor input_min_width} {
        if {[dict get $spec $key] <= 0} {
            error "spec: $key is [dict get $spec $key], not positive"
        }
    }
    if {$thermal_share > 1} {
        error "spec: thermal_share is $thermal_share, over 1"
    }
    if {$settling_margin < 1} {
        error "spec: settling_margin is $settling_margin, under 1"
    }
    if {$input_min_width < $kit_min_width - 1e-9} {
        error "spec: input_min_width $input_min_width um is under the kit's least nfet_01v8 width, $kit_min_width um"
    }
    if {$overdrive_floor >= $vdd} {
        error "spec: overdrive_floor $overdrive_floor is not under vdd $vdd"
    }
    set low [expr {$vcm - $swing / 4.0}]
    set high [expr {$vcm + $swing / 4.0}]
    if {$low < 0 || $high > $vdd} {
        error "spec: swing $swing V around vcm $vcm V runs from $low to $high V, outside the 0 to $vdd V supply"
    }
    if {$vrefn < 0 || $vrefp > $vdd || $vrefp <= $vrefn} {
        error "spec: vrefp $vrefp and vrefn $vrefn must lie in order inside the 0 to $vdd V supply"
    }
    if {abs(($vrefp + $vrefn) / 2.0 - $vcm) > 1e-3} {
        error "spec: the reference common mode of vrefp and vrefn, [expr {($vrefp + $vrefn) / 2.0}] V, is not vcm $vcm V"
    }
    if {abs(($vrefp - $vrefn) - $swing / 2.0) > 1e-3} {
        error "spec: the DAC step vrefp - vrefn, [expr {$vrefp - $vrefn}] V, is not half the swing $swing V"
    }
    return [dict create {*}[concat {*}[lmap key $spec_keys {list $key [dict get $spec $key]}]]]
}
