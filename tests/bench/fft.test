source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches post fft.tcl]

set folder [file join $root build tests fft]
file delete -force $folder
file mkdir $folder
set cases [file join $root tests cases fft]

# dc + nyquist (-1)^n + a sin(2 pi k n / N) for each {k a} of tones. k n is
# taken mod N first, so sin gets a small argument at large n.
proc synthetic {points dc nyquist tones} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set value [expr {$dc + ($n % 2 ? -$nyquist : $nyquist)}]
        foreach {bin amplitude} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * (($bin * $n) % $points) / $points)}]
        }
        lappend samples $value
    }
    return $samples
}

# amplitude of a tone so many dB under the fundamental of 0.8
proc below {dbc} {
    expr {0.8 * 10.0 ** (-$dbc / 20.0)}
}

# 17 digits by default so the hand values hold to 1e-6 dB
proc write_record {name points bin samples {digits %.16e}} {
    set lines [list "points = $points" "bin = $bin"]
    foreach sample $samples {
        lappend lines "sample = [format $digits $sample]"
    }
    write_text [file join $::folder $name] "[join $lines \n]\n"
}

proc rounded {figures {digits %.6f}} {
    dict map {key value} $figures {
        if {$key eq "spur_bin"} {
            set value
        } else {
            format $digits $value
        }
    }
}

proc figures_of {name points bin samples} {
    rounded [::fft::figures [::fft::read_record [write_record $name $points $bin $samples]]]
}

# the script as signoff starts it, from the project root, with stdout and
# stderr apart
proc run_script {run} {
    run_apart $run [list env SIGNOFF_DIR=$run [info nameofexecutable] benches/post/fft.tcl]
}

# known answers

# N = 256, J = 53. a sine of amplitude A reads N A / 2 at its bin, the term
# at N/2 reads N a and the dc reads N dc:
#   bin 0     256 * 1.6      = 409.6   left out
#   bin 53    256 * 0.8 / 2  = 102.4   signal
#   bin 106   256 * 8e-5 / 2 = 0.01024 hd2 = 20 log10(0.01024 / 102.4) = -80 dBc
#   bin 97    256 * 8e-4 / 2 = 0.1024  hd3, 159 folds to 256 - 159, -60 dBc
#   bin 128   256 * 1e-4     = 0.0256  20 log10(102.4 / 0.0256) = 72.0412 dB
# so the third harmonic sets the SFDR at 60 dB
set harmonics {106 8e-5 159 8e-4}

test fft-1.1 {dc, harmonics and a small term at N/2 against the hand values} -body {
    figures_of known.record 256 53 [synthetic 256 1.6 1e-4 [list 53 0.8 {*}$harmonics]]
} -result {sfdr_db 60.000000 hd2_dbc -80.000000 hd3_dbc -60.000000 spur_bin 97}

# a term of 4e-3 at N/2 reads 256 * 4e-3 = 1.024, 40 dB under the signal,
# although it is 46 dB under it in amplitude
test fft-1.2 {the term at N/2 is the largest spur and sets the SFDR} -body {
    figures_of nyquist.record 256 53 [synthetic 256 1.6 4e-3 [list 53 0.8 {*}$harmonics]]
} -result {sfdr_db 40.000000 hd2_dbc -80.000000 hd3_dbc -60.000000 spur_bin 128}

# with bin 0 counted, the SFDR would be 20 log10(102.4 / 2048) = -26.0206 dB
test fft-1.3 {a dc term far above everything does not set the SFDR} -body {
    figures_of dc.record 256 53 [synthetic 256 8.0 0.0 [list 53 0.8 106 [below 90] 159 [below 100]]]
} -result {sfdr_db 90.000000 hd2_dbc -90.000000 hd3_dbc -100.000000 spur_bin 106}

test fft-1.4 {the harmonics are read where they fold} -body {
    list [::fft::folded_bin 2 53 256] [::fft::folded_bin 3 53 256] \
        [::fft::folded_bin 2 821 4096] [::fft::folded_bin 3 821 4096] [::fft::folded_bin 5 3 8]
} -result {106 97 1642 1633 1}

