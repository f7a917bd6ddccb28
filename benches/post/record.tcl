package require Tcl 8.6

namespace eval ::record {}

proc ::record::check_script {script} {
    if {![regexp {^[a-z][a-z_]*$} $script]} {
        error "record: script name '$script' is not a lower-case word"
    }
    return $script
}

proc ::record::check_cases {script cases} {
    check_script $script
    if {[llength $cases] == 0} {
        error "$script: no case keys were given"
    }
    foreach case $cases {
        if {![regexp {^[a-z][a-z_]*$} $case] || $case eq "reference"} {
            error "$script: '$case' cannot be a case key"
        }
    }
    if {[llength [lsort -unique $cases]] != [llength $cases]} {
        error "$script: the case keys '$cases' repeat"
    }
    return $cases
}

# "a, b or c"
proc ::record::either {words} {
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] or [lindex $words end]"
}

# decimal form only, read by scan so that leading zeros stay decimal
proc ::record::number_value {script what text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        || [scan $text %g value] != 1 || abs($value) > 1.7976931348623157e308} {
        error "$script: $what '$text' is not a finite number"
    }
    return $value
}

proc ::record::reference_value {script text} {
    set reference [number_value $script reference $text]
    if {!($reference > 0)} {
        error "$script: reference $text is not above 0"
    }
    return $reference
}

proc ::record::code_value {script text} {
    set code [number_value $script code $text]
    if {$code == 1} {
        return 1
    }
    if {$code == -1} {
        return -1
    }
    error "$script: code '$text' is not +1 or -1"
}

proc ::record::article {word} {
    expr {[string match {[aeiou]*} $word] ? "an $word" : "a $word"}
}

# ngspice prints one vector a line
proc ::record::single_value {script key text} {
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] != 1} {
        error "$script: [article $key] line holds [llength $words] numbers, not one"
    }
    if {$key eq "code"} {
        return [code_value $script $text]
    }
    return [number_value $script $key $text]
}

# the text of a record, which must be there and hold something
proc ::record::record_text {script path} {
    if {![file isfile $path]} {
        error "$script: no record at $path"
    }
    if {[catch {open $path} channel]} {
        error "$script: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$script: $path is empty"
    }
    return $text
}

# header lines, each key once, then one sample line a value, as the fft and
# sndr records hold them. returns the header (key to value and place) and
# the samples
proc ::record::read_samples {script path keys} {
    check_script $script
    set text [record_text $script $path]

    set allowed [concat $keys sample]
    set header [dict create]
    set samples {}
    set number 0
    foreach line [split [string trimright $text] \n] {
        incr number
        set place "(line $number of $path)"
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value] || $key ni $allowed} {
            set shown [string range [string trim $line] 0 59]
            error "$script: '$shown' is not a [either $allowed] line $place"
        }
        if {$key eq "sample"} {
            if {[catch {number_value $script sample $value} sample]} {
                error "$sample $place"
            }
            lappend samples $sample
            continue
        }
        if {[dict exists $header $key]} {
            error "$script: a second $key line $place"
        }
        if {[llength $samples] > 0} {
            error "$script: the $key line comes after the samples $place"
        }
        dict set header $key [list $value $place]
    }
    foreach key $keys {
        if {![dict exists $header $key]} {
            error "$script: no $key line in $path"
        }
    }
    return [dict create header $header samples $samples]
}

# reference = R once, then a case, vin, code and output line per entry
proc ::record::read_record {script path cases} {
    check_cases $script $cases
    set text [record_text $script $path]

    set record [dict create reference {}]
    foreach case $cases {
        dict set record $case {}
    }
    set fields {vin code output}
    set groups 0
    set case ""
    set start 0
    set values {}
    set number 0
    foreach line [split [string trimright $text] \n] {
        incr number
        set place "(line $number of $path)"
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]
            || $key ni [list reference case {*}$fields]} {
            set shown [string range [string trim $line] 0 59]
            error "$script: '$shown' is not a reference, case, vin, code or output line $place"
        }
        set due [lindex $fields [llength $values]]

        if {$key eq "reference"} {
            if {[dict get $record reference] ne ""} {
                error "$script: a second reference line $place"
            }
            if {$groups > 0} {
                error "$script: the reference line comes after the data $place"
            }
            if {[catch {reference_value $script $value} reference]} {
                error "$reference $place"
            }
            dict set record reference $reference
            continue
        }

        if {$key eq "case"} {
            if {$case ne ""} {
                error "$script: the $case group of line $start is cut short, a case line comes where its $due line is due $place"
            }
            if {$value ni $cases} {
                error "$script: case '$value' is not [either $cases] $place"
            }
            set case $value
            set start $number
            incr groups
            continue
        }

        if {$case eq ""} {
            error "$script: [article $key] line with no case line before it $place"
        }
        if {$key ne $due} {
            error "$script: [article $key] line where the $due line of the $case group is due $place"
        }
        if {[catch {single_value $script $key $value} field]} {
            error "$field $place"
        }
        lappend values $field
        if {[llength $values] == [llength $fields]} {
            dict lappend record $case $values
            set case ""
            set values {}
        }
    }

    if {$case ne ""} {
        set due [lindex $fields [llength $values]]
        error "$script: the $case group is cut short, the file ends before its $due line (line $start of $path)"
    }
    if {[dict get $record reference] eq ""} {
        error "$script: no reference line in $path"
    }
    if {$groups == 0} {
        error "$script: no [either $cases] group in $path"
    }
    return $record
}

