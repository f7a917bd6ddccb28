# shared by the sizer's tests: the package and made-up corners whose
# constants are round numbers, so the expected sizes follow by hand

source [file join [file dirname [info script]] .. helpers.tcl]
lappend auto_path [file join $root sizer]
package require borsamp

# the model threshold table that the constants deck would write for a device
# that follows the fitted law exactly
proc law_table {device} {
    concat {*}[lmap vsb {0.0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6} {
        list $vsb [::borsamp::threshold $device $vsb]
    }]
}

# one corner of made-up constants; a flat junction table and no body effect
# unless asked
proc made_up_corner {name args} {
    set values [dict merge {kp 2e-4 vt0 0.5 gamma 0.0 phi 0.7 pkp 5e-5 pvt0 0.6 pgamma 0.0
        cox 8e-15 cj 5e-16 pcj 5e-16 ca 2e-15 dw 0.15 temp 27} $args]
    dict with values {}
    set n [dict create kp $kp vt0 $vt0 gamma $gamma phi $phi cov 2e-16 fit_error_pct 0 \
               cj [list 0.0 $cj 1.6 $cj]]
    set p [dict create kp $pkp vt0 $pvt0 gamma $pgamma phi $phi cov 2e-16 fit_error_pct 0 \
               cj [list 0.0 $pcj 1.6 $pcj]]
    dict set n vth [law_table $n]
    dict set p vth [law_table $p]
    return [dict create corner $name process tt temp $temp vdd 1.8 res nom cap nom \
                nfet [dict create cox $cox 0.15 $n 0.18 $n] \
                pfet [dict create cox $cox 0.15 $p 0.18 $p] \
                mim [dict create ca $ca dw $dw]]
}

proc default_spec {} {
    ::borsamp::read_spec [file join $::root design spec.tcl]
}

proc write_spec {path changes} {
    write_spec_from [file join $::root design spec.tcl] $path $changes
}

proc write_spec_from {base path changes} {
    set spec [::borsamp::read_spec $base]
    set channel [open $path w]
    dict for {key value} [dict merge $spec $changes] {
        if {$value ne "-"} {
            puts $channel [list set $key $value]
        }
    }
    close $channel
    return $path
}

# bin/borsamp as a user runs it: exit status and what it printed
proc run_borsamp {args} {
    run_tclsh [file join $::root bin borsamp] {*}$args
}