test fft-1.5 {magnitudes of a constant record} -body {
    ::fft::magnitudes {1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6}
} -result {12.8 0.0 0.0 0.0 0.0}

# limit

set quiet {106 0.8e-5 159 0.8e-6}

test fft-2.1 {a spur at -74.99 dBc reads 74.99 dB, under the 75 dB row} -body {
    set figures [::fft::figures [::fft::read_record \
        [write_record under.record 256 53 [synthetic 256 1.6 0.0 [list 53 0.8 7 [below 74.99] {*}$quiet]]]]]
    list [rounded $figures] [expr {[dict get $figures sfdr_db] < 75}]
} -result {{sfdr_db 74.990000 hd2_dbc -100.000000 hd3_dbc -120.000000 spur_bin 7} 1}

test fft-2.2 {a spur at -75.01 dBc reads 75.01 dB, over the 75 dB row} -body {
    set figures [::fft::figures [::fft::read_record \
        [write_record over.record 256 53 [synthetic 256 1.6 0.0 [list 53 0.8 7 [below 75.01] {*}$quiet]]]]]
    list [rounded $figures] [expr {[dict get $figures sfdr_db] > 75}]
} -result {{sfdr_db 75.010000 hd2_dbc -100.000000 hd3_dbc -120.000000 spur_bin 7} 1}

# largest spur

test fft-3.1 {the larger of two spurs at the lower bin sets the SFDR} -body {
    figures_of lower.record 256 53 [synthetic 256 1.6 0.0 [list 53 0.8 7 [below 62] 91 [below 64] {*}$quiet]]
} -result {sfdr_db 62.000000 hd2_dbc -100.000000 hd3_dbc -120.000000 spur_bin 7}

test fft-3.2 {the larger of two spurs at the higher bin sets the SFDR} -body {
    figures_of higher.record 256 53 [synthetic 256 1.6 0.0 [list 53 0.8 7 [below 64] 91 [below 62] {*}$quiet]]
} -result {sfdr_db 62.000000 hd2_dbc -100.000000 hd3_dbc -120.000000 spur_bin 91}

# undecided figures

test fft-4.1 {a largest spur of zero leaves the SFDR undecided} -body {
    ::fft::largest_spur {4.0 2.0 0.0 0.0 0.0} 1
} -returnCodes error -result {fft: every bin but the signal is zero, so the SFDR is undecided}

test fft-4.2 {a record with nothing at the signal bin is an error} -body {
    ::fft::figures [::fft::read_record [write_record flat.record 256 53 [lrepeat 256 1.6]]]
} -returnCodes error -result {fft: the signal bin 53 is zero}

# a square wave at bin 1 holds only the odd harmonics
test fft-4.3 {a second harmonic of zero leaves hd2 undecided} -body {
    ::fft::figures [::fft::read_record [write_record square.record 8 1 {1 1 1 1 -1 -1 -1 -1}]]
} -returnCodes error -result {fft: harmonic 2 at bin 2 is zero, so hd2_dbc is undecided}

# long record

# 2 * 821 = 1642 stays, 3 * 821 = 2463 folds to 4096 - 2463 = 1633. the
# samples carry ngspice's ten digits, which moves the figures by about 2e-7 dB.
test fft-5.1 {N = 4096 at bin 821} -body {
    set samples [synthetic 4096 1.6 1e-4 [list 821 0.8 1642 [below 80] 2463 [below 70]]]
    rounded [::fft::figures [::fft::read_record [write_record long.record 4096 821 $samples %.9e]]] %.5f
} -result {sfdr_db 70.00000 hd2_dbc -80.00000 hd3_dbc -70.00000 spur_bin 1633}

# record errors

test fft-6.1 {a missing file} -body {
    ::fft::read_record [file join $folder none.record]
} -returnCodes error -match glob -result {fft: no record at */build/tests/fft/none.record}

test fft-6.2 {an empty file} -body {
    ::fft::read_record [write_text [file join $folder empty.record] ""]
} -returnCodes error -match glob -result {fft: */empty.record is empty}

test fft-6.3 {a garbled number} -body {
    ::fft::read_record [file join $cases garbled_number.record]
} -returnCodes error -match glob -result {fft: sample '8.0000x0000e-01' is not a finite number (line 5 of */garbled_number.record)}

