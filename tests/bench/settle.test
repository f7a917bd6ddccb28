source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches post settle.tcl]

set folder [file join $root build tests settle]
file delete -force $folder
file mkdir $folder
set cases [file join $root tests cases settle]

# the three entries of one end as {case vin d output}. long_track is
# gain (vin - 0.8 d), track sits settling (V at the input) off it and
# long_transfer sits transfer off track.
proc end_lines {gain vin code settling transfer} {
    set long_track [expr {$gain * ($vin - 0.8 * $code)}]
    set track [expr {$long_track + $gain * $settling}]
    set long_transfer [expr {$track - $gain * $transfer}]
    list [list track $vin $code $track] [list long_track $vin $code $long_track] \
        [list long_transfer $vin $code $long_transfer]
}

# both ends at 0.75 V with d opposite to vin
proc both_ends {gain positive negative} {
    concat [end_lines $gain 0.75 -1 {*}$positive] [end_lines $gain -0.75 1 {*}$negative]
}

proc write_record {name lines} {
    set text "reference = 0.8\n"
    foreach line $lines {
        lassign $line case vin code output
        append text "case = $case\n" [format "vin = %.16e\ncode = %.10e\noutput = %.16e\n" $vin $code $output]
    }
    write_text [file join $::folder $name] $text
}

proc figures_of {name lines} {
    set figures [::settle::figures [::settle::read_record [write_record $name $lines]]]
    dict map {key value} $figures {format %.6f $value}
}

proc run_script {run} {
    run_apart $run [list env SIGNOFF_DIR=$run [info nameofexecutable] benches/post/settle.tcl]
}

# known answers

