source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches post offset.tcl]

set folder [file join $root build tests offset]
file delete -force $folder
file mkdir $folder
set cases [file join $root tests cases offset]

# one cycle per code at a constant vin, output = gain (vin - 0.8 d) + offset
proc cycles {gain offset vin codes} {
    lmap code $codes {
        list $vin $code [expr {$gain * ($vin - 0.8 * $code) + $offset}]
    }
}

proc write_record {name cycles} {
    set lines [list "reference = 0.8"]
    foreach cycle $cycles {
        lassign $cycle vin code output
        lappend lines "case = cycle" [format "vin = %.16e" $vin] [format "code = %.10e" $code] \
            [format "output = %.16e" $output]
    }
    write_text [file join $::folder $name] "[join $lines \n]\n"
}

proc figures_of {name cycles} {
    set figures [::offset::figures [::offset::read_record [write_record $name $cycles]]]
    dict map {key value} $figures {format %.6f $value}
}

proc run_script {run} {
    run_apart $run [list env SIGNOFF_DIR=$run [info nameofexecutable] benches/post/offset.tcl]
}

# known answers

# g = 0.9 and c = 0.45 mV at vin = 0. the outputs are -0.72 + c at d = +1 and
# 0.72 + c at d = -1, so g = 1.44 / 1.6 = 0.9 and the offset is
# 0.45 mV / 0.9 = 0.5 mV
test offset-1.1 {an offset of 0.5 mV at vin = 0} -body {
    figures_of zero.record [cycles 0.9 0.45e-3 0.0 {1 -1 1 -1}]
} -result {offset_mv 0.500000 gain 0.900000}

# the mean output gains 0.9 * 0.25 V, which the mean vin takes back out
test offset-1.2 {the same offset at vin = 0.25 V} -body {
    figures_of constant.record [cycles 0.9 0.45e-3 0.25 {1 -1 -1 1}]
} -result {offset_mv 0.500000 gain 0.900000}

test offset-1.3 {a negative offset keeps its sign} -body {
    figures_of negative.record [cycles 0.9 [expr {-0.7e-3 * 0.9}] 0.0 {1 -1}]
} -result {offset_mv -0.700000 gain 0.900000}

# c = 0.5 mV * g with g = -0.9 is still 0.5 mV at the input
test offset-1.4 {a bench whose sense flips} -body {
    figures_of flipped.record [cycles -0.9 [expr {0.5e-3 * -0.9}] 0.0 {1 -1}]
} -result {offset_mv 0.500000 gain -0.900000}

# limit

test offset-2.1 {0.999 mV, inside the 1 mV row} -body {
    figures_of inside.record [cycles 0.9 [expr {0.999e-3 * 0.9}] 0.0 {1 -1}]
} -result {offset_mv 0.999000 gain 0.900000}

test offset-2.2 {1.001 mV, past the 1 mV row} -body {
    figures_of past.record [cycles 0.9 [expr {1.001e-3 * 0.9}] 0.0 {1 -1}]
} -result {offset_mv 1.001000 gain 0.900000}

test offset-2.3 {-1.001 mV, past the -1 mV row} -body {
    figures_of past_low.record [cycles 0.9 [expr {-1.001e-3 * 0.9}] 0.0 {1 -1}]
} -result {offset_mv -1.001000 gain 0.900000}

# codes and gain

test offset-3.1 {codes that do not balance} -body {
    figures_of unbalanced.record [cycles 0.9 0.45e-3 0.0 {1 -1 1}]
} -returnCodes error -result {offset: the codes do not balance, 2 cycles at d = +1 and 1 at d = -1}

test offset-3.2 {codes all at d = -1} -body {
    figures_of one_code.record [cycles 0.9 0.45e-3 0.0 {-1 -1}]
} -returnCodes error -result {offset: the codes do not balance, 0 cycles at d = +1 and 2 at d = -1}

test offset-3.3 {outputs that do not follow d leave the gain undecided} -body {
    figures_of still.record {{0.0 1 0.25} {0.0 -1 0.25}}
} -returnCodes error -result {offset: the mean outputs at d = +1 and d = -1 are equal, so the gain is undecided}

test offset-3.4 {a record dictionary without cycles} -body {
    ::offset::figures {reference 0.8}
} -returnCodes error -result {offset: the record has no cycle}

# record

test offset-4.1 {a garbled number} -body {
    ::offset::read_record [file join $cases garbled_number.record]
} -returnCodes error -match glob -result {offset: output '7.2O45000000e-01' is not a finite number (line 9 of */garbled_number.record)}

test offset-4.2 {a missing file} -body {
    ::offset::read_record [file join $folder none.record]
} -returnCodes error -match glob -result {offset: no record at */build/tests/offset/none.record}

test offset-4.3 {an empty file} -body {
    ::offset::read_record [write_text [file join $folder empty.record] ""]
} -returnCodes error -match glob -result {offset: */empty.record is empty}

test offset-4.4 {cycles without a reference} -body {
    ::offset::read_record [write_text [file join $folder bare.record] \
        "case = cycle\nvin = 0\ncode = 1\noutput = -0.72\ncase = cycle\nvin = 0\ncode = -1\noutput = 0.72\n"]
} -returnCodes error -match glob -result {offset: no reference line in */bare.record}

# whole script

test offset-5.1 {a good record prints the two figures} -body {
    set run [file join $folder good]
    file mkdir $run
    file rename [write_record offset.record [cycles 0.9 [expr {-0.7e-3 * 0.9}] 0.1 {1 -1}]] $run
    run_script $run
} -result {0 {offset_mv = -0.7
gain = 0.9
} {}}

test offset-5.2 {a bad record prints one error line and no figure} -body {
    set run [file join $folder bad]
    file mkdir $run
    file rename [write_record offset.record [cycles 0.9 0.45e-3 0.0 {1 1 -1}]] $run
    run_script $run
} -result {1 {} {offset: the codes do not balance, 2 cycles at d = +1 and 1 at d = -1
}}

test offset-5.3 {a run folder without a record} -body {
    set run [file join $folder absent]
    file mkdir $run
    run_script $run
} -match glob -result {1 {} {offset: no record at */absent/offset.record
}}

test offset-5.4 {the script fails without SIGNOFF_DIR} -body {
    run_apart $folder [list env -u SIGNOFF_DIR [info nameofexecutable] benches/post/offset.tcl]
} -result {1 {} {offset: SIGNOFF_DIR is not set
}}

test offset-5.5 {sourcing the script defines procedures and runs nothing} -body {
    set child [interp create]
    $child eval [list source [file join $root benches post offset.tcl]]
    set names [lsort [$child eval {info procs ::offset::*}]]
    interp delete $child
    expr {"::offset::figures" in $names && "::offset::read_record" in $names}
} -result 1

cleanupTests