test fft-6.4 {a nan sample} -body {
    ::fft::read_record [file join $cases nan_sample.record]
} -returnCodes error -match glob -result {fft: sample 'nan' is not a finite number (line 7 of */nan_sample.record)}

test fft-6.5 {a missing points line} -body {
    ::fft::read_record [file join $cases missing_points.record]
} -returnCodes error -match glob -result {fft: no points line in */missing_points.record}

test fft-6.6 {a missing bin line} -body {
    ::fft::read_record [file join $cases missing_bin.record]
} -returnCodes error -match glob -result {fft: no bin line in */missing_bin.record}

test fft-6.7 {a repeated bin line} -body {
    ::fft::read_record [file join $cases repeated_bin.record]
} -returnCodes error -match glob -result {fft: a second bin line (line 3 of */repeated_bin.record)}

test fft-6.8 {a header after the first samples} -body {
    ::fft::read_record [file join $cases late_header.record]
} -returnCodes error -match glob -result {fft: the points line comes after the samples (line 5 of */late_header.record)}

test fft-6.9 {a line of another form} -body {
    ::fft::read_record [file join $cases stray_line.record]
} -returnCodes error -match glob -result {fft: 'Index   sample' is not a points, bin or sample line (line 3 of */stray_line.record)}

test fft-6.10 {one sample short} -body {
    ::fft::read_record [write_record short.record 256 53 [lrange [synthetic 256 1.6 0.0 {53 0.8}] 1 end]]
} -returnCodes error -match glob -result {fft: 255 samples in */short.record, points is 256}

test fft-6.11 {one sample over} -body {
    ::fft::read_record [write_record long_by_one.record 8 3 [lrepeat 9 1.0]]
} -returnCodes error -match glob -result {fft: 9 samples in */long_by_one.record, points is 8}

test fft-6.12 {an even bin} -body {
    ::fft::read_record [write_record even.record 256 52 [lrepeat 256 1.0]]
} -returnCodes error -match glob -result {fft: bin 52 is even and shares the factor 4 with 256 points (line 2 of */even.record)}

test fft-6.13 {a bin sharing a larger factor with N} -body {
    ::fft::read_record [write_record shared.record 256 96 [lrepeat 256 1.0]]
} -returnCodes error -match glob -result {fft: bin 96 is even and shares the factor 32 with 256 points (line 2 of */shared.record)}

test fft-6.14 {points that is not a power of two} -body {
    ::fft::read_record [write_record ninety_six.record 96 7 [lrepeat 96 1.0]]
} -returnCodes error -match glob -result {fft: points 96 is not a power of two of at least 8 (line 1 of */ninety_six.record)}

test fft-6.15 {bins out of range and points too few or not whole} -body {
    lmap arguments {{check_bin 0 256} {check_bin 128 256} {check_bin 53.0 256}
                    {check_points 4} {check_points 2.56e+02} {check_points -8}} {
        catch {::fft::[lindex $arguments 0] {*}[lrange $arguments 1 end]} message
        set message
    }
} -result {{fft: bin 0 is outside 1 to 127} {fft: bin 128 is outside 1 to 127} {fft: bin '53.0' is not an integer} {fft: points 4 is not a power of two of at least 8} {fft: points '2.56e+02' is not an integer} {fft: points -8 is not a power of two of at least 8}}

test fft-6.16 {samples that are not finite numbers} -body {
    lmap text {inf -Inf 1e999 NaN 0x10 {} 1,5} {
        catch {::fft::sample_value $text} message
        set message
    }
} -result {{fft: sample 'inf' is not a finite number} {fft: sample '-Inf' is not a finite number} {fft: sample '1e999' is not a finite number} {fft: sample 'NaN' is not a finite number} {fft: sample '0x10' is not a finite number} {fft: sample '' is not a finite number} {fft: sample '1,5' is not a finite number}}

test fft-6.17 {ngspice's number forms and leading zeros are read as decimal} -body {
    lmap text {-1.302334478e+00 -3.285803032e-03 010 .5 5. +2E3 1e-999} {
        ::fft::sample_value $text
    }
} -result {-1.302334478 -0.003285803032 10.0 0.5 5.0 2000.0 0.0}

