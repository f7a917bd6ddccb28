source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches post pedestal.tcl]

set folder [file join $root build tests pedestal]
file delete -force $folder
file mkdir $folder
set cases [file join $root tests cases pedestal]

# 17 levels from -0.8 to 0.8 V, d = +1 then -1 at each, with
# output = gain (vin - 0.8 d) + offset + bow vin^2
proc bowed {gain offset bow} {
    set cycles {}
    for {set step -8} {$step <= 8} {incr step} {
        set vin [expr {$step / 10.0}]
        foreach code {1 -1} {
            lappend cycles [list $vin $code [expr {$gain * ($vin - 0.8 * $code) + $offset + $bow * $vin * $vin}]]
        }
    }
    return $cycles
}

# adds error to the output of cycle index
proc disturbed {cycles index error} {
    lset cycles $index 2 [expr {[lindex $cycles $index 2] + $error}]
    return $cycles
}

proc write_record {name cycles {reference 0.8}} {
    set lines [list "reference = $reference"]
    foreach cycle $cycles {
        lassign $cycle vin code output
        lappend lines "case = cycle" [format "vin = %.16e" $vin] [format "code = %.10e" $code] \
            [format "output = %.16e" $output]
    }
    write_text [file join $::folder $name] "[join $lines \n]\n"
}

proc rounded {figures {digits %.6f}} {
    dict map {key value} $figures {format $digits $value}
}

proc figures_of {name cycles} {
    rounded [::pedestal::figures [::pedestal::read_record [write_record $name $cycles]]]
}

proc run_script {run} {
    run_apart $run [list env SIGNOFF_DIR=$run [info nameofexecutable] benches/post/pedestal.tcl]
}

# known answers

# the levels are symmetric about 0, so vin^2 is orthogonal to vin, and the
# codes balance at every level, so it is orthogonal to d as well. the fit
# keeps a = 1.1 and b = -0.88 and moves the constant to c + 0.24 k, because
# mean(vin^2) = 2 (1 + 4 + ... + 64) 0.01 / 17 = 0.24 V^2. what is left is
# k (vin^2 - 0.24), largest at the ends with 0.4 k:
#   0.4 * 1e-3 / 1.1 * 1e6 = 363.636364 uV
test pedestal-1.1 {a bow of 1e-3 against the hand value} -body {
    figures_of bowed.record [bowed 1.1 0.01 1e-3]
} -result {pedestal_uv 363.636364 gain 1.100000 dac_v 0.800000}

test pedestal-1.2 {the DAC term and a dc offset alone leave no pedestal} -body {
    set figures [::pedestal::figures [::pedestal::read_record [write_record flat.record [bowed 1.1 0.01 0.0]]]]
    list [expr {[dict get $figures pedestal_uv] < 1e-6}] [rounded [dict remove $figures pedestal_uv]]
} -result {1 {gain 1.100000 dac_v 0.800000}}

test pedestal-1.3 {a bench whose sense flips reads the same pedestal} -body {
    figures_of flipped.record [bowed -1.1 0.01 1e-3]
} -result {pedestal_uv 363.636364 gain -1.100000 dac_v 0.800000}

# limit

# k = 199.9e-6 * 1.1 / 0.4 and 200.1e-6 * 1.1 / 0.4
test pedestal-2.1 {a bow just under the 200 uV row} -body {
    figures_of under.record [bowed 1.1 0.01 [expr {199.9e-6 * 1.1 / 0.4}]]
} -result {pedestal_uv 199.900000 gain 1.100000 dac_v 0.800000}

test pedestal-2.2 {a bow just over the 200 uV row} -body {
    figures_of over.record [bowed 1.1 0.01 [expr {200.1e-6 * 1.1 / 0.4}]]
} -result {pedestal_uv 200.100000 gain 1.100000 dac_v 0.800000}

# largest residual

