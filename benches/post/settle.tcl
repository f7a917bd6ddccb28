package require Tcl 8.6
source [file join [file dirname [info script]] record.tcl]

namespace eval ::settle {
    variable cases {track long_track long_transfer}
}

proc ::settle::read_record {path} {
    variable cases
    ::record::read_record settle $path $cases
}

proc ::settle::figures {record} {
    variable cases
    set ends [::record::ends settle $record $cases]
    set reference [dict get $record reference]

    set settling 0.0
    set transfer 0.0
    foreach end {positive negative} {
        set entries [dict get $ends $end]
        lassign [dict get $entries track] vin code track

        # the plate steps by 1.6 V only when d and vin differ in sign
        if {$code * $vin > 0} {
            error [format "settle: at the %s end d = %+d is not opposite in sign to vin %.10g V" \
                $end $code $vin]
        }

        set gain [::record::gain settle long_track $end [dict get $entries long_track] $reference]
        set long_track [lindex [dict get $entries long_track] 2]
        set long_transfer [lindex [dict get $entries long_transfer] 2]
        set settling [expr {max($settling, abs($track - $long_track) / abs($gain) * 1e6)}]
        set transfer [expr {max($transfer, abs($track - $long_transfer) / abs($gain) * 1e6)}]
    }
    return [dict create settling_uv $settling transfer_settling_uv $transfer]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::record::main settle ::settle::read_record ::settle::figures {settling_uv transfer_settling_uv}
}