# g = 0.95. at the positive end the step is 0.75 + 0.8 = 1.55 V, so
# long_track reads 0.95 * 1.55 = 1.4725; track is 28.5 uV over it (30 uV at
# the input) and long_transfer 9.5 uV under track (10 uV). at the negative
# end track is 19 uV over -1.4725 (20 uV) and long_transfer 38 uV under
# track (40 uV). settling_uv comes from the positive end and
# transfer_settling_uv from the negative end.
test settle-1.1 {hand values at both ends} -body {
    set record [::settle::read_record [write_text [file join $folder hand.record] \
"reference = 8.0000000000e-01
case = track
vin = 7.500000000e-01
code = -1.0000000000e+00
output = 1.4725285
case = long_track
vin = 7.500000000e-01
code = -1.0000000000e+00
output = 1.4725
case = long_transfer
vin = 7.500000000e-01
code = -1.0000000000e+00
output = 1.472519
case = track
vin = -7.500000000e-01
code = 1.0000000000e+00
output = -1.472481
case = long_track
vin = -7.500000000e-01
code = 1.0000000000e+00
output = -1.4725
case = long_transfer
vin = -7.500000000e-01
code = 1.0000000000e+00
output = -1.472519
"]]
    dict map {key value} [::settle::figures $record] {format %.6f $value}
} -result {settling_uv 30.000000 transfer_settling_uv 40.000000}

test settle-1.2 {a bench whose sense flips reads the same figures} -body {
    figures_of flipped.record [both_ends -0.95 {30e-6 10e-6} {20e-6 40e-6}]
} -result {settling_uv 30.000000 transfer_settling_uv 40.000000}

# limit

test settle-2.1 {49.9 uV, under the 50 uV row} -body {
    figures_of under.record [both_ends 0.95 {49.9e-6 1e-6} {10e-6 1e-6}]
} -result {settling_uv 49.900000 transfer_settling_uv 1.000000}

test settle-2.2 {50.1 uV, over the 50 uV row} -body {
    figures_of over.record [both_ends 0.95 {10e-6 1e-6} {50.1e-6 1e-6}]
} -result {settling_uv 50.100000 transfer_settling_uv 1.000000}

# worst end

test settle-3.1 {the larger settling error at the positive end} -body {
    figures_of positive.record [both_ends 0.95 {40e-6 5e-6} {-25e-6 5e-6}]
} -result {settling_uv 40.000000 transfer_settling_uv 5.000000}

test settle-3.2 {the larger settling error at the negative end} -body {
    figures_of negative.record [both_ends 0.95 {25e-6 5e-6} {-40e-6 5e-6}]
} -result {settling_uv 40.000000 transfer_settling_uv 5.000000}

test settle-3.3 {transfer settling from the positive end, track settling from the negative} -body {
    figures_of split_positive.record [both_ends 0.95 {10e-6 35e-6} {20e-6 -15e-6}]
} -result {settling_uv 20.000000 transfer_settling_uv 35.000000}

test settle-3.4 {transfer settling from the negative end, track settling from the positive} -body {
    figures_of split_negative.record [both_ends 0.95 {20e-6 -15e-6} {10e-6 35e-6}]
} -result {settling_uv 20.000000 transfer_settling_uv 35.000000}

# file order

test settle-4.1 {the negative end first} -body {
    figures_of negative_first.record [concat [end_lines 0.95 -0.75 1 20e-6 40e-6] \
        [end_lines 0.95 0.75 -1 30e-6 10e-6]]
} -result {settling_uv 30.000000 transfer_settling_uv 40.000000}

test settle-4.2 {the cases interleaved and reversed} -body {
    set lines [both_ends 0.95 {30e-6 10e-6} {20e-6 40e-6}]
    figures_of interleaved.record [lmap index {5 2 4 1 3 0} {lindex $lines $index}]
} -result {settling_uv 30.000000 transfer_settling_uv 40.000000}

# ends

test settle-5.1 {d of the same sign as vin} -body {
    figures_of same_sign.record [concat [end_lines 0.95 0.75 1 10e-6 10e-6] \
        [end_lines 0.95 -0.75 1 10e-6 10e-6]]
} -returnCodes error -result {settle: at the positive end d = +1 is not opposite in sign to vin 0.75 V}

test settle-5.2 {vin within 1e-6 V of the track vin is the same end} -body {
    set lines [both_ends 0.95 {10e-6 10e-6} {10e-6 10e-6}]
    lset lines 4 1 [expr {-0.75 + 0.9e-6}]
    figures_of close_vin.record $lines
} -result {settling_uv 10.000000 transfer_settling_uv 10.000000}

test settle-5.3 {vin more than 1e-6 V from the track vin} -body {
    set lines [both_ends 0.95 {10e-6 10e-6} {10e-6 10e-6}]
    lset lines 4 1 [expr {-0.75 + 1.1e-6}]
    figures_of far_vin.record $lines
} -returnCodes error -result {settle: at the negative end the long_track vin -0.7499989 V is more than 1e-6 V from the track vin -0.75 V}

test settle-5.4 {d that differs within an end} -body {
    set lines [both_ends 0.95 {10e-6 10e-6} {10e-6 10e-6}]
    lset lines 2 2 1
    figures_of mixed_code.record $lines
} -returnCodes error -result {settle: at the positive end the long_transfer line has d = +1 and the track line d = -1}

test settle-5.5 {a missing long_transfer line} -body {
    figures_of missing.record [lrange [both_ends 0.95 {10e-6 10e-6} {10e-6 10e-6}] 0 4]
} -returnCodes error -result {settle: no long_transfer line at the negative end (vin < 0)}

test settle-5.6 {a third line for one end} -body {
    set lines [both_ends 0.95 {10e-6 10e-6} {10e-6 10e-6}]
    figures_of third.record [linsert $lines 3 {track 0.4 -1 1.14}]
} -returnCodes error -result {settle: a second track line at the positive end}

test settle-5.7 {a line at vin = 0} -body {
    set lines [both_ends 0.95 {10e-6 10e-6} {10e-6 10e-6}]
    lset lines 1 1 0.0
    figures_of zero_vin.record $lines
} -returnCodes error -result {settle: a long_track line with vin = 0 is at neither end}

test settle-5.8 {a long_track output of 0 leaves the gain undecided} -body {
    set lines [both_ends 0.95 {10e-6 10e-6} {10e-6 10e-6}]
    lset lines 1 3 0.0
    figures_of flat.record $lines
} -returnCodes error -result {settle: the long_track output at the positive end is 0 for a step of 1.55 V, so the gain is undecided}

# record

test settle-6.1 {a garbled number} -body {
    ::settle::read_record [file join $cases garbled_number.record]
} -returnCodes error -match glob -result {settle: output '-1.4725OO0000e+00' is not a finite number (line 21 of */garbled_number.record)}

test settle-6.2 {a missing file} -body {
    ::settle::read_record [file join $folder none.record]
} -returnCodes error -match glob -result {settle: no record at */build/tests/settle/none.record}

test settle-6.3 {a case of the droop bench} -body {
    ::settle::read_record [write_text [file join $folder droop_case.record] \
        "reference = 0.8\ncase = normal\nvin = 0.75\ncode = -1\noutput = 1.4725\n"]
} -returnCodes error -match glob -result {settle: case 'normal' is not track, long_track or long_transfer (line 2 of */droop_case.record)}

test settle-6.4 {a record dictionary without long_transfer} -body {
    ::settle::figures {reference 0.8 track {} long_track {}}
} -returnCodes error -result {settle: the record has no long_transfer}

test settle-6.5 {a track group cut short by a long_track group} -body {
    ::settle::read_record [write_text [file join $folder short.record] \
        "reference = 0.8\ncase = track\nvin = 0.75\ncode = -1\ncase = long_track\nvin = 0.75\ncode = -1\noutput = 1.4725\n"]
} -returnCodes error -match glob -result {settle: the track group of line 2 is cut short, a case line comes where its output line is due (line 5 of */short.record)}

# whole script

test settle-7.1 {a good record prints the two figures} -body {
    set run [file join $folder good]
    file mkdir $run
    file rename [write_record settle.record [both_ends 0.95 {30e-6 10e-6} {20e-6 40e-6}]] $run
    run_script $run
} -result {0 {settling_uv = 30
transfer_settling_uv = 40
} {}}

test settle-7.2 {a bad record prints one error line and no figure} -body {
    set run [file join $folder bad]
    file mkdir $run
    file copy [file join $cases garbled_number.record] [file join $run settle.record]
    run_script $run
} -match glob -result {1 {} {settle: output '-1.4725OO0000e+00' is not a finite number (line 21 of */bad/settle.record)
}}

test settle-7.3 {a run folder without a record} -body {
    set run [file join $folder absent]
    file mkdir $run
    run_script $run
} -match glob -result {1 {} {settle: no record at */absent/settle.record
}}

test settle-7.4 {the script fails without SIGNOFF_DIR} -body {
    run_apart $folder [list env -u SIGNOFF_DIR [info nameofexecutable] benches/post/settle.tcl]
} -result {1 {} {settle: SIGNOFF_DIR is not set
}}

test settle-7.5 {sourcing the script defines procedures and runs nothing} -body {
    set child [interp create]
    $child eval [list source [file join $root benches post settle.tcl]]
    set names [lsort [$child eval {info procs ::settle::*}]]
    interp delete $child
    expr {"::settle::figures" in $names && "::settle::read_record" in $names}
} -result 1

cleanupTests
