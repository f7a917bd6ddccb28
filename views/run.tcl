# reading a whole sign-off run of the extracted sampler, for the generators
# of views/ that type figures out of it (the Verilog-A model, the datasheet).
# every error begins with the generator's name, the word that the caller
# passes as who

package require Tcl 8.6
package require csv
package require json
package require sha256

namespace eval ::run {
    variable config signoff/sampler.toml
    variable limits signoff/sampler.limits.toml
}

proc ::run::read_text {who path} {
    if {![file readable $path]} {
        error "$who: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::run::file_hash {path} {
    return [::sha2::sha256 -hex -filename $path]
}

# the sections of one kind from a configuration; read_tables knows only the
# limits' tables
proc ::run::sections {text kind} {
    set result {}
    foreach block [lrange [split [regsub -all -line {^\[} $text "\u0001\["] \u0001] 1 end] {
        if {[string first "\[\[$kind\]\]" $block] != 0} {
            continue
        }
        set fields [dict create]
        foreach line [split $block \n] {
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
                dict set fields $key $value
            } elseif {[regexp {^(\w+)\s*=\s*\[(.*)\]$} $line -> key items]} {
                dict set fields $key [regexp -all -inline {[^",\s]+} $items]
            } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value]} {
                dict set fields $key $value
            }
        }
        lappend result $fields
    }
    return $result
}

# every [[spec]] row of the configuration and its limits, in their order
proc ::run::spec_rows {who root} {
    variable config
    variable limits
    set rows [sections [read_text $who [file join $root $config]] spec]
    foreach entry [::borsamp::read_tables [file join $root $limits]] {
        lassign $entry table fields
        if {$table eq "spec"} {
            lappend rows $fields
        }
    }
    return $rows
}

# each row and the corners it holds at. a row of a bench holds at its own
# corners or at all; a row of the layout, such as the area, has one value
proc ::run::expected_rows {who root} {
    variable config
    variable limits
    set corners [lmap corner [::borsamp::read_corners [file join $root $limits]] {dict get $corner name}]
    set text [read_text $who [file join $root $config]]
    set benches [lmap bench [sections $text bench] {dict get $bench name}]

    set rows [dict create]
    foreach fields [spec_rows $who $root] {
        set bench [lindex [split [dict get $fields figure] .] 0]
        if {$bench ni $benches} {
            dict set rows [dict get $fields name] {}
        } elseif {[dict exists $fields corners]} {
            dict set rows [dict get $fields name] [dict get $fields corners]
        } else {
            dict set rows [dict get $fields name] $corners
        }
    }
    return $rows
}

proc ::run::read_values {who path} {
    set lines [split [string trim [read_text $who $path]] \n]
    set header [::csv::split [lindex $lines 0]]
    foreach key {row where value netlist} {
        if {$key ni $header} {
            error "$who: $path has no $key column"
        }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [::csv::split $line]
        if {[llength $cells] != [llength $header]} {
            error "$who: line $number of $path holds [llength $cells] fields, not [llength $header]"
        }
        set row [dict create]
        foreach key $header cell $cells {
            dict set row $key $cell
        }
        set value [dict get $row value]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$who: line $number of $path gives [dict get $row row] the value '$value', which is not a number"
        }
        lappend rows $row
    }
    return $rows
}

proc ::run::corner_of {row} {
    string trim [lindex [split [dict get $row where] ,] 0]
}

# refuses a schematic, partial or stale run, and returns its report and its
# values. what is the thing made from it, for the messages
proc ::run::read_run {who what root run} {
    set report_path [file join $run report.json]
    set values_path [file join $run spec values.csv]
    if {![file isdirectory $run]} {
        error "$who: there is no run in $run; run signoff run signoff/sampler.toml first"
    }
    set report [::json::json2dict [read_text $who $report_path]]

    set verdict [expr {[dict exists $report verdict] ? [dict get $report verdict] : ""}]
    if {[string match -nocase *partial* $verdict]} {
        error "$who: $run is a partial run (verdict $verdict); the $what takes a whole run"
    }
    if {$verdict eq ""} {
        error "$who: $report_path has no verdict"
    }
    if {[dict exists $report not_run] && [llength [dict get $report not_run]] > 0} {
        error "$who: $run left out [join [dict get $report not_run] {, }]; the $what takes a whole run"
    }

    set values [read_values $who $values_path]
    foreach row $values {
        if {[dict get $row netlist] ne "layout"} {
            error "$who: $run judged [dict get $row row] at [dict get $row where] on the [dict get $row netlist] netlist; the $what takes the extracted cell"
        }
    }
    dict for {name corners} [expected_rows $who $root] {
        set found [lmap row $values {
            if {[dict get $row row] ne $name} {
                continue
            }
            corner_of $row
        }]
        if {$found eq ""} {
            error "$who: $run has no $name; the $what takes a whole run"
        }
        foreach at $corners {
            if {$at ni $found} {
                error "$who: $run has no $name at $at; the $what takes a whole run"
            }
        }
    }

    if {![dict exists $report inputs]} {
        error "$who: the report records no inputs, so its netlist cannot be matched with the current one"
    }
    dict for {path hash} [dict get $report inputs] {
        set current [file join $root $path]
        if {![file exists $current]} {
            error "$who: $path, an input of $run, is gone"
        }
        if {[file_hash $current] ne $hash} {
            error "$who: $path has changed since the run in $run; run signoff again"
        }
    }
    return [dict create report $report values $values verdict $verdict]
}