# an error e on one cycle at vin = -0.8 V. vin, d and 1 are orthogonal over
# the 34 cycles, with sums of squares 8.16, 34 and 34, so the cycle's own
# weight is 0.64 / 8.16 + 1 / 34 + 1 / 34 = 7/51. it keeps 44/51 of e and no
# other cycle gets more than 4/51 of it. the slope moves by -0.8 e / 8.16 and
# b by e / 34, so e = 1.02e-4 gives a residual of 88 uV, a = 1 - 1e-5 and
# b = -0.8 + 3e-6:
#   pedestal  88 / (1 - 1e-5)         = 88.000880 uV
#   dac_v     0.799997 / (1 - 1e-5)   = 0.800005 V
test pedestal-3.1 {one cycle's error at the first level sets the pedestal} -body {
    figures_of first.record [disturbed [bowed 1.0 0.01 0.0] 0 1.02e-4]
} -result {pedestal_uv 88.000880 gain 0.999990 dac_v 0.800005}

# at vin = 0.8 V the slope moves the other way, a = 1 + 1e-5:
#   pedestal  88 / (1 + 1e-5)         = 87.999120 uV
#   dac_v     0.799997 / (1 + 1e-5)   = 0.799989 V
test pedestal-3.2 {one cycle's error at the last level sets the pedestal} -body {
    figures_of last.record [disturbed [bowed 1.0 0.01 0.0] 32 1.02e-4]
} -result {pedestal_uv 87.999120 gain 1.000010 dac_v 0.799989}

# levels and fit

test pedestal-4.1 {a level without its d = -1 cycle} -body {
    figures_of unbalanced.record [lreplace [bowed 1.1 0.01 0.0] 23 23]
} -returnCodes error -result {pedestal: the codes at vin = 0.3 V do not balance, 1 at d = +1 and 0 at d = -1}

test pedestal-4.2 {vin within 1e-9 V of the level's first cycle is the same level} -body {
    set cycles [bowed 1.1 0.01 1e-3]
    lset cycles 22 0 [expr {0.3 + 0.9e-9}]
    format %.2f [dict get [figures_of near.record $cycles] pedestal_uv]
} -result 363.64

test pedestal-4.3 {vin 1.1e-9 V off the level's first cycle starts a new level} -body {
    set cycles [bowed 1.1 0.01 1e-3]
    lset cycles 23 0 [expr {0.3 + 1.1e-9}]
    figures_of apart.record $cycles
} -returnCodes error -result {pedestal: the codes at vin = 0.3 V do not balance, 1 at d = +1 and 0 at d = -1}

test pedestal-4.4 {every cycle at one level} -body {
    figures_of one_level.record {{0.3 1 -0.55} {0.3 -1 1.21}}
} -returnCodes error -result {pedestal: every cycle is at one vin level, 0.3 V, so the gain is undecided}

test pedestal-4.5 {two levels 2e-9 V apart leave the fit ill-conditioned} -body {
    figures_of close.record {{0.3 1 -0.55} {0.3 -1 1.21} {0.300000002 1 -0.55} {0.300000002 -1 1.21}}
} -returnCodes error -result {pedestal: the fit of output to vin, d and a constant is singular or ill-conditioned}

test pedestal-4.6 {an output that does not follow vin leaves the gain undecided} -body {
    figures_of still.record {{-0.5 1 0.25} {-0.5 -1 0.25} {0.5 1 0.25} {0.5 -1 0.25}}
} -returnCodes error -result {pedestal: the fitted gain is 0, so the pedestal is undecided}

test pedestal-4.7 {arguments are checked at the door} -body {
    lmap command {{solve {{1 0} {0 1}} {1 1}} {solve {{1 0 0} {0 0 0} {0 0 1}} {1 1 1}}
                  {fit {{0.1 0.5 0.2}}} {figures {reference 0.8}}} {
        catch {::pedestal::[lindex $command 0] {*}[lrange $command 1 end]} message
        set message
    }
} -result {{pedestal: the normal equations are not 3 by 3} {pedestal: the fit is singular, column 1 of the normal equations is zero} {pedestal: cycle entry '0.1 0.5 0.2' has d '0.5', not 1 or -1} {pedestal: the record has no cycle}}

