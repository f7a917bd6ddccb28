package require Tcl 8.6
source [file join [file dirname [info script]] record.tcl]

namespace eval ::stress::post {
    variable cases {high_plus high_minus low_plus low_minus}
    variable header {corner period start periods devices}
    variable oxide 1.95
    variable channel 1.95
    variable bulk {nfet {-1.95 0.3} pfet {-0.1 1.95}}
}

# record reading

proc ::stress::post::fail {message place} {
    error "stress: $message ($place)"
}

proc ::stress::post::number {what text place} {
    if {[catch {::record::number_value stress $what $text} value]} {
        error "$value ($place)"
    }
    return $value
}

proc ::stress::post::count {what text place} {
    if {![regexp {^[1-9][0-9]*$} $text]} {
        fail "$what '$text' is not a whole number above 0" $place
    }
    return $text
}

proc ::stress::post::header_value {key value place} {
    switch -- $key {
        corner {
            if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                fail "corner '$value' is not a corner name" $place
            }
            return $value
        }
        period {
            set period [number period $value $place]
            if {!($period > 0)} {
                fail "period $value is not above 0" $place
            }
            return $period
        }
        start {
            set start [number start $value $place]
            if {$start < 0} {
                fail "start $value is before 0" $place
            }
            return $start
        }
        periods - devices {
            return [count $key $value $place]
        }
    }
}

proc ::stress::post::device_line {value place} {
    set words [regexp -all -inline {\S+} $value]
    if {[llength $words] != 6} {
        fail "a device line holds [llength $words] words, not a name, a type and four nets" $place
    }
    lassign $words name kind d g s b
    if {$kind ni {nfet pfet}} {
        fail "device $name is a '$kind', not an nfet or a pfet" $place
    }
    return [dict create name $name kind $kind pins [dict create d $d g $g s $s b $b]]
}

proc ::stress::post::columns_line {case value place} {
    set names [regexp -all -inline {\S+} $value]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        fail "the columns of case $case do not begin with time and a net" $place
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "the columns of case $case repeat a name" $place
    }
    return $names
}

proc ::stress::post::read_record {path} {
    variable cases
    variable header
    if {![file exists $path]} {
        error "stress: no record at $path"
    }
    if {[catch {open $path} channel]} {
        error "stress: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "stress: $path is empty"
    }

    set record [dict create]
    set devices {}
    set names {}
    set data [dict create]
    set case ""
    set columns {}
    set rows {}
    set number 0
    foreach line [split [string trimright $text] \n] {
        incr number
        set place "line $number of $path"
        if {[string index $line 0] eq "#"} {
            continue
        }

        # samples of the open case
        if {$columns ne "" && ![regexp {^\s*\w+\s*=} $line]} {
            set values [regexp -all -inline {\S+} $line]
            if {[llength $values] != [llength $columns]} {
                fail "a sample of case $case holds [llength $values] values, not [llength $columns]" $place
            }
            set row [lmap value $values name $columns {number $name $value $place}]
            if {[llength $rows] > 0 && [lindex $row 0] < [lindex $rows end 0]} {
                fail "the samples of case $case go back in time" $place
            }
            lappend rows $row
            continue
        }

        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]
            || $key ni [list {*}$header device case columns]} {
            set shown [string range [string trim $line] 0 59]
            fail "'$shown' is not a header, device, case, columns or sample line" $place
        }
        if {$key in $header || $key eq "device"} {
            if {[dict size $data] > 0 || $case ne ""} {
                fail "a $key line comes after the samples" $place
            }
        }
        if {$key in $header} {
            if {[dict exists $record $key]} {
                fail "a second $key line" $place
            }
            dict set record $key [header_value $key $value $place]
            continue
        }
        if {$key eq "device"} {
            set device [device_line $value $place]
            if {[dict get $device name] in $names} {
                fail "a second device [dict get $device name]" $place
            }
            lappend names [dict get $device name]
            lappend devices $device
            continue
        }
        if {$key eq "case"} {
            if {$case ne ""} {
                finish_case $case $columns $rows $path
                dict set data $case [list $columns $rows]
            }
            if {$value ni $cases} {
                fail "case '$value' is not [::record::either $cases]" $place
            }
            if {[dict exists $data $value]} {
                fail "a second case $value" $place
            }
            set case $value
            set columns {}
            set rows {}
            continue
        }
        if {$case eq "" || $columns ne ""} {
            fail "a columns line that does not follow a case line" $place
        }
        set columns [columns_line $case $value $place]
    }
    if {$case ne ""} {
        finish_case $case $columns $rows $path
        dict set data $case [list $columns $rows]
    }

    foreach key $header {
        if {![dict exists $record $key]} {
            error "stress: no $key line in $path"
        }
    }
    if {[llength $devices] != [dict get $record devices]} {
        error "stress: $path names [llength $devices] devices, its devices line [dict get $record devices]"
    }
    foreach case $cases {
        if {![dict exists $data $case]} {
            error "stress: no case $case in $path"
        }
        set present [lindex [dict get $data $case] 0]
        foreach device $devices {
            dict for {pin net} [dict get $device pins] {
                if {$net ni $present} {
                    error "stress: case $case of $path has no voltage of $net, the $pin of device [dict get $device name]"
                }
            }
        }
    }
    dict set record device_list $devices
    dict set record cases $data
    return $record
}