# a record dictionary handed to a figures procedure
proc ::record::check_record {script record cases} {
    check_cases $script $cases
    if {[catch {dict size $record}]} {
        error "$script: the record is not a dictionary"
    }
    foreach key [list reference {*}$cases] {
        if {![dict exists $record $key]} {
            error "$script: the record has no $key"
        }
    }
    set reference [dict get $record reference]
    if {![string is double -strict $reference] || !($reference > 0)
        || $reference > 1.7976931348623157e308} {
        error "$script: reference '$reference' is not a finite number above 0"
    }
    foreach case $cases {
        foreach entry [dict get $record $case] {
            if {[llength $entry] != 3} {
                error "$script: $case entry '$entry' is not vin, d and output"
            }
            lassign $entry vin code output
            foreach value [list $vin $output] {
                if {![string is double -strict $value] || abs($value) > 1.7976931348623157e308} {
                    error "$script: $case entry '$entry' holds '$value', not a finite number"
                }
            }
            if {$code ne "1" && $code ne "-1"} {
                error "$script: $case entry '$entry' has d '$code', not 1 or -1"
            }
        }
    }
}

# one entry of each case at each end of the input range, the positive end
# with vin > 0 and the negative end with vin < 0, and within an end the same
# d and the same vin to 1e-6 V
proc ::record::ends {script record cases} {
    check_record $script $record $cases
    set ends [dict create positive {} negative {}]
    foreach case $cases {
        foreach entry [dict get $record $case] {
            set vin [lindex $entry 0]
            if {$vin > 0} {
                set end positive
            } elseif {$vin < 0} {
                set end negative
            } else {
                error "$script: a $case line with vin = 0 is at neither end"
            }
            if {[dict exists $ends $end $case]} {
                error "$script: a second $case line at the $end end"
            }
            dict set ends $end $case $entry
        }
    }

    set first [lindex $cases 0]
    foreach end {positive negative} {
        set sign [expr {$end eq "positive" ? ">" : "<"}]
        foreach case $cases {
            if {![dict exists $ends $end $case]} {
                error "$script: no $case line at the $end end (vin $sign 0)"
            }
        }
        lassign [dict get $ends $end $first] vin code
        foreach case [lrange $cases 1 end] {
            lassign [dict get $ends $end $case] other_vin other_code
            if {$other_code != $code} {
                error [format "%s: at the %s end the %s line has d = %+d and the %s line d = %+d" \
                    $script $end $case $other_code $first $code]
            }
            if {abs($other_vin - $vin) > 1e-6} {
                error [format "%s: at the %s end the %s vin %.10g V is more than 1e-6 V from the %s vin %.10g V" \
                    $script $end $case $other_vin $first $vin]
            }
        }
    }
    return $ends
}

# gain of one end from the output of its reference case, g = output/(vin - d reference)
proc ::record::gain {script case end entry reference} {
    lassign $entry vin code output
    set step [expr {$vin - $code * $reference}]
    if {$step == 0 || $output == 0} {
        error [format "%s: the %s output at the %s end is %.10g for a step of %.10g V, so the gain is undecided" \
            $script $case $end $output $step]
    }
    return [expr {$output / $step}]
}

# the script as signoff runs it: the figures of NAME.record in $SIGNOFF_DIR
# printed as name = value, or one error line and exit status 1
proc ::record::main {script reader figures keys} {
    global env
    set status [catch {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "$script: SIGNOFF_DIR is not set"
        }
        set values [$figures [$reader [file join $env(SIGNOFF_DIR) $script.record]]]
        puts [join [lmap key $keys {format "%s = %.10g" $key [dict get $values $key]}] \n]
    } message]
    if {$status} {
        if {![string match "$script: *" $message]} {
            set message "$script: $message"
        }
        puts stderr [string map {\n " "} $message]
        exit 1
    }
}
