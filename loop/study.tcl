#!/usr/bin/env tclsh
# the loop study of the second-order 1-bit modulator:
#   tclsh loop/study.tcl run [LOOP]        one record of a loop (design/loop.tcl)
#   tclsh loop/study.tcl scatter [LOOP]    16 start phases by 8 noise seeds
#   tclsh loop/study.tcl study [OUT]       the three attempts, typed out to design/loop.tcl

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root loop model.tcl]
source [file join $root benches post sndr.tcl]
lappend auto_path [file join $root sizer]
package require borsamp

namespace eval ::study {
    # the record that the modulator bench scores: J = 7 puts harmonics 2 to 4
    # in band, and -6 dBFS is half the DAC's full scale
    variable record {points 4096 bin 7 osr 64 amplitude 0.5 startup 16}
    variable long {points 65536 bin 113}
    variable averaged {points 65536 bin 113 phases 8}
    variable phases 16
    variable seeds 8
    variable boltzmann 1.380649e-23
    variable hot 398.15
    variable gains {30 40 50 60 70 80}
    variable settlings {0.1 0.03 0.01 0.001 0.0001}
    variable grid_a1 {0.40 0.45 0.50 0.55 0.60}
    variable grid_zero {0.45 0.50 0.55 0.60 0.65 0.70}
}

proc ::study::sndr {outputs bin osr} {
    set figures [::sndr::figures [dict create points [llength $outputs] bin $bin osr $osr samples $outputs]]
    return [dict get $figures sndr_db]
}

# a resonator coefficient as design/loop.tcl keeps it. the bit stream of a
# 1-bit loop follows every digit of g, so the study runs the loop that the
# file will hold, not the unrounded one
proc ::study::resonator {a2 angle} {
    format %.5g [::loop::resonator_for $a2 $angle]
}

proc ::study::phase {index} {
    variable phases
    expr {2.0 * acos(-1.0) * $index / $phases}
}

# one record: the loop at the study's record, with options over it
proc ::study::figure {loop args} {
    variable record
    set options [dict merge [dict remove $record osr] $args]
    set run [::loop::simulate $loop {*}$options]
    set value [sndr [dict get $run outputs] [dict get $options bin] [dict get $record osr]]
    return [dict merge $run [dict create sndr_db $value]]
}

# power mean of a set of SNDR figures: the mean of their noise powers for one
# signal power
proc ::study::power_mean {figures} {
    set sum 0.0
    foreach figure $figures {
        set sum [expr {$sum + 10.0 ** (-$figure / 10.0)}]
    }
    expr {-10.0 * log10($sum / [llength $figures])}
}

proc ::study::spread {figures} {
    dict create mean [power_mean $figures] least [tcl::mathfunc::min {*}$figures] \
        greatest [tcl::mathfunc::max {*}$figures] count [llength $figures]
}

proc ::study::over_phases {loop args} {
    variable phases
    set figures {}
    for {set index 0} {$index < $phases} {incr index} {
        lappend figures [dict get [figure $loop phase [phase $index] {*}$args] sndr_db]
    }
    return $figures
}

proc ::study::long_record {loop args} {
    variable long
    figure $loop points [dict get $long points] bin [dict get $long bin] {*}$args
}

# power mean over start phases of 65536-point records, the figure by which
# loops are compared: one record scatters by a dB or more, so a single
# record cannot tell two loops apart
proc ::study::averaged {loop args} {
    variable averaged
    set count [dict get $averaged phases]
    set figures {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2.0 * acos(-1.0) * $index / $count}]
        lappend figures [dict get [figure $loop points [dict get $averaged points] \
            bin [dict get $averaged bin] phase $phase {*}$args] sndr_db]
    }
    return [power_mean $figures]
}

# rms of the sampled noise at the input, of the full scale: 4kT/Cs of the
# differential input at 125 C and the low-capacitance Cs, both phases
proc ::study::thermal_noise {sizes} {
    variable boltzmann
    variable hot
    set cs [dict get $sizes cs low]
    set full [expr {[dict get $sizes spec vrefp] - [dict get $sizes spec vrefn]}]
    expr {sqrt(4.0 * $boltzmann * $hot / $cs) / $full}
}

proc ::study::scatter {loop noise} {
    variable phases
    variable seeds
    set figures {}
    for {set index 0} {$index < $phases} {incr index} {
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            lappend figures [dict get [figure $loop phase [phase $index] noise $noise seed $seed] sndr_db]
        }
    }
    return [spread $figures]
}

# attempts

proc ::study::attempt {name loop} {
    set figures [over_phases $loop]
    set long [long_record $loop]
    return [dict merge [dict create name $name loop $loop phases $figures long [dict get $long sndr_db] \
                            averaged [averaged $loop]] [spread $figures]]
}

