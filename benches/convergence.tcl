package require Tcl 8.6
source [file join [file dirname [info script]] post record.tcl]

namespace eval ::convergence {}

proc ::convergence::read_text {path} {
    if {![file exists $path]} {
        error "convergence: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# max of each [[spec]] row of a limits file, by row name
proc ::convergence::read_limits {path} {
    set limits [dict create]
    set name ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set name ""
            set inside [expr {$line eq {[[spec]]}}]
            continue
        }
        if {![info exists inside] || !$inside} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            continue
        }
        if {[regexp {^max\s*=\s*(\S+)$} $line -> value]} {
            if {$name eq ""} {
                error "convergence: a max before the row's name (line $number of $path)"
            }
            dict set limits $name [::record::number_value convergence "max of $name" $value]
        }
    }
    return $limits
}

# value of one row at one corner from signoff's values.csv
proc ::convergence::read_value {path row corner} {
    set found {}
    set number 0
    foreach line [split [string trim [read_text $path]] \n] {
        incr number
        if {$number == 1} {
            if {![string match "row,where,value,*" $line]} {
                error "convergence: $path does not start with signoff's row,where,value header"
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] < 3} {
            error "convergence: line $number of $path is not row,where,value"
        }
        lassign $fields name where value
        if {$name ne $row || [lindex $where 0] ne $corner} {
            continue
        }
        if {[llength $found] > 0} {
            error "convergence: $row at $corner appears twice in $path"
        }
        set found [::record::number_value convergence "$row at $corner in $path" $value]
    }
    if {[llength $found] == 0} {
        error "convergence: no value of $row at $corner in $path"
    }
    return $found
}

# one pair: the move of a figure between the chosen and the tighter options,
# against a tenth of the row's limit
proc ::convergence::judge {row corner chosen tight limit} {
    if {!($limit > 0)} {
        error "convergence: the limit of $row is $limit, not above 0"
    }
    set move [expr {abs($tight - $chosen)}]
    set bound [expr {$limit / 10.0}]
    set verdict [expr {$move < $bound ? "pass" : "FAIL"}]
    return [list $row $corner $chosen $tight $move $bound $verdict]
}

proc ::convergence::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh benches/convergence.tcl LIMITS FOLDER BENCH:ROW,...  (FOLDER holds chosen/ and tight/ with BENCH-CORNER.csv)"
    }
    lassign $arguments limits_path folder pairs
    set limits [read_limits $limits_path]
    set failed 0
    set count 0
    foreach pair [split $pairs ,] {
        if {![regexp {^([a-z_]+):([a-z_]+)@([a-z_]+)$} $pair -> bench row corner]} {
            error "convergence: '$pair' is not BENCH:ROW@CORNER"
        }
        if {![dict exists $limits $row]} {
            error "convergence: no max for $row in $limits_path"
        }
        set chosen [read_value [file join $folder chosen $bench-$corner.csv] $row $corner]
        set tight [read_value [file join $folder tight $bench-$corner.csv] $row $corner]
        set line [judge $row $corner $chosen $tight [dict get $limits $row]]
        puts [format "%-12s %-8s chosen %.7g  tight %.7g  moved %.7g  bound %.7g  %s" {*}$line]
        if {[lindex $line end] ne "pass"} {
            incr failed
        }
        incr count
    }
    if {$count == 0} {
        error "convergence: no pair was given"
    }
    if {$failed > 0} {
        error "convergence: $failed of $count figures moved by a tenth of their limit or more"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::convergence::main $::argv} message]} {
        puts stderr [string map {\n " "} $message]
        exit 1
    }
}
