# corners from the locked limits and model headers from the kit

# least and largest drawn sizes of the kit's device generators, in um
namespace eval ::borsamp {
    variable kit_min_width 0.42
    variable mim_min_side 2.0
    variable mim_max_side 30.0
}

# the tables of a limits or configuration file, [[corner]] and [[spec]]
# among them, as a list of {table fields} pairs, a plain [table] as one more
# pair. strings, numbers, booleans and lists of strings are read; any other
# line is an error.
proc ::borsamp::read_tables {path} {
    if {![file readable $path]} {
        error "limits: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set tables {}
    set table ""
    set fields {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next] || [regexp {^\[(\w+)\]$} $line -> next]} {
            if {$table ne ""} {
                lappend tables [list $table $fields]
            }
            set table $next
            set fields [dict create]
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
        } elseif {[regexp {^(\w+)\s*=\s*(true|false)$} $line -> key value]} {
        } elseif {[regexp {^(\w+)\s*=\s*\[((?:\s*"[^"]*"\s*,?)*)\]$} $line -> key items]} {
            set value [regexp -all -inline {[^",\s][^"]*} [regsub -all {"\s*,?\s*} $items "\""]]
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] && [string is double -strict $value]} {
        } else {
            error "limits: $path line $number cannot be read: $line"
        }
        if {$table ne ""} {
            dict set fields $key $value
        }
    }
    if {$table ne ""} {
        lappend tables [list $table $fields]
    }
    return $tables
}

proc ::borsamp::read_corners {path} {
    set result {}
    foreach entry [read_tables $path] {
        lassign $entry table corner
        if {$table ne "corner"} {
            continue
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits: a corner in $path has no $key"
            }
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key nom
            }
            if {[dict get $corner $key] ni {nom low high}} {
                error "limits: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        lappend result $corner
    }
    if {$result eq ""} {
        error "limits: no \[\[corner\]\] in $path"
    }
    return $result
}

# one bound of one [[spec]] row
proc ::borsamp::read_limit {path row bound} {
    foreach entry [read_tables $path] {
        lassign $entry table fields
        if {$table eq "spec" && [dict exists $fields name] && [dict get $fields name] eq $row} {
            if {![dict exists $fields $bound]} {
                error "limits: row $row in $path has no $bound"
            }
            return [dict get $fields $bound]
        }
    }
    error "limits: no row $row in $path"
}

proc ::borsamp::kit_folder {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    set pdk [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    set folder [file join $env(PDK_ROOT) $pdk libs.tech combined]
    if {![file readable [file join $folder sky130.lib.spice]]} {
        error "kit: no $pdk models under PDK_ROOT=$env(PDK_ROOT)"
    }
    return $folder
}

# the cards of one process section of the combined library, with the
# passive corner swapped in and every include given its whole path
proc ::borsamp::model_header {corner} {
    set folder [kit_folder]
    set channel [open [file join $folder sky130.lib.spice]]
    set text [read $channel]
    close $channel

    set process [dict get $corner process]
    set start [string first "\n.lib $process\n" $text]
    set end [string first "\n.endl" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "kit: no section $process in sky130.lib.spice"
    }
    set body [string range $text $start $end]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
    set swaps [list parameters_res_nom.spice parameters_res_$res.spice \
                   parameters_cap_nom.spice parameters_cap_$cap.spice \
                   res_typical__cap_typical rescap_placeholder]
    foreach {from to} $swaps {
        if {[string first $from $body] < 0} {
            error "kit: section $process has no $from to replace"
        }
    }
    set body [string map [list {*}$swaps] $body]
    set body [string map [list rescap_placeholder $rescap] $body]

    set cards {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            set path [file join $folder $file]
            if {![file readable $path]} {
                error "kit: $path is missing"
            }
            lappend cards ".include $path"
        } elseif {[string match .param* $line]} {
            lappend cards $line
        }
    }
    lappend cards ".temp [dict get $corner temp]"
    return [join $cards \n]
}