proc ::stress::post::finish_case {case columns rows path} {
    if {$columns eq ""} {
        error "stress: case $case of $path has no columns line"
    }
    if {[llength $rows] < 2} {
        error "stress: case $case of $path holds [llength $rows] samples, too few for a waveform"
    }
}

# judging

# the window cut into periods, with a sample put in by straight-line
# interpolation on every period boundary
proc ::stress::post::window {rows start period periods case} {
    set end [expr {$start + $periods * $period}]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $start || $last < $end} {
        error [format "stress: case %s covers %.6g to %.6g s, not the window %.6g to %.6g s" \
                   $case $first $last $start $end]
    }
    set bounds {}
    for {set index 0} {$index <= $periods} {incr index} {
        lappend bounds [expr {$start + $index * $period}]
    }
    set cut {}
    set next 0
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        while {$next < [llength $bounds] && [lindex $bounds $next] <= $time} {
            set bound [lindex $bounds $next]
            if {$bound == $time} {
                lappend cut $row
            } else {
                set fraction [expr {($bound - [lindex $previous 0]) / ($time - [lindex $previous 0])}]
                lappend cut [lmap before $previous after $row {
                    expr {$before + $fraction * ($after - $before)}
                }]
            }
            incr next
        }
        if {$time > $start && $time < $end && $time > [lindex $cut end 0]} {
            lappend cut $row
        }
        set previous $row
    }
    return [list $cut $bounds]
}

# time spent above 0 by a straight line from first to second over span
proc ::stress::post::above {first second span} {
    if {$first > 0 && $second > 0} {
        return $span
    }
    if {$first > 0} {
        return [expr {$span * $first / ($first - $second)}]
    }
    if {$second > 0} {
        return [expr {$span * $second / ($second - $first)}]
    }
    return 0.0
}

# the bias that lies furthest past or nearest to its bound, with its sign
proc ::stress::post::worse {value held low high} {
    set ratio [expr {$value < 0 ? $value / $low : $value / $high}]
    set held_ratio [expr {$held < 0 ? $held / $low : $held / $high}]
    expr {$ratio > $held_ratio ? $value : $held}
}

# the source is the lower diffusion of an nfet and the upper of a pfet
proc ::stress::post::judge_case {device columns cut bounds} {
    variable oxide
    variable channel
    variable bulk
    set kind [dict get $device kind]
    lassign [dict get $bulk $kind] low high
    set index [dict map {pin net} [dict get $device pins] {lsearch -exact $columns $net}]
    dict with index {}

    set worst [dict create vgs 0.0 vgd 0.0 vds 0.0 vbs 0.0 vgb 0.0]
    set periods [expr {[llength $bounds] - 1}]
    set start [lindex $bounds 0]
    set length [expr {([lindex $bounds end] - $start) / $periods}]
    set outside [lrepeat $periods 0.0]
    set previous ""
    foreach row $cut {
        set time [lindex $row 0]
        set vd [lindex $row $d]
        set vs [lindex $row $s]
        set vg [lindex $row $g]
        set vb [lindex $row $b]
        if {($kind eq "nfet") == ($vd < $vs)} {
            lassign [list $vd $vs] vs vd
        }
        set vgs [expr {$vg - $vs}]
        set vgd [expr {$vg - $vd}]
        set vds [expr {$vd - $vs}]
        set vbs [expr {$vb - $vs}]
        set vgb [expr {$vg - $vb}]
        foreach key {vgs vgd vds vgb} {
            if {abs([set $key]) > abs([dict get $worst $key])} {
                dict set worst $key [set $key]
            }
        }
        dict set worst vbs [worse $vbs [dict get $worst vbs] $low $high]

        set excess [list [expr {abs($vgs) - $oxide}] [expr {abs($vgd) - $oxide}] \
                        [expr {abs($vds) - $channel}] [expr {max($vbs - $high, $low - $vbs)}]]
        if {$previous ne ""} {
            lassign $previous before_time before_excess
            set span [expr {$time - $before_time}]
            if {$span > 0} {
                set middle [expr {($time + $before_time) / 2 - $start}]
                set period [expr {min($periods - 1, int($middle / $length))}]
                set sum 0.0
                foreach first $before_excess second $excess {
                    set sum [expr {$sum + [above $first $second $span]}]
                }
                lset outside $period [expr {[lindex $outside $period] + $sum}]
            }
        }
        set previous [list $time $excess]
    }
    dict set worst outside [tcl::mathfunc::max {*}$outside]
    dict set worst oxide [expr {max(abs([dict get $worst vgs]), abs([dict get $worst vgd]))}]
    return $worst
}