# record

test pedestal-5.1 {ngspice's forms of code and free spaces around the equals sign} -body {
    set record [::pedestal::read_record [write_text [file join $folder forms.record] \
        "reference=0.8\ncase = cycle\nvin   =  -8.000000e-01\ncode=1.000000e+00\noutput = -1.750000e+00\n\tcase\t= cycle\n  vin= 8.000000e-01\ncode = -1\noutput =1.77  \n"]]
} -result {reference 0.8 cycle {{-0.8 1 -1.75} {0.8 -1 1.77}}}

test pedestal-5.2 {a missing file} -body {
    ::pedestal::read_record [file join $folder none.record]
} -returnCodes error -match glob -result {pedestal: no record at */build/tests/pedestal/none.record}

test pedestal-5.3 {a file of blanks} -body {
    ::pedestal::read_record [write_text [file join $folder blank.record] "  \n\n\t\n"]
} -returnCodes error -match glob -result {pedestal: */blank.record is empty}

test pedestal-5.4 {a garbled number} -body {
    ::pedestal::read_record [file join $cases garbled_number.record]
} -returnCodes error -match glob -result {pedestal: vin '8.00x000000e-01' is not a finite number (line 11 of */garbled_number.record)}

test pedestal-5.5 {a nan vin} -body {
    ::pedestal::read_record [file join $cases nan_vin.record]
} -returnCodes error -match glob -result {pedestal: vin 'nan' is not a finite number (line 7 of */nan_vin.record)}

test pedestal-5.6 {code of 0.5} -body {
    ::pedestal::read_record [file join $cases half_code.record]
} -returnCodes error -match glob -result {pedestal: code '5.0000000000e-01' is not +1 or -1 (line 8 of */half_code.record)}

test pedestal-5.7 {a vin line of two numbers} -body {
    ::pedestal::read_record [file join $cases two_numbers.record]
} -returnCodes error -match glob -result {pedestal: a vin line holds 2 numbers, not one (line 11 of */two_numbers.record)}

test pedestal-5.8 {a missing reference} -body {
    ::pedestal::read_record [file join $cases missing_reference.record]
} -returnCodes error -match glob -result {pedestal: no reference line in */missing_reference.record}

test pedestal-5.9 {a repeated reference} -body {
    ::pedestal::read_record [file join $cases repeated_reference.record]
} -returnCodes error -match glob -result {pedestal: a second reference line (line 2 of */repeated_reference.record)}

test pedestal-5.10 {a reference after the data} -body {
    ::pedestal::read_record [file join $cases late_reference.record]
} -returnCodes error -match glob -result {pedestal: the reference line comes after the data (line 9 of */late_reference.record)}

test pedestal-5.11 {a reference below 0} -body {
    ::pedestal::read_record [file join $cases negative_reference.record]
} -returnCodes error -match glob -result {pedestal: reference -8.0000000000e-01 is not above 0 (line 1 of */negative_reference.record)}

test pedestal-5.12 {a key of another bench} -body {
    ::pedestal::read_record [file join $cases stray_key.record]
} -returnCodes error -match glob -result {pedestal: 'sample = 1.0000000000e-02' is not a reference, case, vin, code or output line (line 13 of */stray_key.record)}

test pedestal-5.13 {a line of another form} -body {
    ::pedestal::read_record [file join $cases stray_line.record]
} -returnCodes error -match glob -result {pedestal: 'Index   vin              code             output' is not a reference, case, vin, code or output line (line 2 of */stray_line.record)}

test pedestal-5.14 {a reference and no cycles} -body {
    ::pedestal::read_record [write_text [file join $folder bare.record] "reference = 0.8\n"]
} -returnCodes error -match glob -result {pedestal: no cycle group in */bare.record}

