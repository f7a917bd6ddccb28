package require Tcl 8.6
source [file join [file dirname [info script]] record.tcl]

namespace eval ::droop {
    variable cases {normal delayed}
}

proc ::droop::read_record {path} {
    variable cases
    ::record::read_record droop $path $cases
}

proc ::droop::figures {record} {
    variable cases
    set ends [::record::ends droop $record $cases]
    set reference [dict get $record reference]

    set droop 0.0
    foreach end {positive negative} {
        set entries [dict get $ends $end]
        set gain [::record::gain droop normal $end [dict get $entries normal] $reference]
        set normal [lindex [dict get $entries normal] 2]
        set delayed [lindex [dict get $entries delayed] 2]
        set droop [expr {max($droop, abs($delayed - $normal) / abs($gain) * 1e6)}]
    }
    return [dict create droop_uv $droop]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::record::main droop ::droop::read_record ::droop::figures {droop_uv}
}
