source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches post sndr.tcl]

set folder [file join $root build tests sndr]
file delete -force $folder
file mkdir $folder

set pi [expr {acos(-1.0)}]

# sum of a sin(2 pi k n / N + phase) over {k a phase} of tones. k n is taken
# mod N first, so sin gets a small argument at large n.
proc synthetic {points tones} {
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set value 0.0
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * (($bin * $n) % $points) / $points + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# white Gaussian noise by Box-Muller from Tcl's own seeded rand
proc gaussian {count sigma seed} {
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {$sigma * sqrt(-2.0 * log(rand()))}]
        set angle [expr {2.0 * $::pi * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

proc added {first second} {
    lmap one $first other $second {expr {$one + $other}}
}

# amplitude of a tone so many dB under the signal of 0.5
proc below {dbc} {
    expr {0.5 * 10.0 ** (-$dbc / 20.0)}
}

proc record_lines {points bin osr samples} {
    set lines [list "points = $points" "bin = $bin" "osr = $osr"]
    foreach sample $samples {
        lappend lines "sample = [format %.17g $sample]"
    }
    return $lines
}

proc write_lines {name lines} {
    write_text [file join $::folder $name] "[join $lines \n]\n"
}

proc write_record {name points bin osr samples} {
    write_lines $name [record_lines $points $bin $osr $samples]
}

proc figures_of {name points bin osr samples} {
    ::sndr::figures [::sndr::read_record [write_record $name $points $bin $osr $samples]]
}

proc sndr_of {name tones {points 4096} {bin 7} {osr 64}} {
    dict get [figures_of $name $points $bin $osr [synthetic $points $tones]] sndr_db
}

# the script as signoff starts it, from the project root, with stdout and
# stderr apart
proc run_script {run args} {
    run_apart $run [list env SIGNOFF_DIR=$run [info nameofexecutable] benches/post/sndr.tcl {*}$args]
}

# white noise

# under Hann the signal's three bins carry A^2 N^2 (1/16 + 2/64) and each
# noise bin sigma^2 N 3/8 on average, so M noise bins give
#   SNR = (3 A^2 N^2 / 32) / (3 M sigma^2 N / 8) = A^2 N / (4 M sigma^2)
# osr 2 leaves bins 3 to 1024 less the signal's three, M = 1019. neighbouring
# Hann bins correlate, and one draw still spreads about 0.2 dB (one sigma).
test sndr-1.1 {a sine in white noise against the hand SNR} -body {
    set noise [gaussian 4096 1e-3 1]
    set figures [figures_of noise.record 4096 7 2 [added [synthetic 4096 {7 0.5 0.0}] $noise]]
    set hand [expr {10.0 * log10(0.5 ** 2 * 4096 / (4.0 * 1019 * 1e-3 ** 2))}]
    list [dict get $figures top_bin] [format %.2f $hand] \
        [expr {abs([dict get $figures sndr_db] - $hand) < 0.5}]
} -result {1024 54.00 1}

test sndr-1.2 {the signal power of a sine and the noise of one tone} -body {
    set figures [figures_of powers.record 4096 7 64 [synthetic 4096 [list 7 0.5 0.0 13 0.25 0.0]]]
    list [format %.6g [dict get $figures signal_power]] [format %.6g [dict get $figures noise_power]] \
        [format %.6f [dict get $figures sndr_db]] [dict get $figures top_bin]
} -result {393216 98304 6.020600 32}

# limit

# a lone coherent tone of amplitude B at bin 13 spreads over bins 12 to 14
# as the signal does over 6 to 8, so the figure is 20 log10(A / B) exactly
test sndr-2.1 {a tone at -74.05 dBc reads 74.05 dB, over the 74 dB row} -body {
    set figure [sndr_of over.record [list 7 0.5 0.0 13 [below 74.05] 0.0]]
    list [expr {$figure > 74}] [expr {abs($figure - 74.05) < 0.01}]
} -result {1 1}

test sndr-2.2 {a tone at -73.95 dBc reads 73.95 dB, under the 74 dB row} -body {
    set figure [sndr_of under.record [list 7 0.5 0.0 13 [below 73.95] 0.0]]
    list [expr {$figure < 74}] [expr {abs($figure - 73.95) < 0.01}]
} -result {1 1}

# band edges

# a tone of -70 dBc puts 4/6 of its power in its own bin and 1/6 in each
# neighbour. a floor tone of -100 dBc at bin 13 keeps the noise above zero
# when nothing else counts, and a tone whose counted share is s reads
#   -10 log10(s 1e-7 + 1e-10) dB
# 100.0000 with none of it, 77.7555 with one side bin (s = 1/6),
# 70.7866 with two bins (s = 5/6) and 69.9957 with all three.
proc edge_of {name bin} {
    format %.4f [sndr_of $name [list 7 0.5 0.0 13 [below 100] 0.0 $bin [below 70] 0.0]]
}

test sndr-3.1 {a third harmonic at bin 21 counts in full} -body {
    set figure [sndr_of harmonic.record [list 7 0.5 0.0 13 [below 100] 0.0 21 [below 70] 0.0]]
    list [format %.4f $figure] [expr {abs($figure - 70) < 0.05}]
} -result {69.9957 1}

# bins 33 to 35 all lie past the band, so only a wrongly counted bin 33 would
# show
test sndr-3.2 {a tone at bin 34 does not count, so bin 33 is left out} -body {
    edge_of bin34.record 34
} -result 100.0000

# of bins 32 to 34 only the lower side bin 32 counts. it checks both sides
# of the edge: with 33 counted it would read 70.7866, with 32 left out 100.
test sndr-3.3 {a tone at bin 33 counts in bin 32 alone} -body {
    edge_of bin33.record 33
} -result 77.7555

test sndr-3.4 {a tone at bin 32 counts in bins 31 and 32} -body {
    edge_of bin32.record 32
} -result 70.7866

test sndr-3.5 {a tone at bin 31 counts in full} -body {
    edge_of bin31.record 31
} -result 69.9957

# bins 0 to 2 are all left out, so only a wrongly counted bin 2 would show
test sndr-3.6 {a tone at bin 1 does not count, so bin 2 is left out} -body {
    edge_of bin1.record 1
} -result 100.0000

# of bins 1 to 3 only the upper side bin 3 counts
test sndr-3.7 {a tone at bin 2 counts in bin 3 alone} -body {
    edge_of bin2.record 2
} -result 77.7555

test sndr-3.8 {a tone at bin 3 counts in bins 3 and 4} -body {
    edge_of bin3.record 3
} -result 70.7866

# start phase

test sndr-4.1 {the figure holds over the start phase of the sine} -body {
    set figures [lmap phase {0.0 0.37 1.1 1.5707963 2.6 3.9 5.7} {
        sndr_of phase.record [list 7 0.5 $phase 19 [below 74] 0.4]
    }]
    set spread [expr {[tcl::mathfunc::max {*}$figures] - [tcl::mathfunc::min {*}$figures]}]
    list [format %.4f [lindex $figures 0]] [expr {$spread < 0.01}]
} -result {74.0000 1}

# samples

test sndr-5.1 {a record of +1 and -1 as the loop writes it} -body {
    set lines [list "points = 64" "bin = 5" "osr = 2"]
    foreach sample [synthetic 64 {5 0.5 0.0}] {
        lappend lines [expr {$sample >= 0 ? "sample = 1" : "sample = -1"}]
    }
    set figures [::sndr::figures [::sndr::read_record [write_lines ones.record $lines]]]
    list [dict get $figures top_bin] [expr {[dict get $figures sndr_db] > 0}]
} -result {16 1}

test sndr-5.2 {number forms that are read and ones that are refused} -body {
    set read [lmap text {1 -1 +1 010 .5 5. -1.302334478e+00 +2E3 1e-999} {
        ::sndr::sample_value $text
    }]
    set refused [lmap text {nan NaN inf -Inf 1e999 0x10 {} 1,5} {
        catch {::sndr::sample_value $text} message
        set message
    }]
    list $read $refused
} -result {{1.0 -1.0 1.0 10.0 0.5 5.0 -1.302334478 2000.0 0.0} {{sndr: sample 'nan' is not a finite number} {sndr: sample 'NaN' is not a finite number} {sndr: sample 'inf' is not a finite number} {sndr: sample '-Inf' is not a finite number} {sndr: sample '1e999' is not a finite number} {sndr: sample '0x10' is not a finite number} {sndr: sample '' is not a finite number} {sndr: sample '1,5' is not a finite number}}}

# record errors

set small [record_lines 64 5 2 [synthetic 64 {5 0.5 0.0 11 0.01 0.0}]]

test sndr-6.1 {one sample short} -body {
    ::sndr::read_record [write_lines short.record [lrange $small 0 end-1]]
} -returnCodes error -match glob -result {sndr: 63 samples in */short.record, points is 64}

test sndr-6.2 {one sample over} -body {
    ::sndr::read_record [write_lines over.record [concat $small {{sample = 0.5}}]]
} -returnCodes error -match glob -result {sndr: 65 samples in */over.record, points is 64}

test sndr-6.3 {a garbled sample} -body {
    ::sndr::read_record [write_lines garbled.record [lreplace $small 7 7 {sample = 4.9999x0000e-01}]]
} -returnCodes error -match glob -result {sndr: sample '4.9999x0000e-01' is not a finite number (line 8 of */garbled.record)}

test sndr-6.4 {a nan sample} -body {
    ::sndr::read_record [write_lines nan.record [lreplace $small 9 9 {sample = nan}]]
} -returnCodes error -match glob -result {sndr: sample 'nan' is not a finite number (line 10 of */nan.record)}

test sndr-6.5 {a missing osr line} -body {
    ::sndr::read_record [write_lines no_osr.record [lreplace $small 2 2]]
} -returnCodes error -match glob -result {sndr: no osr line in */no_osr.record}

test sndr-6.6 {an unknown key} -body {
    ::sndr::read_record [write_lines unknown.record [linsert $small 3 {rate = 1e6}]]
} -returnCodes error -match glob -result {sndr: 'rate = 1e6' is not a points, bin, osr or sample line (line 4 of */unknown.record)}

test sndr-6.7 {a repeated key} -body {
    ::sndr::read_record [write_lines repeated.record [linsert $small 3 {osr = 2}]]
} -returnCodes error -match glob -result {sndr: a second osr line (line 4 of */repeated.record)}

test sndr-6.8 {a line that is not key = value} -body {
    ::sndr::read_record [write_lines stray.record [linsert $small 3 {Index   sample}]]
} -returnCodes error -match glob -result {sndr: 'Index   sample' is not a points, bin, osr or sample line (line 4 of */stray.record)}

test sndr-6.9 {a header line after the samples} -body {
    ::sndr::read_record [write_lines late.record [concat [lrange $small 1 end] [lrange $small 0 0]]]
} -returnCodes error -match glob -result {sndr: the points line comes after the samples (line 67 of */late.record)}

test sndr-6.10 {a signal bin that reaches bin 3} -body {
    ::sndr::read_record [write_record low.record 4096 4 64 [lrepeat 4096 1.0]]
} -returnCodes error -match glob -result {sndr: bin 4 is below 5, so the signal would take bin 3 (line 2 of */low.record)}

test sndr-6.11 {a signal bin whose upper side is the band's last bin} -body {
    ::sndr::read_record [write_record high.record 4096 31 64 [lrepeat 4096 1.0]]
} -returnCodes error -match glob -result {sndr: bin 31 is above 30, so the signal would take bin 32 of a band that ends at bin 32 (line 2 of */high.record)}

test sndr-6.12 {points that is not a power of two} -body {
    ::sndr::read_record [write_record ninety_six.record 96 7 2 [lrepeat 96 1.0]]
} -returnCodes error -match glob -result {sndr: points 96 is not a power of two of at least 64 (line 1 of */ninety_six.record)}

test sndr-6.13 {an osr that does not divide the record into a whole band} -body {
    ::sndr::read_record [write_record three.record 4096 7 3 [lrepeat 4096 1.0]]
} -returnCodes error -match glob -result {sndr: osr 3 does not divide 4096 points into a whole band, N / (2 osr) = 4096 / 6 (line 3 of */three.record)}

test sndr-6.14 {a missing file} -body {
    ::sndr::read_record [file join $folder none.record]
} -returnCodes error -match glob -result {sndr: no record at */build/tests/sndr/none.record}

test sndr-6.15 {an empty file} -body {
    ::sndr::read_record [write_text [file join $folder empty.record] ""]
} -returnCodes error -match glob -result {sndr: */empty.record is empty}

test sndr-6.16 {header values out of range or not whole} -body {
    lmap arguments {{check_points 32} {check_points 4096.0} {band_top 4096 1}
                    {band_top 4096 x} {check_bin 7.5 4096 64} {check_bin -7 4096 64}} {
        catch {::sndr::[lindex $arguments 0] {*}[lrange $arguments 1 end]} message
        set message
    }
} -result {{sndr: points 32 is not a power of two of at least 64} {sndr: points '4096.0' is not a whole number} {sndr: osr 1 is below 2} {sndr: osr 'x' is not a whole number} {sndr: bin '7.5' is not a whole number} {sndr: bin -7 is below 5, so the signal would take bin -8}}

test sndr-6.17 {a record dictionary without samples} -body {
    ::sndr::figures {points 4096 bin 7 osr 64}
} -returnCodes error -result {sndr: the record has no samples}

# undecided figures

test sndr-7.1 {a pure sine leaves the noise at zero and the figure undecided} -body {
    figures_of pure.record 4096 7 64 [synthetic 4096 {7 0.5 0.0}]
} -returnCodes error -match glob -result {sndr: the noise bins 3 to 32 hold * of the signal power, so the SNDR is undecided}

test sndr-7.2 {a record without the sine is an error} -body {
    figures_of flat.record 4096 7 64 [synthetic 4096 {13 0.5 0.0}]
} -returnCodes error -result {sndr: the signal bins 6 to 8 hold nothing, so the record carries no sine at bin 7}

test sndr-7.3 {a record of zeros is an error} -body {
    figures_of zeros.record 64 5 2 [lrepeat 64 0.0]
} -returnCodes error -result {sndr: the signal bins 4 to 6 hold nothing, so the record carries no sine at bin 5}

# whole script

test sndr-8.1 {a good record prints one line} -body {
    set run [file join $folder good]
    file mkdir $run
    file rename [write_record sndr.record 4096 7 64 [synthetic 4096 [list 7 0.5 0.0 13 [below 74.05] 0.0]]] $run
    lassign [run_script $run] status printed complaint
    list $status [regexp -all -inline {[^\n]+} $printed] \
        [regexp {^sndr_db = (\S+)\n$} $printed -> value] [format %.4f $value] $complaint
} -result {0 {{sndr_db = 74.05}} 1 74.0500 {}}

test sndr-8.2 {a record path given as an argument} -body {
    set path [write_record argument.record 4096 7 64 [synthetic 4096 [list 7 0.5 0.0 13 0.005 0.0]]]
    run_tclsh [file join $root benches post sndr.tcl] $path
} -result {0 {sndr_db = 40}}

test sndr-8.3 {a bad record prints one error line and no figure} -body {
    set run [file join $folder bad]
    file mkdir $run
    file rename [write_record sndr.record 4096 4 64 [lrepeat 4096 1.0]] $run
    run_script $run
} -match glob -result {1 {} {sndr: bin 4 is below 5, so the signal would take bin 3 (line 2 of */bad/sndr.record)
}}

test sndr-8.4 {a run folder without a record} -body {
    set run [file join $folder absent]
    file mkdir $run
    run_script $run
} -match glob -result {1 {} {sndr: no record at */absent/sndr.record
}}

test sndr-8.5 {the script fails with one line without SIGNOFF_DIR} -body {
    run_apart $folder [list env -u SIGNOFF_DIR [info nameofexecutable] benches/post/sndr.tcl]
} -result {1 {} {sndr: SIGNOFF_DIR is not set and no record path was given
}}

test sndr-8.6 {a zero-noise record fails with one line} -body {
    set run [file join $folder pure]
    file mkdir $run
    file rename [write_record sndr.record 4096 7 64 [synthetic 4096 {7 0.5 0.0}]] $run
    lassign [run_script $run] status printed complaint
    list $status $printed [llength [split [string trimright $complaint \n] \n]] \
        [string match {sndr: the noise bins 3 to 32 hold * of the signal power, so the SNDR is undecided} [string trim $complaint]]
} -result {1 {} 1 1}

test sndr-8.7 {sourcing the script defines procedures and runs nothing} -body {
    set child [interp create]
    $child eval [list source [file join $root benches post sndr.tcl]]
    set names [lsort [$child eval {info procs ::sndr::*}]]
    interp delete $child
    expr {"::sndr::figures" in $names && "::sndr::read_record" in $names && "::sndr::powers" in $names}
} -result 1

cleanupTests
