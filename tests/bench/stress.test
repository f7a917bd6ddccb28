source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches post stress.tcl]
source [file join $root benches stress stress.tcl]

set folder [file join $root build tests stress]
file delete -force $folder
file mkdir $folder
set cases [file join $root tests cases stress]
set planted [file join $cases planted.record]
set ranked [file join $cases ranked.record]

proc figures_of {path} {
    ::stress::post::figures [::stress::post::read_record $path]
}

proc row_of {figures name} {
    foreach row [dict get $figures table] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no device $name in the table"
}

proc outside_of {figures name} {
    format %.6f [expr {[dict get [row_of $figures $name] outside] * 1e9}]
}

proc order_of {figures} {
    lmap row [dict get $figures table] {dict get $row name}
}

# a copy with the device lines, the cases and the net columns in reverse order
proc reversed_record {source target} {
    set head {}
    set devices {}
    set blocks {}
    foreach line [split [string trimright [read_file $source]] \n] {
        if {[string match "device = *" $line]} {
            lappend devices $line
        } elseif {[string match "case = *" $line]} {
            lappend blocks [list $line]
        } elseif {[llength $blocks] == 0} {
            lappend head $line
        } else {
            lset blocks end [linsert [lindex $blocks end] end $line]
        }
    }
    set lines [concat $head [lreverse $devices]]
    foreach block [lreverse $blocks] {
        set names [lrange [lindex $block 1] 2 end]
        set order [list 0 {*}[lreverse [lrange [lsearch -all $names *] 1 end]]]
        lappend lines [lindex $block 0] "columns = [join [lmap index $order {lindex $names $index}]]"
        foreach row [lrange $block 2 end] {
            lappend lines [join [lmap index $order {lindex $row $index}]]
        }
    }
    write_text $target "[join $lines \n]\n"
}

# a copy with the lines that match pattern left out, and lines added after the header
proc edited_record {source target pattern {added {}}} {
    set lines {}
    foreach line [split [string trimright [read_file $source]] \n] {
        if {[regexp $pattern $line]} {
            continue
        }
        lappend lines $line
        if {[string match "periods = *" $line]} {
            lappend lines {*}$added
        }
    }
    write_text $target "[join $lines \n]\n"
}

proc run_script {run} {
    run_apart $run [list env SIGNOFF_DIR=$run [info nameofexecutable] benches/post/stress.tcl]
}

# limits, planted on plateaus of 2 ns with 1 ns ramps

# the plateau and the part of each ramp above 1.95 V, 2 + 2 (0.01/1.96) ns
test stress-1.1 {an nfet at V_GS 1.96 V is outside} -body {
    outside_of [figures_of $planted] XN1
} -result {2.010204}

test stress-1.2 {an nfet at V_GS 1.94 V is inside} -body {
    set row [row_of [figures_of $planted] XN2]
    list [format %.4f [dict get $row vgs]] [outside_of [figures_of $planted] XN2]
} -result {1.9400 0.000000}

# the source is the upper diffusion, at vdd, so V_GS reads negative
test stress-1.3 {a pfet at V_GS -2.0 V is outside} -body {
    set figures [figures_of $planted]
    set row [row_of $figures XP1]
    list [format %.4f [dict get $row vgs]] [format %.4f [dict get $row vds]] \
        [outside_of $figures XP1] [dict get $row case]
} -result {-2.0000 -1.8000 2.050000 low_minus}

test stress-1.4 {a pfet at V_GS -1.9 V is inside} -body {
    set figures [figures_of $planted]
    list [format %.4f [dict get [row_of $figures XP2] vgs]] [outside_of $figures XP2]
} -result {-1.9000 0.000000}

test stress-1.5 {an nfet with V_BS 0.31 V forward is outside, 0.29 V inside} -body {
    set figures [figures_of $planted]
    list [format %.4f [dict get [row_of $figures XF1] vbs]] [outside_of $figures XF1] \
        [format %.4f [dict get [row_of $figures XF2] vbs]] [outside_of $figures XF2]
} -result {0.3100 2.064516 0.2900 0.000000}

# the bulk sits under the source at vdd, 2 + 2 (0.01/0.11) ns for XW1
test stress-1.6 {a pfet with V_BS -0.11 V forward is outside, -0.09 V inside} -body {
    set figures [figures_of $planted]
    list [format %.4f [dict get [row_of $figures XW1] vbs]] [outside_of $figures XW1] \
        [format %.4f [dict get [row_of $figures XW2] vbs]] [outside_of $figures XW2]
} -result {-0.1100 2.181818 -0.0900 0.000000}

test stress-1.7 {a pulse in each of two periods counts once} -body {
    set record [::stress::post::read_record $planted]
    lassign [dict get $record cases high_plus] columns rows
    lassign [::stress::post::window $rows 2e-7 2e-7 2 high_plus] cut bounds
    set device [lindex [dict get $record device_list] 0]
    list [dict get $device name] \
        [format %.6f [expr {[dict get [::stress::post::judge_case $device $columns $cut $bounds] outside] * 1e9}]]
} -result {XN1 2.010204}

