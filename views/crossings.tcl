#!/usr/bin/env tclsh
# the cross-corner table of the extracted sampler, from the run folder of
#   signoff sim signoff/crossings.toml fft pedestal settle stress --corner ... --out RUN
#   tclsh views/crossings.tcl RUN COMMAND TREE [OUT]

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require borsamp
source [file join $root views run.tcl]

namespace eval ::crossings {
    variable config [file join $::root signoff crossings.toml]

    # each row with the file that holds its limit and its bound
    variable rows {
        sfdr_db {signoff/sampler.limits.toml min dB SFDR}
        pedestal_uv {signoff/sampler.limits.toml max uV pedestal}
        settling_uv {signoff/sampler.limits.toml max uV settling}
        stress_ns {signoff/sampler.toml max ns stress}
    }
    variable decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc ::crossings::fail {message} {
    error "crossings: $message"
}

# value of each row at each corner, from spec/values.csv
proc ::crossings::read_values {run} {
    variable decimal
    variable rows
    set path [file join $run spec values.csv]
    set lines [split [string trim [::run::read_text crossings $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header of signoff's values"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "'$line' in $path is not a row, a corner, a value, a unit and a netlist"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $rows $row]} {
            continue
        }
        if {![regexp $decimal $value]} {
            fail "$row at $where in $path is '$value', not a number"
        }
        if {$netlist ne "layout"} {
            fail "$row at $where in $path was judged on the $netlist, not on the extracted cell"
        }
        if {[dict exists $values $row $where]} {
            fail "$row at $where appears twice in $path"
        }
        dict set values $row $where $value
    }
    return $values
}

proc ::crossings::limits {} {
    variable rows
    set limits {}
    dict for {row entry} $rows {
        lassign $entry file bound
        dict set limits $row [list $bound [::borsamp::read_limit [file join $::root $file] $row $bound]]
    }
    return $limits
}

proc ::crossings::met {value bound limit} {
    expr {$bound eq "min" ? $value >= $limit : $value <= $limit}
}

# the worst figure of a row over the corners: the least for a lower bound,
# the greatest for an upper one, the first corner of the list on a tie
proc ::crossings::worst {figures corners bound} {
    set worst {}
    foreach corner $corners {
        set value [dict get $figures $corner]
        if {$worst eq "" || ($bound eq "min" ? $value < [lindex $worst 1] : $value > [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

proc ::crossings::table {run} {
    variable config
    variable rows
    set corners [lmap corner [::borsamp::read_corners $config] {dict get $corner name}]
    set values [read_values $run]
    set limits [limits]

    # every row at every corner
    dict for {row entry} $rows {
        foreach corner $corners {
            if {![dict exists $values $row $corner]} {
                fail "$run has no $row at $corner"
            }
        }
    }

    set header "| corner |"
    set rule "|---|"
    dict for {row entry} $rows {
        lassign [dict get $limits $row] bound limit
        append header " $row ([expr {$bound eq "min" ? "at least" : "at most"}] $limit [lindex $entry 2]) |"
        append rule "---|"
    }
    set lines [list $header $rule]
    set misses {}
    foreach corner $corners {
        set line "| $corner |"
        dict for {row entry} $rows {
            lassign [dict get $limits $row] bound limit
            set value [dict get $values $row $corner]
            if {[met $value $bound $limit]} {
                append line " [format %.6g $value] |"
            } else {
                append line " [format %.6g $value], missed |"
                lappend misses $row $corner $value
            }
        }
        lappend lines $line
    }

    lappend lines "" "| row | limit | worst | corner |" "|---|---|---|---|"
    dict for {row entry} $rows {
        lassign [dict get $limits $row] bound limit
        lassign [worst [dict get $values $row] $corners $bound] corner value
        lappend lines "| $row | [expr {$bound eq "min" ? "at least" : "at most"}] $limit [lindex $entry 2] | [format %.6g $value] | $corner |"
    }
    list [join $lines \n] $misses
}

# the page: what made it, the table, and the misses a line each
proc ::crossings::page {run command tree} {
    lassign [table $run] table misses
    set values [file join $run spec values.csv]
    set ended [clock format [file mtime $values] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines [list "# Cross corners" "" \
        "Generated by views/crossings.tcl (make crossings) from the run of `$command` in $run on the tree $tree, which ended $ended, on the extracted sampler. The limits are the sampler's rows in signoff/sampler.limits.toml and signoff/sampler.toml. A figure past its limit is marked missed and stands in signoff/pending as borsamp:miss:crossing-CORNER." "" \
        $table ""]
    if {[llength $misses] == 0} {
        lappend lines "No figure is past its limit."
    } else {
        lappend lines "Past the limit:" ""
        foreach {row corner value} $misses {
            lappend lines "- $row at $corner: [format %.6g $value]"
        }
    }
    join $lines \n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "crossings: usage: tclsh views/crossings.tcl RUN COMMAND TREE \[OUT\]"
        exit 1
    }
    lassign $argv run command tree out
    if {[catch {::crossings::page $run $command $tree} text]} {
        puts stderr $text
        exit 1
    }
    if {$out ne "" && [catch {::borsamp::write_generated $out $text} message]} {
        puts stderr "crossings: cannot write $out: $message"
        exit 1
    }
    puts $text
}
