namespace eval ::predict {}

proc ::predict::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value))}} magnitude]
        || $magnitude > 1e300} {
        error "predict: $what '$value' is not a number"
    }
    return [expr {double($value)}]
}

# relative to the simulated value, which must be a positive magnitude
proc ::predict::error_pct {simulated predicted} {
    set simulated [number $simulated "simulated value"]
    set predicted [number $predicted "predicted value"]
    if {$simulated <= 0} {
        error "predict: simulated value $simulated is not positive"
    }
    if {$predicted < 0} {
        error "predict: predicted value $predicted is negative"
    }
    return [expr {abs($simulated - $predicted) / $simulated * 100.0}]
}

proc ::predict::greatest_error {simulated predicted} {
    if {[llength $simulated] == 0 || [llength $simulated] != [llength $predicted]} {
        error "predict: [llength $simulated] simulated against [llength $predicted] predicted values"
    }
    set greatest ""
    foreach sim $simulated pred $predicted {
        set percent [error_pct $sim $pred]
        if {$greatest eq "" || $percent > $greatest} {
            set greatest $percent
        }
    }
    return $greatest
}

# the named values of 'name = number' lines in a simulator log. every name
# must be there exactly once, with a number.
proc ::predict::read_values {text names} {
    set found [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(.*?)\s*$} $text] {
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "predict: $name is printed twice"
        }
        dict set found $name [number $value $name]
    }
    return [lmap name $names {
        if {![dict exists $found $name]} {
            error "predict: no value of $name was printed"
        }
        dict get $found $name
    }]
}