test fft-6.18 {a record with leading zeros in its header} -body {
    set record [::fft::read_record [write_text [file join $folder zeros.record] \
        "points = 0008\nbin = 03\n[join [lrepeat 8 {sample = 1.0}] \n]\n"]]
    list [dict get $record points] [dict get $record bin]
} -result {8 3}

# folding

test fft-7.1 {a harmonic that folds onto bin 0} -body {
    ::fft::folded_bin 256 53 256
} -returnCodes error -result {fft: harmonic 256 of bin 53 folds onto bin 0}

test fft-7.2 {a harmonic that folds onto the signal bin} -body {
    ::fft::folded_bin 255 53 256
} -returnCodes error -result {fft: harmonic 255 of bin 53 folds onto the signal bin}

test fft-7.3 {arguments are checked at the door} -body {
    lmap arguments {{folded_bin x 53 256} {folded_bin 1 53 256} {folded_bin 2 52 256}
                    {magnitudes {1 2 3 4 5 6}} {magnitudes {1 2 3 4 5 6 7 abc}}} {
        catch {::fft::[lindex $arguments 0] {*}[lrange $arguments 1 end]} message
        set message
    }
} -result {{fft: harmonic 'x' is not an integer} {fft: harmonic 1 is below 2} {fft: bin 52 is even and shares the factor 4 with 256 points} {fft: 6 samples, not a power of two of at least 8} {fft: sample 'abc' is not a finite number}}

test fft-7.4 {a record dictionary without samples} -body {
    ::fft::figures {points 256 bin 53}
} -returnCodes error -result {fft: the record has no samples}

# whole script

test fft-8.1 {a good record prints the three figures} -body {
    set run [file join $folder good]
    file mkdir $run
    file rename [write_record fft.record 256 53 [synthetic 256 1.6 1e-4 [list 53 0.8 {*}$harmonics]]] $run
    lassign [run_script $run] status printed complaint
    set values [lmap {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $printed] {
        format "%s %.6f" $name $value
    }]
    list $status [llength [split [string trim $printed] \n]] $values $complaint
} -result {0 3 {{sfdr_db 60.000000} {hd2_dbc -80.000000} {hd3_dbc -60.000000}} {}}

# 20 log10(102.4 / 0.0256) = 72.04119983, and harmonics of 1e-5 and 3e-5 at
# -98.06179974 and -88.51937465 dBc, none of them round
test fft-8.2 {figures that are not round are printed with ten digits} -body {
    set run [file join $folder digits]
    file mkdir $run
    file rename [write_record fft.record 256 53 [synthetic 256 1.6 1e-4 {53 0.8 106 1e-5 159 3e-5}]] $run
    lassign [run_script $run] status printed
    list $status $printed
} -result {0 {sfdr_db = 72.04119983
hd2_dbc = -98.06179974
hd3_dbc = -88.51937465
}}

test fft-8.3 {a bad record prints one error line and no figure} -body {
    set run [file join $folder bad]
    file mkdir $run
    file rename [write_record fft.record 256 52 [lrepeat 256 1.0]] $run
    run_script $run
} -match glob -result {1 {} {fft: bin 52 is even and shares the factor 4 with 256 points (line 2 of */bad/fft.record)
}}

test fft-8.4 {a run folder without a record} -body {
    set run [file join $folder absent]
    file mkdir $run
    run_script $run
} -match glob -result {1 {} {fft: no record at */absent/fft.record
}}

test fft-8.5 {the script fails without SIGNOFF_DIR} -body {
    set here [pwd]
    cd $root
    set status [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] benches/post/fft.tcl 2>@1} output]
    cd $here
    list $status $output
} -match glob -result {1 {fft: SIGNOFF_DIR is not set*}}

test fft-8.6 {sourcing the script defines procedures and runs nothing} -body {
    set child [interp create]
    $child eval [list source [file join $root benches post fft.tcl]]
    set names [lsort [$child eval {info procs ::fft::*}]]
    interp delete $child
    expr {"::fft::figures" in $names && "::fft::read_record" in $names}
} -result 1

cleanupTests
