#!/usr/bin/env tclsh
# holds the committed datasheet against one typed out again from another run:
#   tclsh checks/datasheet.tcl COMMITTED BUILT

namespace eval ::stale {
    variable number {[-+\u2212]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    variable run_line {^Made from\M}
}

# a number glued to a word (p2e, nfet_01v8, a hash) or to a dotted chain of
# digits (a version such as 1.2.3) is text
proc ::stale::glued_before {line first} {
    set before [string index $line [expr {$first - 1}]]
    if {[string is wordchar -strict $before]} {
        return 1
    }
    expr {$before eq "." && [string is digit -strict [string index $line [expr {$first - 2}]]]}
}

proc ::stale::glued_after {line last} {
    set after [string index $line [expr {$last + 1}]]
    if {[string is wordchar -strict $after]} {
        return 1
    }
    expr {$after eq "." && [string is digit -strict [string index $line [expr {$last + 2}]]]}
}

# text, number, text, ... text: always an odd count, starting and ending
# with text, which may be empty
proc ::stale::tokens {line} {
    variable number
    set parts {}
    set text_start 0
    set start 0
    while {[regexp -indices -start $start $number $line match]} {
        lassign $match first last
        set start [expr {$last + 1}]

        # a sign right after a word or a number is text (x-1, 0.5-1.2)
        if {[string first [string index $line $first] "-+\u2212"] >= 0
            && [glued_before $line $first]} {
            incr first
        }
        if {[glued_before $line $first] || [glued_after $line $last]} {
            continue
        }
        lappend parts [string range $line $text_start [expr {$first - 1}]] \
            [string range $line $first $last]
        set text_start [expr {$last + 1}]
    }
    lappend parts [string range $line $text_start end]
}

# mantissa, power of ten of its last digit, and whether it is a whole number
proc ::stale::figure {token} {
    if {![regexp {^([-+\u2212]?)([0-9]+)(?:(\.)([0-9]+))?(?:([eE])([-+]?)([0-9]+))?$} $token \
              -> sign whole point fraction marker exponent_sign exponent]} {
        error "'$token' is not a number"
    }
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    set mantissa [expr {$sign eq "-" || $sign eq "\u2212" ? -$digits : $digits}]

    set power [expr {-[string length $fraction]}]
    if {$marker ne ""} {
        set exponent [string trimleft $exponent 0]
        if {$exponent eq ""} {
            set exponent 0
        }
        set power [expr {$exponent_sign eq "-" ? $power - $exponent : $power + $exponent}]
    }
    list $mantissa $power [expr {$point eq "" && $marker eq ""}]
}

# trailing zeros moved into the power, so that equal values compare equal
proc ::stale::reduced {mantissa power} {
    if {$mantissa == 0} {
        return {0 0}
    }
    while {$mantissa % 10 == 0} {
        set mantissa [expr {$mantissa / 10}]
        incr power
    }
    list $mantissa $power
}

# why two printed figures differ, or an empty string when they agree
proc ::stale::mismatch {committed built} {
    lassign [figure $committed] committed_mantissa committed_power committed_whole
    lassign [figure $built] built_mantissa built_power built_whole

    if {$committed_whole || $built_whole} {
        if {[reduced $committed_mantissa $committed_power] ne [reduced $built_mantissa $built_power]} {
            return "a whole number must match exactly"
        }
        return ""
    }

    # the coarser figure sets the unit
    if {$committed_power >= $built_power} {
        lassign [list $committed_mantissa $committed_power $built_mantissa $built_power] \
            coarse coarse_power fine fine_power
    } else {
        lassign [list $built_mantissa $built_power $committed_mantissa $committed_power] \
            coarse coarse_power fine fine_power
    }

    # the values are held as integers because a double misjudges a
    # difference of exactly one unit
    set shift [expr {$coarse_power - $fine_power}]

    # a fine figure shifted past its own digits is below a hundredth of the
    # unit and only its sign still counts. it is replaced by its sign at
    # shift 2 to keep the powers small (a hash can read as 1e999999999)
    if {$shift > [string length [expr {abs($fine)}]] + 1} {
        set fine [expr {$fine > 0 ? 1 : $fine < 0 ? -1 : 0}]
        set shift 2
    }
    if {abs($coarse * 10**$shift - $fine) > 10**$shift} {
        return "beyond one unit of the last digit"
    }
    return ""
}

# the lines of a page apart from its run line, each as {line_number text}
proc ::stale::read_page {path} {
    variable run_line
    if {![file exists $path]} {
        error "$path does not exist"
    }
    if {![file isfile $path]} {
        error "$path is not a file"
    }
    if {[catch {
        set channel [open $path]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        error "cannot read $path: $message"
    }
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines {}
    set run_numbers {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp $run_line $line]} {
            lappend run_numbers $line_number
        } else {
            lappend lines [list $line_number $line]
        }
    }
    if {[llength $run_numbers] == 0} {
        error "$path has no run line (a line that begins with 'Made from')"
    }
    if {[llength $run_numbers] > 1} {
        error "$path has [llength $run_numbers] run lines (lines [join $run_numbers {, }]), not one"
    }
    return $lines
}

# the first difference of the two pages, or an empty string when they agree
proc ::stale::compare {committed_path built_path} {
    set committed [read_page $committed_path]
    set built [read_page $built_path]
    if {[llength $committed] != [llength $built]} {
        return "$committed_path is stale: [llength $committed] lines against\
                [llength $built] in $built_path apart from the run line"
    }

    foreach committed_line $committed built_line $built {
        lassign $committed_line line_number committed_text
        set built_text [lindex $built_line 1]
        set committed_parts [tokens $committed_text]
        set built_parts [tokens $built_text]
        set text_differs "$committed_path is stale at line $line_number:\
                \"$committed_text\" against \"$built_text\" (the text differs)"
        if {[llength $committed_parts] != [llength $built_parts]} {
            return $text_differs
        }
        set index 0
        foreach committed_part $committed_parts built_part $built_parts {
            if {$index % 2 == 0} {
                if {$committed_part ne $built_part} {
                    return $text_differs
                }
            } else {
                set reason [mismatch $committed_part $built_part]
                if {$reason ne ""} {
                    return "$committed_path is stale at line $line_number:\
                            $committed_part against $built_part ($reason)"
                }
            }
            incr index
        }
    }
    return ""
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    fconfigure stdout -encoding utf-8
    fconfigure stderr -encoding utf-8
    if {[llength $argv] != 2} {
        puts stderr "datasheet: usage: tclsh checks/datasheet.tcl COMMITTED BUILT"
        exit 1
    }
    lassign $argv committed built
    if {[catch {::stale::compare $committed $built} finding]} {
        puts stderr "datasheet: $finding"
        exit 1
    }
    if {$finding ne ""} {
        puts stderr "datasheet: $finding; run make datasheet"
        exit 1
    }
    puts "datasheet: the figures of $committed match $built apart from the run line"
}