test pedestal-5.15 {a group cut short by the end of the file} -body {
    ::pedestal::read_record [file join $cases short_end.record]
} -returnCodes error -match glob -result {pedestal: the cycle group is cut short, the file ends before its output line (line 14 of */short_end.record)}

test pedestal-5.16 {a group cut short by the next case line} -body {
    ::pedestal::read_record [file join $cases short_case.record]
} -returnCodes error -match glob -result {pedestal: the cycle group of line 6 is cut short, a case line comes where its code line is due (line 8 of */short_case.record)}

test pedestal-5.17 {output ahead of code} -body {
    ::pedestal::read_record [file join $cases swapped.record]
} -returnCodes error -match glob -result {pedestal: an output line where the code line of the cycle group is due (line 8 of */swapped.record)}

test pedestal-5.18 {a vin line with no case line before it} -body {
    ::pedestal::read_record [file join $cases vin_first.record]
} -returnCodes error -match glob -result {pedestal: a vin line with no case line before it (line 2 of */vin_first.record)}

test pedestal-5.19 {an unknown case name} -body {
    ::pedestal::read_record [file join $cases unknown_case.record]
} -returnCodes error -match glob -result {pedestal: case 'cycles' is not cycle (line 6 of */unknown_case.record)}

test pedestal-5.20 {a second output line after a whole group} -body {
    ::pedestal::read_record [write_text [file join $folder second_output.record] \
        "reference = 0.8\ncase = cycle\nvin = 0.8\ncode = 1\noutput = 0.01\noutput = 0.01\n"]
} -returnCodes error -match glob -result {pedestal: an output line with no case line before it (line 6 of */second_output.record)}

test pedestal-5.21 {a case line with no name} -body {
    ::pedestal::read_record [write_text [file join $folder no_name.record] \
        "reference = 0.8\ncase =\nvin = 0.8\ncode = 1\noutput = 0.01\n"]
} -returnCodes error -match glob -result {pedestal: case '' is not cycle (line 2 of */no_name.record)}

test pedestal-5.22 {a code line with no number} -body {
    ::pedestal::read_record [write_text [file join $folder no_code.record] \
        "reference = 0.8\ncase = cycle\nvin = 0.8\ncode =\noutput = 0.01\n"]
} -returnCodes error -match glob -result {pedestal: a code line holds 0 numbers, not one (line 4 of */no_code.record)}

# whole script

test pedestal-6.1 {a good record prints the three figures} -body {
    set run [file join $folder good]
    file mkdir $run
    file rename [write_record pedestal.record [bowed 1.1 0.01 1e-3]] $run
    run_script $run
} -result {0 {pedestal_uv = 363.6363636
gain = 1.1
dac_v = 0.8
} {}}

test pedestal-6.2 {a bad record prints one error line and no figure} -body {
    set run [file join $folder bad]
    file mkdir $run
    file copy [file join $cases half_code.record] [file join $run pedestal.record]
    run_script $run
} -match glob -result {1 {} {pedestal: code '5.0000000000e-01' is not +1 or -1 (line 8 of */bad/pedestal.record)
}}

test pedestal-6.3 {a run folder without a record} -body {
    set run [file join $folder absent]
    file mkdir $run
    run_script $run
} -match glob -result {1 {} {pedestal: no record at */absent/pedestal.record
}}

test pedestal-6.4 {the script fails without SIGNOFF_DIR} -body {
    run_apart $folder [list env -u SIGNOFF_DIR [info nameofexecutable] benches/post/pedestal.tcl]
} -result {1 {} {pedestal: SIGNOFF_DIR is not set
}}

test pedestal-6.5 {sourcing the script defines procedures and runs nothing} -body {
    set child [interp create]
    $child eval [list source [file join $root benches post pedestal.tcl]]
    set names [lsort [$child eval {info procs ::pedestal::*}]]
    interp delete $child
    expr {"::pedestal::figures" in $names && "::pedestal::read_record" in $names}
} -result 1

cleanupTests
