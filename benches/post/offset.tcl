package require Tcl 8.6
source [file join [file dirname [info script]] record.tcl]

namespace eval ::offset {}

proc ::offset::read_record {path} {
    ::record::read_record offset $path cycle
}

# the codes balance, so the DAC term drops out of the mean output
proc ::offset::figures {record} {
    ::record::check_record offset $record cycle
    set reference [dict get $record reference]
    set cycles [dict get $record cycle]

    set count [dict create 1 0 -1 0]
    set sum [dict create 1 0.0 -1 0.0]
    set vin_sum 0.0
    foreach cycle $cycles {
        lassign $cycle vin code output
        dict incr count $code
        dict set sum $code [expr {[dict get $sum $code] + $output}]
        set vin_sum [expr {$vin_sum + $vin}]
    }
    set plus [dict get $count 1]
    set minus [dict get $count -1]
    if {$plus != $minus || $plus == 0} {
        error "offset: the codes do not balance, $plus cycles at d = +1 and $minus at d = -1"
    }

    set gain [expr {([dict get $sum -1] / $minus - [dict get $sum 1] / $plus) / (2.0 * $reference)}]
    if {$gain == 0} {
        error "offset: the mean outputs at d = +1 and d = -1 are equal, so the gain is undecided"
    }
    set total [expr {$plus + $minus}]
    set offset [expr {([dict get $sum 1] + [dict get $sum -1]) / $total / $gain - $vin_sum / $total}]
    return [dict create offset_mv [expr {$offset * 1e3}] gain $gain]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::record::main offset ::offset::read_record ::offset::figures {offset_mv gain}
}
