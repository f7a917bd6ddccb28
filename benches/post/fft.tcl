package require Tcl 8.6
package require math::fourier
source [file join [file dirname [info script]] record.tcl]

namespace eval ::fft {}

# signed decimal integer, leading zeros dropped so that expr reads no octal
proc ::fft::integer_value {text what} {
    if {![regexp {^([-+]?)0*([0-9]+)$} $text -> sign digits]} {
        error "fft: $what '$text' is not an integer"
    }
    return [expr {$sign eq "-" ? -$digits : $digits}]
}

proc ::fft::check_points {points} {
    set points [integer_value $points points]
    if {$points < 8 || ($points & ($points - 1)) != 0} {
        error "fft: points $points is not a power of two of at least 8"
    }
    return $points
}

proc ::fft::greatest_divisor {first second} {
    while {$second != 0} {
        lassign [list $second [expr {$first % $second}]] first second
    }
    return $first
}

# the record has a power-of-two length, so a shared factor and an even bin are
# one and the same condition
proc ::fft::check_bin {bin points} {
    set points [check_points $points]
    set bin [integer_value $bin bin]
    set top [expr {$points / 2 - 1}]
    if {$bin < 1 || $bin > $top} {
        error "fft: bin $bin is outside 1 to $top"
    }
    set common [greatest_divisor $bin $points]
    if {$common != 1} {
        error "fft: bin $bin is even and shares the factor $common with $points points"
    }
    return $bin
}

proc ::fft::sample_value {text} {
    ::record::number_value fft sample $text
}

proc ::fft::read_record {path} {
    set record [::record::read_samples fft $path {points bin}]
    set header [dict get $record header]
    set samples [dict get $record samples]

    # header values
    lassign [dict get $header points] value place
    if {[catch {check_points $value} points]} {
        error "$points $place"
    }
    lassign [dict get $header bin] value place
    if {[catch {check_bin $value $points} bin]} {
        error "$bin $place"
    }

    if {[llength $samples] != $points} {
        error "fft: [llength $samples] samples in $path, points is $points"
    }
    return [dict create points $points bin $bin samples $samples]
}

# plain |X(k)| of the rectangular-window transform, bins 0 to N/2. these are
# not scaled to one side, so a term a*(-1)^n reads N*a at bin N/2, twice what
# a sine of amplitude a reads at its own bin.
proc ::fft::magnitudes {samples} {
    set count [llength $samples]
    if {[catch {check_points $count}]} {
        error "fft: $count samples, not a power of two of at least 8"
    }
    foreach sample $samples {
        sample_value $sample
    }
    set spectrum [lrange [::math::fourier::dft $samples] 0 [expr {$count / 2}]]
    return [lmap term $spectrum {
        lassign $term real imaginary
        expr {hypot($real, $imaginary)}
    }]
}

proc ::fft::folded_bin {harmonic bin points} {
    set points [check_points $points]
    set bin [check_bin $bin $points]
    set harmonic [integer_value $harmonic harmonic]
    if {$harmonic < 2} {
        error "fft: harmonic $harmonic is below 2"
    }
    set folded [expr {($harmonic * $bin) % $points}]
    if {$folded > $points / 2} {
        set folded [expr {$points - $folded}]
    }
    if {$folded == 0} {
        error "fft: harmonic $harmonic of bin $bin folds onto bin 0"
    }
    if {$folded == $bin} {
        error "fft: harmonic $harmonic of bin $bin folds onto the signal bin"
    }
    return $folded
}

# greatest magnitude over bins 1 to N/2 other than the signal; ties go to
# the lower bin
proc ::fft::largest_spur {magnitudes bin} {
    set points [expr {2 * ([llength $magnitudes] - 1)}]
    if {[catch {check_points $points}]} {
        error "fft: [llength $magnitudes] magnitudes, not bins 0 to N/2 of a power-of-two record"
    }
    set bin [check_bin $bin $points]
    foreach magnitude $magnitudes {
        if {![string is double -strict $magnitude] || !($magnitude >= 0)} {
            error "fft: magnitude '$magnitude' is not a number of at least 0"
        }
    }
    set spur 0
    set largest -1.0
    for {set index 1} {$index <= $points / 2} {incr index} {
        set magnitude [lindex $magnitudes $index]
        if {$index != $bin && $magnitude > $largest} {
            set spur $index
            set largest $magnitude
        }
    }
    if {$largest == 0} {
        error "fft: every bin but the signal is zero, so the SFDR is undecided"
    }
    return $spur
}

proc ::fft::figures {record} {
    foreach key {points bin samples} {
        if {![dict exists $record $key]} {
            error "fft: the record has no $key"
        }
    }
    set points [check_points [dict get $record points]]
    set bin [check_bin [dict get $record bin] $points]
    set samples [dict get $record samples]
    if {[llength $samples] != $points} {
        error "fft: [llength $samples] samples in the record, points is $points"
    }

    set magnitudes [magnitudes $samples]
    set signal [lindex $magnitudes $bin]
    if {$signal == 0} {
        error "fft: the signal bin $bin is zero"
    }
    set spur [largest_spur $magnitudes $bin]
    set result [dict create sfdr_db [expr {20.0 * log10($signal / [lindex $magnitudes $spur])}]]

    # harmonics
    foreach harmonic {2 3} {
        set folded [folded_bin $harmonic $bin $points]
        set magnitude [lindex $magnitudes $folded]
        if {$magnitude == 0} {
            error "fft: harmonic $harmonic at bin $folded is zero, so hd${harmonic}_dbc is undecided"
        }
        dict set result hd${harmonic}_dbc [expr {20.0 * log10($magnitude / $signal)}]
    }
    dict set result spur_bin $spur
    return $result
}

proc ::fft::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "fft: SIGNOFF_DIR is not set"
    }
    set figures [figures [read_record [file join $env(SIGNOFF_DIR) fft.record]]]
    set lines [lmap key {sfdr_db hd2_dbc hd3_dbc} {
        format "%s = %.10g" $key [dict get $figures $key]
    }]
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch ::fft::main message]} {
        if {![string match "fft: *" $message]} {
            set message "fft: $message"
        }
        puts stderr [string map {\n " "} $message]
        exit 1
    }
}