# the third attempt: a1 and the resonator's zero searched together for the
# highest averaged figure. a2 is left at one half, because a sign quantizer
# does not see the scale of the second integrator
proc ::study::search {a2} {
    variable grid_a1
    variable grid_zero
    variable record
    set band [expr {acos(-1.0) / [dict get $record osr]}]
    set best ""
    set table {}
    foreach a1 $grid_a1 {
        foreach fraction $grid_zero {
            set loop [dict create a1 $a1 a2 $a2 g [resonator $a2 [expr {$fraction * $band}]]]
            set figure [averaged $loop]
            lappend table [list $a1 $fraction $figure]
            if {$best eq "" || $figure > [lindex $best 2]} {
                set best [list $a1 $fraction $figure $loop]
            }
        }
    }
    return [dict create best $best table $table]
}

# the start phase: of the chosen loop's phases, the one of the highest
# figure that is not above its long-record figure
proc ::study::start_phase {attempt} {
    set chosen ""
    set index 0
    foreach figure [dict get $attempt phases] {
        if {$figure <= [dict get $attempt long] && ($chosen eq "" || $figure > [lindex $chosen 1])} {
            set chosen [list $index $figure]
        }
        incr index
    }
    if {$chosen eq ""} {
        error "study: every start phase of [dict get $attempt name] is above its long-record figure"
    }
    return [lindex $chosen 0]
}

# what the loop asks of the circuit

# the averaged figure at each value of one option, from the worst value to
# the best, and the first value within 0.5 dB of the ideal loop
proc ::study::sweep {loop option values reference} {
    set figures {}
    set first ""
    foreach value $values {
        set figure [averaged $loop $option $value]
        lappend figures $value $figure
        if {$first eq "" && $reference - $figure <= 0.5} {
            set first $value
        }
    }
    return [list $figures $first]
}

# reference is the loop's own averaged figure
proc ::study::requirements {loop sizes reference} {
    variable gains
    variable settlings
    set full [expr {[dict get $sizes spec vrefp] - [dict get $sizes spec vrefn]}]
    set ideal [long_record $loop]

    lassign [sweep $loop gain $gains $reference] by_gain least_gain
    lassign [sweep $loop settling $settlings $reference] by_settling worst_settling
    if {$least_gain eq "" || $worst_settling eq ""} {
        error "study: no swept gain or settling error keeps the SNDR within 0.5 dB of the ideal loop"
    }

    set noise [thermal_noise $sizes]
    set noisy [averaged $loop noise $noise seed 1]

    # capacitors for the sampler's Cs. the second integrator's input
    # capacitor is a quarter of Cs, because its noise is shaped by the first
    # integrator
    set cs [dict get $sizes cs nominal]
    set cf1 [expr {$cs / [dict get $loop a1]}]
    set cg [expr {[dict get $loop g] * $cf1}]
    set cs2 [expr {$cs / 4.0}]
    set cf2 [expr {$cs2 / [dict get $loop a2]}]

    # the OTA: linear settling in three quarters of the transfer window after
    # slewing in the first quarter, with a third of the settling error found
    set window [expr {[lindex [dict get $sizes clocks p2e] 1] * 1e-9 - [lindex [dict get $sizes clocks p2e] 0] * 1e-9}]
    set target [expr {$worst_settling / 3.0}]
    set beta [expr {$cf1 / ($cf1 + $cs + $cg)}]
    set tau [expr {0.75 * $window / log(1.0 / $target)}]
    set unity [expr {1.0 / (2.0 * acos(-1.0) * $beta * $tau)}]
    set step [expr {[dict get $ideal step1] * $full}]
    set slew [expr {$step / (0.25 * $window)}]

    return [dict create \
        swings [dict create x1 [dict get $ideal peak1] x2 [dict get $ideal peak2] step1 [dict get $ideal step1] \
                    x1_volts [expr {[dict get $ideal peak1] * $full}] x2_volts [expr {[dict get $ideal peak2] * $full}] \
                    step1_volts $step] \
        capacitors [dict create cs $cs cf1 $cf1 cg $cg cs2 $cs2 cf2 $cf2] \
        gain $by_gain settling $by_settling \
        noise [dict create rms $noise averaged $noisy ideal $reference] \
        ota [dict create least_gain_db $least_gain gain_db [expr {$least_gain + 6}] \
                 settling_found $worst_settling settling $target feedback $beta \
                 window $window unity_hz $unity step_volts $step slew_v_per_s $slew]]
}

# design/loop.tcl

proc ::study::format_dict {value} {
    set words {}
    dict for {key item} $value {
        if {[string is double -strict $item] && ![string is entier -strict $item]} {
            set item [format %.6g $item]
        }
        lappend words $key $item
    }
    return [join $words " "]
}