test stress-1.8 {the script prints the table and both figures} -body {
    set run [file join $folder script]
    file mkdir $run
    file copy -force $planted [file join $run stress.record]
    lassign [run_script $run] status printed complaint
    set lines [split [string trim $printed] \n]
    list $status $complaint [lindex $lines 1 0] [lrange [lindex $lines 1] end-1 end] [lrange $lines end-1 end]
} -result {0 {} XW1 {low_minus tt} {{outside_ns = 2.181818} {oxide_v = 2}}}

# ranking

test stress-2.1 {longer outside first, then more oxide voltage} -body {
    order_of [figures_of $ranked]
} -result {XB XA XD XC}

test stress-2.2 {the same ranking from a record in reverse order} -body {
    order_of [figures_of [reversed_record $ranked [file join $folder reversed.record]]]
} -result {XB XA XD XC}

# records

test stress-3.1 {a garbled number} -body {
    figures_of [file join $cases garbled.record]
} -returnCodes error -match glob -result {stress: g1 '1.96000.00e+00' is not a finite number (line 20 of */garbled.record)}

test stress-3.2 {a device line left out} -body {
    figures_of [edited_record $planted [file join $folder dropped.record] {^device = XP2 }]
} -returnCodes error -match glob -result {stress: */dropped.record names 7 devices, its devices line 8}

test stress-3.3 {a device whose nets have no voltages} -body {
    figures_of [edited_record $planted [file join $folder unsaved.record] {^devices = } \
                    {{devices = 9} {device = XF3 nfet vdd vss vss b9}}]
} -returnCodes error -match glob -result {stress: case high_plus of */unsaved.record has no voltage of b9, the b of device XF3}

test stress-3.4 {a missing record} -body {
    figures_of [file join $folder none.record]
} -returnCodes error -match glob -result {stress: no record at */build/tests/stress/none.record}

test stress-3.5 {the script fails on a missing record} -body {
    set run [file join $folder empty_run]
    file mkdir $run
    lassign [run_script $run] status printed complaint
    list $status $printed [string match "stress: no record at *stress.record*" $complaint]
} -result {1 {} 1}

test stress-3.6 {a case left out} -body {
    set text [read_file $planted]
    figures_of [write_text [file join $folder three.record] [string range $text 0 [string first "case = low_minus" $text]-1]]
} -returnCodes error -match glob -result {stress: no case low_minus in */three.record}

test stress-3.7 {samples that begin after the window} -body {
    figures_of [edited_record $planted [file join $folder late.record] {^(1\.9|2\.0)0+e-07 }]
} -returnCodes error -result {stress: case high_plus covers 2.5e-07 to 6e-07 s, not the window 2e-07 to 6e-07 s}

# device matching and deck

test stress-4.1 {extracted devices take their schematic names} -body {
    set devices [::stress::match [::stress::schematic_devices [file join $cases schematic.spice]] \
                     [dict get [::stress::extracted_devices [file join $cases extracted.spice]] devices]]
    lmap device $devices {list [dict get $device name] [dict get $device extracted]}
} -result {{XB/XN1 X2} {XB/XN2 X1} {XB/XP1 X0} {XB/XP2 X3}}

test stress-4.2 {an extracted device with no schematic partner is refused} -body {
    ::stress::match [::stress::schematic_devices [file join $cases schematic.spice]] \
        [dict get [::stress::extracted_devices [file join $cases orphan.spice]] devices]
} -returnCodes error -result {stress: extracted device X6 nfet w=1.000 l=0.150 d=b g=a s=vss b=vss has no schematic partner}

test stress-4.4 {a low-threshold nfet is judged as an nfet under its schematic name} -body {
    set devices [::stress::match [::stress::schematic_devices [file join $cases schematic_lvt.spice]] \
                     [dict get [::stress::extracted_devices [file join $cases extracted_lvt.spice]] devices]]
    lmap device $devices {list [dict get $device name] [dict get $device kind] [dict get $device extracted]}
} -result {{XS/XD nfet X0} {XS/XG nfet X1}}

test stress-4.5 {a device of a model the bench does not know is refused} -body {
    ::stress::extracted_devices [file join $cases extracted_nokit.spice]
} -returnCodes error -match glob -result {stress: X1 is a nokit_fet, which the bench does not judge (line 4 of *extracted_nokit.spice)}

test stress-4.3 {the deck saves the device nets and nothing more} -body {
    set extracted [::stress::extracted_devices [file join $cases extracted.spice]]
    set nets [lsort -unique [concat {*}[lmap device [dict get $extracted devices] {dict values [dict get $device pins]}]]]
    set deck [::stress::deck header.spice extracted.spice high_plus $nets [dict get $extracted ports]]
    list [regexp -all -line -inline {^\.save .*$} $deck] [regexp -line -inline {^wrdata .*$} $deck]
} -result {{{.save v(a) v(b) v(vdd) v(vss) v(xdut.xb_mid)}} {{wrdata voltages.txt v(a) v(b) v(vdd) v(vss) v(xdut.xb_mid)}}}

cleanupTests
