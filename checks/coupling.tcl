#!/usr/bin/env tclsh
# the coupling of the phase lines and bootstrap nodes to the sampled nodes,
# in two extracted netlists of the sampler:
#   tclsh checks/coupling.tcl BEFORE AFTER [OUT]

package require Tcl 8.6

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require borsamp

namespace eval ::coupling {
    variable victims {islandp islandn sump sumn}
    variable aggressors {
        s1 s1b s1e s1eb s2e s2eb s2p s2pb s2n s2nb
        p1 p1e p2e p2dp p2dn
        xip_top xip_bottom xip_gate xip_pgate xip_guard
        xin_top xin_bottom xin_gate xin_pgate xin_guard
    }
    variable growth 1.5
    variable decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# the capacitors of an extracted netlist, each value a finite number of
# farads. read_wiring takes anything Tcl reads as a double, which lets nan,
# inf and 0x10 through
proc ::coupling::read_netlist {path} {
    variable decimal
    if {[file isdirectory $path]} {
        error "coupling: $path is a folder, not a netlist"
    }
    set capacitors [::borsamp::read_wiring $path]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {![regexp $decimal $value] || $value < 0 || $value == Inf} {
            error "coupling: the capacitor from $first to $second in $path is '$value',\
                   not a finite value of 0 F or more"
        }
    }
    return $capacitors
}

proc ::coupling::net_names {capacitors} {
    set names {}
    foreach capacitor $capacitors {
        lassign $capacitor first second
        dict set names $first {}
        dict set names $second {}
    }
    dict keys $names
}

# a renamed net would read as no coupling at all, and every net of the
# sampler carries some capacitance, so each netlist has to reach every
# listed net
proc ::coupling::missing_nets {capacitors} {
    variable victims
    variable aggressors
    set present [net_names $capacitors]
    set missing {}
    foreach name [concat $aggressors $victims] {
        if {$name ni $present} {
            lappend missing $name
        }
    }
    return $missing
}

# fF between each aggressor and victim, keyed {aggressor victim}
proc ::coupling::pair_sums {capacitors} {
    variable victims
    variable aggressors
    set sums {}
    foreach aggressor $aggressors {
        foreach victim $victims {
            dict set sums [list $aggressor $victim] 0.0
        }
    }
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        foreach {aggressor victim} [list $first $second $second $first] {
            if {$aggressor in $aggressors && $victim in $victims} {
                dict set sums [list $aggressor $victim] \
                    [expr {[dict get $sums [list $aggressor $victim]] + $value * 1e15}]
            }
        }
    }
    return $sums
}

# sums of several capacitors carry rounding from the file's decimals, so
# growth of exactly 1.5 times is allowed a part in 1e9 before it is marked
proc ::coupling::grew {before after} {
    variable growth
    expr {$after > $growth * $before * (1 + 1e-9)}
}

proc ::coupling::figure {value} {
    format %.5g $value
}

proc ::coupling::ratio {before after} {
    if {$before == 0} {
        return new
    }
    figure [expr {$after / $before}]
}

proc ::coupling::report {before_path after_path} {
    variable victims
    variable aggressors
    variable growth

    # netlists
    set before [read_netlist $before_path]
    set after [read_netlist $after_path]
    foreach capacitors [list $before $after] path [list $before_path $after_path] {
        set missing [missing_nets $capacitors]
        if {[llength $missing] > 0} {
            error "coupling: no capacitor in $path reaches [join $missing {, }];\
                   a renamed net would read as no coupling"
        }
    }
    set before_sums [pair_sums $before]
    set after_sums [pair_sums $after]

    # table
    set lines [list "# Coupling to the sampled nodes" "" \
                   "Before: $before_path. After: $after_path. Figures in fF; a pair grew when\
                    after is more than $growth times before." ""]
    set rows {}
    set largest {}
    foreach aggressor $aggressors {
        foreach victim $victims {
            set pair [list $aggressor $victim]
            set old [dict get $before_sums $pair]
            set new [dict get $after_sums $pair]
            if {$old == 0 && $new == 0} {
                continue
            }
            set mark [expr {[grew $old $new] ? "grew" : ""}]
            lappend rows "| $aggressor | $victim | [figure $old] | [figure $new] | [ratio $old $new] | $mark |"
            set change [expr {$new - $old}]
            if {$change != 0 && ($largest eq "" || abs($change) > abs([lindex $largest 0]))} {
                set largest [list $change $aggressor $victim]
            }
        }
    }
    if {[llength $rows] == 0} {
        lappend lines "No listed aggressor couples to a victim in either netlist."
    } else {
        lappend lines "| Aggressor | Victim | Before (fF) | After (fF) | After/before | Mark |" \
            "|---|---|---|---|---|---|" {*}$rows
    }

    # totals
    lappend lines "" "Totals from the listed aggressors:" ""
    foreach victim $victims {
        set old 0.0
        set new 0.0
        foreach aggressor $aggressors {
            set old [expr {$old + [dict get $before_sums [list $aggressor $victim]]}]
            set new [expr {$new + [dict get $after_sums [list $aggressor $victim]]}]
        }
        lappend lines "- $victim: [figure $old] fF before, [figure $new] fF after"
    }

    # largest change
    lappend lines ""
    if {$largest eq ""} {
        lappend lines "Largest change: none, no pair changed."
    } else {
        lassign $largest change aggressor victim
        lappend lines "Largest change: [format %+.5g $change] fF, $aggressor to $victim."
    }
    join $lines \n
}

proc ::coupling::write_report {path text} {
    if {[catch {
        set channel [open $path w]
        puts $channel $text
        close $channel
    } message]} {
        error "coupling: cannot write $path: $message"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "coupling: usage: tclsh checks/coupling.tcl BEFORE AFTER \[OUT\]"
        exit 1
    }
    lassign $argv before after out
    if {[catch {
        set text [::coupling::report $before $after]
        if {$out ne ""} {
            ::coupling::write_report $out $text
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $text
}