proc ::study::design_text {study} {
    set chosen [dict get $study chosen]
    set loop [dict get $chosen loop]
    set lines [list \
        "# generated by loop/study.tcl from the three loop attempts of the loop study;" \
        "# make loop-study remakes it. the modulator bench reads it. units: F, V, s, Hz, dB" \
        "" "set loop \{" \
        "    [format_dict $loop]" \
        "    attempt [dict get $chosen number]" \
        "    record \{[format_dict [dict get $study record]]\}" \
        "    figures \{single [format %.4f [dict get $study single]] mean [format %.4f [dict get $chosen mean]] least [format %.4f [dict get $chosen least]] greatest [format %.4f [dict get $chosen greatest]] long [format %.4f [dict get $chosen long]] averaged [format %.4f [dict get $chosen averaged]]\}" \
        "    attempts \{"]
    foreach attempt [dict get $study attempts] {
        lappend lines "        [dict get $attempt number] \{name [dict get $attempt name] [format_dict [dict get $attempt loop]] single [format %.4f [dict get $attempt single]] mean [format %.4f [dict get $attempt mean]] least [format %.4f [dict get $attempt least]] greatest [format %.4f [dict get $attempt greatest]] long [format %.4f [dict get $attempt long]] averaged [format %.4f [dict get $attempt averaged]]\}"
    }
    lappend lines "    \}" \
        "    scatter \{[format_dict [dict get $study scatter]]\}"
    dict for {key value} [dict get $study requirements] {
        lappend lines "    $key \{[format_dict $value]\}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc ::study::study {root} {
    variable record
    variable phases
    set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
    set band [expr {acos(-1.0) / [dict get $record osr]}]
    set a2 0.5

    set attempts {}
    lappend attempts [dict merge [attempt plain [dict create a1 0.5 a2 $a2 g 0.0]] {number 1}]
    set optimised [dict create a1 0.5 a2 $a2 g [resonator $a2 [expr {$band / sqrt(3.0)}]]]
    lappend attempts [dict merge [attempt optimised_zeros $optimised] {number 2}]
    set found [search $a2]
    lappend attempts [dict merge [attempt searched [lindex [dict get $found best] 3]] {number 3}]

    set chosen [lindex $attempts 0]
    foreach attempt $attempts {
        if {[dict get $attempt averaged] > [dict get $chosen averaged]} {
            set chosen $attempt
        }
    }
    set index [start_phase $chosen]
    set attempts [lmap attempt $attempts {
        dict set attempt single [lindex [dict get $attempt phases] $index]
    }]
    set chosen [lindex $attempts [expr {[dict get $chosen number] - 1}]]

    set noise [thermal_noise $sizes]
    set requirements [requirements [dict get $chosen loop] $sizes [dict get $chosen averaged]]
    return [dict create attempts $attempts chosen $chosen search [dict get $found table] \
        single [dict get $chosen single] \
        record [dict merge $record [dict create phase_index $index phase [phase $index]]] \
        scatter [dict merge [scatter [dict get $chosen loop] $noise] [dict create noise $noise]] \
        requirements $requirements]
}

proc ::study::report {study} {
    set lines {}
    foreach attempt [dict get $study attempts] {
        lappend lines [format "attempt %d %-16s a1 %.3f a2 %.3f g %.6g  single %.2f dB  16 phases: mean %.2f least %.2f greatest %.2f  long %.2f dB  averaged %.2f dB" \
            [dict get $attempt number] [dict get $attempt name] [dict get $attempt loop a1] \
            [dict get $attempt loop a2] [dict get $attempt loop g] [dict get $attempt single] \
            [dict get $attempt mean] [dict get $attempt least] [dict get $attempt greatest] [dict get $attempt long] \
            [dict get $attempt averaged]]
        lappend lines "  phases: [join [lmap figure [dict get $attempt phases] {format %.2f $figure}] { }]"
    }
    lappend lines "search (a1, zero as a fraction of the band edge, averaged SNDR):"
    foreach row [dict get $study search] {
        lappend lines [format "  %.2f %.2f %.2f" {*}$row]
    }
    lappend lines "chosen: attempt [dict get $study chosen number], start phase index [dict get $study record phase_index]"
    dict with study {}
    lappend lines "scatter: [format_dict $scatter]"
    dict for {key value} $requirements {
        lappend lines "$key: [format_dict $value]"
    }
    return [join $lines \n]
}

proc ::study::main {arguments} {
    global root
    set command [lindex $arguments 0]
    switch -- $command {
        run {
            set path [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root design loop.tcl]}]
            set loop [::loop::read_loop $path]
            set index [expr {[dict exists $loop record phase_index] ? [dict get $loop record phase_index] : 0}]
            set run [figure [::loop::coefficients $loop] phase [phase $index]]
            puts [format "sndr_db = %.4f" [dict get $run sndr_db]]
        }
        scatter {
            set path [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root design loop.tcl]}]
            set loop [::loop::coefficients [::loop::read_loop $path]]
            set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
            set noise [thermal_noise $sizes]
            set result [scatter $loop $noise]
            puts [format "scatter of %s over %d records (noise %.4g of full scale): power mean %.2f dB, least %.2f dB, greatest %.2f dB" \
                      $path [dict get $result count] $noise [dict get $result mean] [dict get $result least] [dict get $result greatest]]
        }
        study {
            set out [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root design loop.tcl]}]
            set study [study $root]
            puts [report $study]
            ::borsamp::write_generated $out [string trimright [design_text $study] \n]
            puts "wrote $out"
        }
        default {
            error "usage: tclsh loop/study.tcl run|scatter \[LOOP\] or study \[OUT\]"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::study::main $argv} message]} {
        puts stderr [string map {\n " "} $message]
        exit 1
    }
}