# per device, the largest of every bias over the cases; the case shown is the
# one of the longest time outside, or of the largest oxide voltage when the
# device stays inside
proc ::stress::post::figures {record} {
    variable cases
    variable bulk
    set start [dict get $record start]
    set period [dict get $record period]
    set periods [dict get $record periods]
    set windows [dict create]
    foreach case $cases {
        lassign [dict get $record cases $case] columns rows
        dict set windows $case [list $columns {*}[window $rows $start $period $periods $case]]
    }

    set table {}
    foreach device [dict get $record device_list] {
        set kind [dict get $device kind]
        lassign [dict get $bulk $kind] low high
        set summary ""
        foreach case $cases {
            lassign [dict get $windows $case] columns cut bounds
            set judged [judge_case $device $columns $cut $bounds]
            if {$summary eq ""} {
                set summary [dict merge $judged [dict create case $case]]
                continue
            }
            set longer [expr {[dict get $judged outside] > [dict get $summary outside]}]
            set tied [expr {[dict get $judged outside] == [dict get $summary outside]}]
            if {$longer || ($tied && [dict get $judged oxide] > [dict get $summary oxide])} {
                dict set summary case $case
            }
            foreach key {vgs vgd vds vgb} {
                if {abs([dict get $judged $key]) > abs([dict get $summary $key])} {
                    dict set summary $key [dict get $judged $key]
                }
            }
            dict set summary vbs [worse [dict get $judged vbs] [dict get $summary vbs] $low $high]
            foreach key {outside oxide} {
                dict set summary $key [expr {max([dict get $judged $key], [dict get $summary $key])}]
            }
        }
        lappend table [dict merge $summary [dict create name [dict get $device name] kind $kind]]
    }
    set table [lsort -command rank $table]

    set outside [tcl::mathfunc::max {*}[lmap row $table {dict get $row outside}]]
    set oxide [tcl::mathfunc::max {*}[lmap row $table {dict get $row oxide}]]
    return [dict create table $table outside_ns [expr {$outside * 1e9}] oxide_v $oxide \
                corner [dict get $record corner]]
}

proc ::stress::post::rank {first second} {
    foreach key {outside oxide} {
        set order [expr {[dict get $second $key] - [dict get $first $key]}]
        if {$order != 0} {
            return [expr {$order > 0 ? 1 : -1}]
        }
    }
    string compare [dict get $first name] [dict get $second name]
}

proc ::stress::post::report {figures} {
    set lines [list [format "%-10s %-4s %8s %8s %8s %8s %8s %10s  %-10s %s" \
                         device type vgs_v vgd_v vds_v vbs_v vgb_v outside_ns case corner]]
    foreach row [dict get $figures table] {
        lappend lines [format "%-10s %-4s %8.4f %8.4f %8.4f %8.4f %8.4f %10.3f  %-10s %s" \
                           [dict get $row name] [dict get $row kind] \
                           [dict get $row vgs] [dict get $row vgd] [dict get $row vds] \
                           [dict get $row vbs] [dict get $row vgb] \
                           [expr {[dict get $row outside] * 1e9}] [dict get $row case] \
                           [dict get $figures corner]]
    }
    lappend lines [format "outside_ns = %.7g" [dict get $figures outside_ns]] \
        [format "oxide_v = %.7g" [dict get $figures oxide_v]]
    return [join $lines \n]
}

proc ::stress::post::main {} {
    global env
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "stress: SIGNOFF_DIR is not set"
        }
        report [figures [read_record [file join $env(SIGNOFF_DIR) stress.record]]]
    } message]} {
        puts stderr [string map {\n " "} $message]
        exit 1
    }
    puts $message
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::stress::post::main
}
