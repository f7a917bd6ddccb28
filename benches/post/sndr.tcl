package require Tcl 8.6
package require math::fourier
source [file join [file dirname [info script]] record.tcl]

namespace eval ::sndr {}

# signed decimal integer, leading zeros dropped so that expr reads no octal
proc ::sndr::whole_value {text what} {
    if {![regexp {^([-+]?)0*([0-9]+)$} $text -> sign digits]} {
        error "sndr: $what '$text' is not a whole number"
    }
    return [expr {$sign eq "-" ? -$digits : $digits}]
}

proc ::sndr::check_points {points} {
    set points [whole_value $points points]
    if {$points < 64 || ($points & ($points - 1)) != 0} {
        error "sndr: points $points is not a power of two of at least 64"
    }
    return $points
}

# last bin of the signal band, N / (2 OSR)
proc ::sndr::band_top {points osr} {
    set points [check_points $points]
    set osr [whole_value $osr osr]
    if {$osr < 2} {
        error "sndr: osr $osr is below 2"
    }
    if {$points % (2 * $osr) != 0} {
        error "sndr: osr $osr does not divide $points points into a whole band, N / (2 osr) = $points / [expr {2 * $osr}]"
    }
    return [expr {$points / (2 * $osr)}]
}

# the signal takes bins J - 1 to J + 1, which must leave bin 3, the first
# noise bin, below them and at least one noise bin above them
proc ::sndr::check_bin {bin points osr} {
    set top [band_top $points $osr]
    set bin [whole_value $bin bin]
    if {$bin - 1 <= 3} {
        error "sndr: bin $bin is below 5, so the signal would take bin [expr {$bin - 1}]"
    }
    if {$bin + 1 >= $top} {
        error "sndr: bin $bin is above [expr {$top - 2}], so the signal would take bin [expr {$bin + 1}] of a band that ends at bin $top"
    }
    return $bin
}

proc ::sndr::sample_value {text} {
    ::record::number_value sndr sample $text
}

proc ::sndr::read_record {path} {
    set record [::record::read_samples sndr $path {points bin osr}]
    set header [dict get $record header]
    set samples [dict get $record samples]

    # header values
    lassign [dict get $header points] value place
    if {[catch {check_points $value} points]} {
        error "$points $place"
    }
    lassign [dict get $header osr] value place
    if {[catch {band_top $points $value} message]} {
        error "$message $place"
    }
    set osr [whole_value $value osr]
    lassign [dict get $header bin] value place
    if {[catch {check_bin $value $points $osr} bin]} {
        error "$bin $place"
    }

    if {[llength $samples] != $points} {
        error "sndr: [llength $samples] samples in $path, points is $points"
    }
    return [dict create points $points bin $bin osr $osr samples $samples]
}

# |X(k)|^2 of the record under a periodic Hann window, bins 0 to N/2
proc ::sndr::powers {samples} {
    set count [llength $samples]
    if {[catch {check_points $count}]} {
        error "sndr: $count samples, not a power of two of at least 64"
    }
    set pi [expr {acos(-1.0)}]
    set index 0
    set windowed {}
    foreach sample $samples {
        set value [sample_value $sample]
        lappend windowed [expr {0.5 * (1.0 - cos(2.0 * $pi * $index / $count)) * $value}]
        incr index
    }
    set spectrum [lrange [::math::fourier::dft $windowed] 0 [expr {$count / 2}]]
    return [lmap term $spectrum {
        lassign $term real imaginary
        expr {$real * $real + $imaginary * $imaginary}
    }]
}

proc ::sndr::figures {record} {
    foreach key {points bin osr samples} {
        if {![dict exists $record $key]} {
            error "sndr: the record has no $key"
        }
    }
    set points [check_points [dict get $record points]]
    set top [band_top $points [dict get $record osr]]
    set bin [check_bin [dict get $record bin] $points [dict get $record osr]]
    set samples [dict get $record samples]
    if {[llength $samples] != $points} {
        error "sndr: [llength $samples] samples in the record, points is $points"
    }
    set powers [powers $samples]

    # signal and noise bins
    set signal 0.0
    set noise 0.0
    for {set index 3} {$index <= $top} {incr index} {
        if {abs($index - $bin) <= 1} {
            set signal [expr {$signal + [lindex $powers $index]}]
        } else {
            set noise [expr {$noise + [lindex $powers $index]}]
        }
    }

    # a pure sine still leaves rounding in every bin, about 1e-32 of the
    # signal power at 17 digits and 1e-22 at ngspice's ten, so a power under
    # 1e-20 of the other (200 dB) is taken as none
    if {$signal <= 1e-20 * $noise} {
        error "sndr: the signal bins [expr {$bin - 1}] to [expr {$bin + 1}] hold nothing, so the record carries no sine at bin $bin"
    }
    if {$noise <= 1e-20 * $signal} {
        error "sndr: the noise bins 3 to $top hold [format %.3g [expr {$noise / $signal}]] of the signal power, so the SNDR is undecided"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] \
        signal_power $signal noise_power $noise top_bin $top]
}

# the record is the first argument, or sndr.record in the signoff run folder
proc ::sndr::main {arguments} {
    global env
    if {[llength $arguments] > 1} {
        error "sndr: one record path at most, not [llength $arguments] arguments"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "sndr: SIGNOFF_DIR is not set and no record path was given"
    } else {
        set path [file join $env(SIGNOFF_DIR) sndr.record]
    }
    set figures [figures [read_record $path]]
    puts [format "sndr_db = %.10g" [dict get $figures sndr_db]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::sndr::main $::argv} message]} {
        if {![string match "sndr: *" $message]} {
            set message "sndr: $message"
        }
        puts stderr [string map {\n " "} $message]
        exit 1
    }
}
