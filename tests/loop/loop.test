source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root loop study.tcl]

set folder [file join $root build tests loop]
file delete -force $folder
file mkdir $folder

set pi [expr {acos(-1.0)}]
set plain {a1 0.5 a2 0.5 g 0.0}
set optimised [dict create a1 0.5 a2 0.5 g [::loop::resonator_for 0.5 [expr {$pi / 64 / sqrt(3.0)}]]]
set design [::loop::read_loop [file join $root design loop.tcl]]

proc message_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

proc outputs_of {loop args} {
    dict get [::loop::simulate $loop {*}$args] outputs
}

proc close_to {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# the loop at the door

test loop-1.1 {a loop without a1, a2 or g} -body {
    list [message_of {::loop::coefficients {a2 0.5 g 0.0}}] \
        [message_of {::loop::coefficients {a1 0.5 g 0.0}}] \
        [message_of {::loop::coefficients {a1 0.5 a2 0.5}}]
} -result {{loop: the loop has no a1} {loop: the loop has no a2} {loop: the loop has no g}}

test loop-1.2 {coefficients that are not numbers} -body {
    list [message_of {::loop::coefficients {a1 half a2 0.5 g 0.0}}] \
        [message_of {::loop::coefficients {a1 0.5 a2 NaN g 0.0}}] \
        [message_of {::loop::coefficients {a1 0.5 a2 0.5 g nan}}]
} -result {{loop: a1 'half' is not a number} {loop: a2 'NaN' is not a number} {loop: g 'nan' is not a number}}

test loop-1.3 {a1 and a2 of 0 or below} -body {
    list [message_of {::loop::coefficients {a1 0 a2 0.5 g 0.0}}] \
        [message_of {::loop::coefficients {a1 -0.5 a2 0.5 g 0.0}}] \
        [message_of {::loop::coefficients {a1 0.5 a2 0.0 g 0.0}}] \
        [message_of {::loop::coefficients {a1 0.5 a2 -1e-9 g 0.0}}]
} -result {{loop: a1 is 0, not above 0} {loop: a1 is -0.5, not above 0} {loop: a2 is 0.0, not above 0} {loop: a2 is -1e-9, not above 0}}

test loop-1.4 {g below 0, and g of 0 taken} -body {
    list [message_of {::loop::coefficients {a1 0.5 a2 0.5 g -1e-6}}] \
        [::loop::coefficients {a1 0.5 a2 0.5 g 0 attempt 1}]
} -result {{loop: g is -1e-6, below 0} {a1 0.5 a2 0.5 g 0}}

test loop-1.5 {read_loop of a missing file} -body {
    ::loop::read_loop [file join $folder none.tcl]
} -returnCodes error -match glob -result {loop: cannot read */build/tests/loop/none.tcl}

test loop-1.6 {read_loop of a file that sets no loop} -body {
    ::loop::read_loop [write_text [file join $folder empty.tcl] "set sizes {a1 0.5 a2 0.5 g 0.0}\n"]
} -returnCodes error -match glob -result {loop: */empty.tcl sets no loop}

test loop-1.7 {read_loop of a file with a Tcl error} -body {
    ::loop::read_loop [write_text [file join $folder broken.tcl] "set loop \[coefficients_of 0.5\]\n"]
} -returnCodes error -match glob -result {loop: */broken.tcl cannot be read: invalid command name "coefficients_of"}

test loop-1.8 {read_loop of a folder} -body {
    message_of {::loop::read_loop $folder}
} -match glob -result {loop: *}

test loop-1.9 {simulate with an unknown option} -body {
    ::loop::simulate $plain points 64 colour red
} -returnCodes error -result {loop: unknown option colour}

test loop-1.10 {simulate with an unknown quantizer} -body {
    ::loop::simulate $plain points 64 quantizer ternary
} -returnCodes error -result {loop: quantizer 'ternary' is neither sign nor linear}

test loop-1.11 {simulate with points that are not whole} -body {
    list [message_of {::loop::simulate $plain points 64.5}] \
        [message_of {::loop::simulate $plain points many}] \
        [message_of {::loop::simulate $plain points -64}]
} -result {{loop: points '64.5' is not a whole number} {loop: points 'many' is not a whole number} {loop: points '-64' is not a whole number}}

test loop-1.12 {simulate with an option that has no value} -body {
    message_of {::loop::simulate $plain points 64 seed}
} -match glob -result {loop: *}

test loop-1.13 {simulate with a bad loop} -body {
    ::loop::simulate {a1 0.5 a2 0.5} points 64
} -returnCodes error -result {loop: the loop has no g}

# the model's behaviour

test loop-2.1 {the sign quantizer gives only +1 and -1} -body {
    list [lsort -unique [outputs_of $plain]] [lsort -unique [outputs_of $optimised noise 0.01 seed 3]]
} -result {{-1.0 1.0} {-1.0 1.0}}

test loop-2.2 {the record holds exactly points outputs after the startup cycles} -body {
    lmap {points startup} {1 0 64 0 64 16 4096 16 100 250} {
        llength [outputs_of $plain points $points startup $startup]
    }
} -result {1 64 64 4096 100}

# with no input x2 runs 0, -0.5, -0.25, 0.25 from rest, and 0 is read as +1
test loop-2.3 {startup 0 keeps the first decisions} -body {
    lrange [outputs_of $plain points 64 bin 5 startup 0 amplitude 0.0] 0 3
} -result {1.0 -1.0 -1.0 1.0}

test loop-2.4 {the same seed repeats a noisy record and another seed does not} -body {
    set first [outputs_of $optimised noise 0.01 seed 5]
    set again [outputs_of $optimised noise 0.01 seed 5]
    set other [outputs_of $optimised noise 0.01 seed 6]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

test loop-2.5 {an ideal integrator and one of 200 dB give the same outputs} -body {
    expr {[outputs_of $optimised gain ""] eq [outputs_of $optimised gain 200]}
} -result 1

test loop-2.6 {resonator_for and zero_angle undo each other} -body {
    set angles [list [expr {$pi / 64 / sqrt(3.0)}] 0.3]
    set round [lmap a2 {0.5 0.8} angle $angles {
        close_to [::loop::zero_angle $a2 [::loop::resonator_for $a2 $angle]] $angle 1e-12
    }]
    set back [lmap a2 {0.5 0.8} g {0.0016 0.05} {
        close_to [::loop::resonator_for $a2 [::loop::zero_angle $a2 $g]] $g 1e-12
    }]
    list $round $back
} -result {{1 1} {1 1}}

# a1 = a2 = 0.5, g = 0 and k = 4 make D(z) = z^2
test loop-2.7 {transfer of the plain loop at k = 4} -body {
    lmap angle [list 0.01 [expr {$pi / 64}] 2.0] {
        lassign [::loop::transfer $plain 4 $angle] ntf stf
        list [close_to $ntf [expr {(2.0 * sin($angle / 2.0)) ** 2}] 1e-12] [close_to $stf 1.0 1e-12]
    }
} -result {{1 1} {1 1} {1 1}}

# the linear loop against the hand formula

proc largest_pole {loop gain} {
    dict with loop {}
    set b [expr {$gain * $a2 - 2.0}]
    set c [expr {1.0 + $a2 * $g - $gain * $a2 + $gain * $a1 * $a2}]
    set discriminant [expr {$b * $b - 4.0 * $c}]
    if {$discriminant < 0} {
        return [expr {sqrt($c)}]
    }
    expr {max(abs(-$b + sqrt($discriminant)), abs(-$b - sqrt($discriminant))) / 2.0}
}

# under Hann the signal's bins hold |STF|^2 A^2 N^2 3/32 and noise bin k holds 3/8 sigma^2 N
# (2/3 |NTF_k|^2 + 1/6 |NTF_k-1|^2 + 1/6 |NTF_k+1|^2), so SNR = |STF|^2 A^2 N / (4 sigma^2 S)
proc hand_sndr {loop gain points bin osr amplitude sigma} {
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    for {set k 3} {$k <= $points / (2 * $osr)} {incr k} {
        if {abs($k - $bin) <= 1} {
            continue
        }
        set weights {}
        foreach neighbour [list $k [expr {$k - 1}] [expr {$k + 1}]] {
            lappend weights [expr {[lindex [::loop::transfer $loop $gain [expr {2.0 * $pi * $neighbour / $points}]] 0] ** 2}]
        }
        lassign $weights middle lower upper
        set sum [expr {$sum + 2.0 / 3.0 * $middle + $lower / 6.0 + $upper / 6.0}]
    }
    set stf [lindex [::loop::transfer $loop $gain [expr {2.0 * $pi * $bin / $points}]] 1]
    expr {10.0 * log10($stf ** 2 * $amplitude ** 2 * $points / (4.0 * $sigma ** 2 * $sum))}
}

# a uniform error of a +-1 quantizer has a variance of 1/3. one draw scatters
# by about half a dB over seeds (seed 1 reads 0.5 dB low), so the seed stays fixed.
proc linear_check {loop} {
    set sigma [expr {sqrt(1.0 / 3.0)}]
    set outputs [outputs_of $loop points 65536 bin 113 amplitude 0.5 seed 1 \
                     quantizer linear quantizer_gain 4 quantizer_noise $sigma]
    set figure [::study::sndr $outputs 113 64]
    set hand [hand_sndr $loop 4 65536 113 64 0.5 $sigma]
    list [format %.1f $hand] [close_to $figure $hand 1.0]
}

test loop-3.1 {the linear plain loop is stable at k = 4} -body {
    expr {[largest_pole $plain 4] < 1.0}
} -result 1

test loop-3.2 {the linear plain loop's SNDR is the hand value} -body {
    linear_check $plain
} -result {73.1 1}

test loop-3.3 {the linear resonator loop of attempt 2 is stable at k = 4} -body {
    set pole [largest_pole $optimised 4]
    list [expr {$pole < 1.0}] [close_to $pole [expr {sqrt(0.5 * [dict get $optimised g])}] 1e-12]
} -result {1 1}

test loop-3.4 {the linear resonator loop's SNDR is the hand value} -body {
    linear_check $optimised
} -result {76.7 1}

# study pieces

test loop-4.1 {the power mean of equal figures is that figure} -body {
    list [close_to [::study::power_mean {73.2 73.2 73.2}] 73.2 1e-9] \
        [close_to [::study::power_mean {68}] 68 1e-9]
} -result {1 1}

test loop-4.2 {the power mean of 70 and 80 dB in both orders} -body {
    set hand [expr {-10.0 * log10((1e-7 + 1e-8) / 2.0)}]
    set forward [::study::power_mean {70 80}]
    set backward [::study::power_mean {80 70}]
    list [close_to $forward $hand 1e-9] [close_to $backward $hand 1e-9] [expr {$forward < 75.0}]
} -result {1 1 1}

test loop-4.3 {spread's least and greatest in both orders} -body {
    lmap figures {{70.5 74.25 72.0} {72.0 74.25 70.5}} {
        set spread [::study::spread $figures]
        list [dict get $spread least] [dict get $spread greatest] [dict get $spread count]
    }
} -result {{70.5 74.25 3} {70.5 74.25 3}}

test loop-4.4 {the start phase is the highest figure not above the long figure} -body {
    list [::study::start_phase {name up phases {70.0 71.0 73.5 74.5 72.0} long 74.0}] \
        [::study::start_phase {name down phases {72.0 74.5 73.5 71.0 70.0} long 74.0}]
} -result {2 2}

test loop-4.5 {a figure equal to the long figure is taken, and the first of a tie} -body {
    list [::study::start_phase {name equal phases {71.0 74.0 74.5} long 74.0}] \
        [::study::start_phase {name tie phases {72.0 73.0 75.0 73.0} long 74.0}]
} -result {1 1}

test loop-4.6 {every start phase above the long figure} -body {
    ::study::start_phase {name high phases {75.0 76.0} long 74.0}
} -returnCodes error -result {study: every start phase of high is above its long-record figure}

test loop-4.7 {the thermal noise against the hand value} -body {
    set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
    set hand [expr {sqrt(4.0 * 1.380649e-23 * 398.15 / [dict get $sizes cs low]) / 0.8}]
    expr {abs([::study::thermal_noise $sizes] - $hand) <= 1e-9 * $hand}
} -result 1

# the three attempts of design/loop.tcl

test loop-5.1 {the design holds the study's record and three attempts} -body {
    set record [dict get $design record]
    list [dict filter $record key points bin osr amplitude startup] [dict keys [dict get $design attempts]] \
        [close_to [dict get $record phase] [::study::phase [dict get $record phase_index]] 1e-5]
} -result [list $::study::record {1 2 3} 1]

set phase [::study::phase [dict get $design record phase_index]]
dict for {number attempt} [dict get $design attempts] {
    test loop-5.2.$number "attempt $number gives its single figure again" -body {
        set figure [dict get [::study::figure [::loop::coefficients $attempt] phase $phase] sndr_db]
        list [format %.2f $figure] [close_to $figure [dict get $attempt single] 0.005]
    } -result [list [format %.2f [dict get $attempt single]] 1]
}

test loop-5.3 {the design's coefficients and figures are those of its attempt} -body {
    set attempt [dict get $design attempts [dict get $design attempt]]
    set same {}
    foreach key {a1 a2 g} {
        lappend same [expr {[dict get $design $key] == [dict get $attempt $key]}]
    }
    dict for {key value} [dict get $design figures] {
        lappend same [expr {$value == [dict get $attempt $key]}]
    }
    list [dict get $attempt name] $same
} -result [list [dict get $design attempts [dict get $design attempt] name] {1 1 1 1 1 1 1 1 1}]

test loop-5.4 {the chosen attempt has the highest averaged figure} -body {
    set chosen [dict get $design attempts [dict get $design attempt] averaged]
    set others {}
    dict for {number attempt} [dict get $design attempts] {
        lappend others [expr {$chosen >= [dict get $attempt averaged]}]
    }
    set others
} -result {1 1 1}

test loop-5.5 {the chosen attempt's single figure is not above its long figure} -body {
    set attempt [dict get $design attempts [dict get $design attempt]]
    expr {[dict get $attempt single] <= [dict get $attempt long]}
} -result 1

# the script

test loop-6.1 {run prints the design's single figure} -body {
    lassign [run_apart $folder [list [info nameofexecutable] loop/study.tcl run design/loop.tcl]] status printed complaint
    set single [dict get $design figures single]
    list $status [llength [split [string trimright $printed \n] \n]] \
        [regexp {^sndr_db = (\S+)\n$} $printed -> value] [close_to $value $single 0.005] $complaint
} -result {0 1 1 1 {}}

test loop-6.2 {an unknown command fails with one line} -body {
    lassign [run_apart $folder [list [info nameofexecutable] loop/study.tcl bogus]] status printed complaint
    list $status $printed [llength [split [string trimright $complaint \n] \n]]
} -result {1 {} 1}

test loop-6.3 {a missing loop file fails with one line} -body {
    run_apart $folder [list [info nameofexecutable] loop/study.tcl run [file join $folder none.tcl]]
} -match glob -result {1 {} {loop: cannot read */build/tests/loop/none.tcl
}}

cleanupTests
