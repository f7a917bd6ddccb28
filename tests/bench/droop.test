source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches post droop.tcl]

set folder [file join $root build tests droop]
file delete -force $folder
file mkdir $folder
set cases [file join $root tests cases droop]

# the two entries of one end as {case vin d output}. normal is
# gain (vin - 0.8 d) and delayed sits droop (V at the input) under it.
proc end_lines {gain vin code droop} {
    set normal [expr {$gain * ($vin - 0.8 * $code)}]
    list [list normal $vin $code $normal] [list delayed $vin $code [expr {$normal - $gain * $droop}]]
}

proc both_ends {gain positive negative} {
    concat [end_lines $gain 0.75 -1 $positive] [end_lines $gain -0.75 1 $negative]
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
    set figures [::droop::figures [::droop::read_record [write_record $name $lines]]]
    dict map {key value} $figures {format %.6f $value}
}

proc run_script {run} {
    run_apart $run [list env SIGNOFF_DIR=$run [info nameofexecutable] benches/post/droop.tcl]
}

# known answers

# g = 1.05. at the positive end the step is 0.75 + 0.8 = 1.55 V, so normal
# reads 1.05 * 1.55 = 1.6275 and delayed is 21 uV under it (20 uV at the
# input). at the negative end delayed is 31.5 uV over -1.6275 (30 uV).
test droop-1.1 {hand values at both ends} -body {
    set record [::droop::read_record [write_text [file join $folder hand.record] \
"reference = 8.0000000000e-01
case = normal
vin = 7.500000000e-01
code = -1.0000000000e+00
output = 1.6275
case = delayed
vin = 7.500000000e-01
code = -1.0000000000e+00
output = 1.627479
case = normal
vin = -7.500000000e-01
code = 1.0000000000e+00
output = -1.6275
case = delayed
vin = -7.500000000e-01
code = 1.0000000000e+00
output = -1.6274685
"]]
    dict map {key value} [::droop::figures $record] {format %.6f $value}
} -result {droop_uv 30.000000}

test droop-1.2 {a bench whose sense flips reads the same droop} -body {
    figures_of flipped.record [both_ends -1.05 20e-6 -30e-6]
} -result {droop_uv 30.000000}

# the step is 0.5 - 0.8 = -0.3 V, so normal reads -0.315
test droop-1.3 {d of the same sign as vin} -body {
    figures_of same_sign.record [concat [end_lines 1.05 0.5 1 12e-6] [end_lines 1.05 -0.5 -1 8e-6]]
} -result {droop_uv 12.000000}

# limit

test droop-2.1 {49.9 uV, under the 50 uV row} -body {
    figures_of under.record [both_ends 1.05 49.9e-6 10e-6]
} -result {droop_uv 49.900000}

test droop-2.2 {50.1 uV, over the 50 uV row} -body {
    figures_of over.record [both_ends 1.05 10e-6 50.1e-6]
} -result {droop_uv 50.100000}

# worst end

test droop-3.1 {the larger droop at the positive end} -body {
    figures_of positive.record [both_ends 1.05 40e-6 -25e-6]
} -result {droop_uv 40.000000}

test droop-3.2 {the larger droop at the negative end} -body {
    figures_of negative.record [both_ends 1.05 25e-6 -40e-6]
} -result {droop_uv 40.000000}

# file order

test droop-4.1 {the negative end first} -body {
    figures_of negative_first.record [concat [end_lines 1.05 -0.75 1 30e-6] [end_lines 1.05 0.75 -1 20e-6]]
} -result {droop_uv 30.000000}

test droop-4.2 {delayed lines ahead of normal lines} -body {
    set lines [both_ends 1.05 20e-6 30e-6]
    figures_of reversed.record [lmap index {3 1 2 0} {lindex $lines $index}]
} -result {droop_uv 30.000000}

# ends

test droop-5.1 {vin more than 1e-6 V from the normal vin} -body {
    set lines [both_ends 1.05 10e-6 10e-6]
    lset lines 1 1 [expr {0.75 + 1.1e-6}]
    figures_of far_vin.record $lines
} -returnCodes error -result {droop: at the positive end the delayed vin 0.7500011 V is more than 1e-6 V from the normal vin 0.75 V}

test droop-5.2 {d that differs within an end} -body {
    set lines [both_ends 1.05 10e-6 10e-6]
    lset lines 3 2 -1
    figures_of mixed_code.record $lines
} -returnCodes error -result {droop: at the negative end the delayed line has d = -1 and the normal line d = +1}

test droop-5.3 {a missing delayed line} -body {
    figures_of missing.record [lrange [both_ends 1.05 10e-6 10e-6] 0 2]
} -returnCodes error -result {droop: no delayed line at the negative end (vin < 0)}

test droop-5.4 {a third line for one end} -body {
    figures_of third.record [linsert [both_ends 1.05 10e-6 10e-6] 2 {normal 0.4 -1 1.26}]
} -returnCodes error -result {droop: a second normal line at the positive end}

test droop-5.5 {vin equal to d times the reference leaves the gain undecided} -body {
    figures_of no_step.record [concat [end_lines 1.05 0.8 1 10e-6] [end_lines 1.05 -0.75 1 10e-6]]
} -returnCodes error -result {droop: the normal output at the positive end is 0 for a step of 0 V, so the gain is undecided}

# record

test droop-6.1 {a garbled number} -body {
    ::droop::read_record [file join $cases garbled_number.record]
} -returnCodes error -match glob -result {droop: output '1.62748.00000e+00' is not a finite number (line 9 of */garbled_number.record)}

test droop-6.2 {a missing file} -body {
    ::droop::read_record [file join $folder none.record]
} -returnCodes error -match glob -result {droop: no record at */build/tests/droop/none.record}

test droop-6.3 {an empty file} -body {
    ::droop::read_record [write_text [file join $folder empty.record] ""]
} -returnCodes error -match glob -result {droop: */empty.record is empty}

test droop-6.4 {a delayed group cut short by the end of the file} -body {
    ::droop::read_record [write_text [file join $folder short.record] \
        "reference = 0.8\ncase = normal\nvin = 0.75\ncode = -1\noutput = 1.6275\ncase = delayed\nvin = 0.75\n"]
} -returnCodes error -match glob -result {droop: the delayed group is cut short, the file ends before its code line (line 6 of */short.record)}

# whole script

test droop-7.1 {a good record prints the figure} -body {
    set run [file join $folder good]
    file mkdir $run
    file rename [write_record droop.record [both_ends 1.05 20e-6 30e-6]] $run
    run_script $run
} -result {0 {droop_uv = 30
} {}}

test droop-7.2 {a bad record prints one error line and no figure} -body {
    set run [file join $folder bad]
    file mkdir $run
    file rename [write_record droop.record [lrange [both_ends 1.05 10e-6 10e-6] 0 2]] $run
    run_script $run
} -result {1 {} {droop: no delayed line at the negative end (vin < 0)
}}

test droop-7.3 {a run folder without a record} -body {
    set run [file join $folder absent]
    file mkdir $run
    run_script $run
} -match glob -result {1 {} {droop: no record at */absent/droop.record
}}

test droop-7.4 {the script fails without SIGNOFF_DIR} -body {
    run_apart $folder [list env -u SIGNOFF_DIR [info nameofexecutable] benches/post/droop.tcl]
} -result {1 {} {droop: SIGNOFF_DIR is not set
}}

test droop-7.5 {sourcing the script defines procedures and runs nothing} -body {
    set child [interp create]
    $child eval [list source [file join $root benches post droop.tcl]]
    set names [lsort [$child eval {info procs ::droop::*}]]
    interp delete $child
    expr {"::droop::figures" in $names && "::droop::read_record" in $names}
} -result 1

cleanupTests
