source [file join [file dirname [info script]] .. helpers.tcl]
lappend auto_path [file join $root sizer]
package require borsamp

set folder [file join $root build tests array]
file delete -force $folder
file mkdir $folder
set lib [file join $root benches lib]
set limits [file join $root signoff sampler.limits.toml]

# the deck at tt as signoff runs it, on a stand-in caparray given as text
proc run_array {name caparray} {
    set body [regsub -all -line {^\.include lib/} [read_file [file join $::root benches array.sp]] ".include $::lib/"]
    set deck [join [list "* array bench, $name" [::borsamp::model_header [corner_named $::limits tt]] \
        ".option reltol=1e-4" ".temp 27" $caparray $body] \n]
    ::borsamp::run_ngspice [file join $::folder $name] $deck
}

# ideal capacitors in fF: each side's cs, and loads to vss that the
# figures must not count
proc ideal_array {cs_p cs_n} {
    join [list ".subckt caparray islandp platep islandn platen vss" \
        "cp islandp platep ${cs_p}f" "cn islandn platen ${cs_n}f" \
        "c1 platep vss 100f" "c2 islandp vss 10f" "c3 platen vss 120f" "c4 islandn vss 12f" \
        "c5 platep platen 8f" "c6 islandp platen 2f" \
        ".ends caparray"] \n
}

proc figure {output name} {
    lindex [printed_values $output $name] 0
}

# the units as drawn at tt, from the kit's nominal density and edge term
set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
set side [dict get $sizes cs side]
set units [dict get $sizes cs units]
set reference [expr {$units * 1e15 * [mim_capacitance $side $side \
    [kit_cap_param sw_cap_mim_ca] [expr {[kit_cap_param sw_cap_mim_dw] * 1e6}]]}]

# the figures of one run, rounded so that a failure shows them
proc figures {output names digits} {
    lmap name $names {format %.${digits}f [figure $output $name]}
}

set high [format %.4f [expr {$reference + 13}]]
set low [format %.4f [expr {$reference - 7}]]

# hand values
# cs_error_pct: 100 * 13 / reference, the larger side in both orders
# side_mismatch_pct: 200 * 20 / (2 reference + 6)
set error [format %.4f [expr {100.0 * 13 / $reference}]]
set mismatch [format %.4f [expr {200.0 * 20 / (2 * $reference + 6)}]]

test array-1.1 {the reference is the sizer's nominal cs within 0.1 %} -body {
    within_pct [expr {$reference * 1e-15}] [dict get $sizes cs nominal] 0.1
} -result 1

test array-1.2 {side p larger: each side, the reference and the larger error} -body {
    set output [run_array p_high [ideal_array $high $low]]
    figures $output {cs_p_ff cs_n_ff reference_ff cs_error_pct side_mismatch_pct} 4
} -result [list $high $low [format %.4f $reference] $error $mismatch]

test array-1.3 {side n larger: the same error and mismatch} -body {
    set output [run_array n_high [ideal_array $low $high]]
    figures $output {cs_p_ff cs_n_ff cs_error_pct side_mismatch_pct} 4
} -result [list $low $high $error $mismatch]

# just past and just inside the rows' limits of 1 % and 0.1 %
test array-2.1 {1.01 % and 0.119 % read as such} -body {
    set output [run_array past [ideal_array [expr {$reference * 1.0101}] [expr {$reference * 1.0089}]]]
    figures $output {cs_error_pct side_mismatch_pct} 3
} -result {1.010 0.119}

test array-2.2 {0.99 % and 0.091 % read as such} -body {
    set output [run_array inside [ideal_array [expr {$reference * 0.9901}] [expr {$reference * 0.9910}]]]
    figures $output {cs_error_pct side_mismatch_pct} 3
} -result {0.990 0.091}

test array-3.1 {no caparray: the run fails} -body {
    run_array missing ""
} -returnCodes error -match glob -result {ngspice: *}

test array-3.2 {a caparray short of its vss port: the run fails} -body {
    run_array short [string map {"platen vss\n" "platen\n"} [ideal_array 1000 1000]]
} -returnCodes error -match glob -result {ngspice: *}

# stand-in for the row cs_error_pct, which Magic's extraction fails (a tool
# row of signoff/pending): it counts 84 aF/um2 from the met4 over each capm
# plate to the met3 under it, which the plate shields. one generator unit
# extracted alone gives that count, which the array loses once per unit.
proc unit_count {side} {
    set folder [file join $::folder unit]
    file mkdir $folder
    write_text [file join $folder unit.tcl] [join [list \
        "cellname create unit" "load unit" "snap internal" "box 0 0 0 0" \
        "magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w $side l $side" \
        "select top cell" "extract path ." "extract all" \
        "ext2spice lvs" "ext2spice cthresh 0" "ext2spice -o unit.spice" "quit -noprompt"] \n]
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc unit.tcl < /dev/null > unit.log 2>@1} message]
    cd $here
    if {$status} {
        error "magic: $message"
    }
    set text [read_file [file join $folder unit.spice]]
    if {![regexp -line {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $text -> upper lower]} {
        error "no unit in the extraction of one unit"
    }
    foreach {line first second value} [regexp -all -line -inline {^C\S+ (\S+) (\S+) ([0-9.e+-]+)f$} $text] {
        if {[lsort [list $first $second]] eq [lsort [list $upper $lower]]} {
            return $value
        }
    }
    error "no capacitance between the plates in the extraction of one unit"
}

# each side's units and its wiring between island and plate, in fF
proc extracted_side {path island plate} {
    set text [read_file $path]
    set units [llength [regexp -all -line -inline "^X\\S+ $island $plate sky130_fd_pr__cap_mim_m3_1 " $text]]
    set wiring 0.0
    foreach {line first second value} [regexp -all -line -inline {^C\S+ (\S+) (\S+) ([0-9.e+-]+)$} $text] {
        if {[lsort [list $first $second]] eq [lsort [list $island $plate]]} {
            set wiring [expr {$wiring + $value * 1e15}]
        }
    }
    list $units $wiring
}

test array-4.1 {the extracted array less Magic's count under each plate is the kit's units within 1 %} -body {
    set status [catch {
        exec make -s -C $root build/gds/caparray.gds 2>@1
        exec sh -c "cd [list $root] && signoff extract signoff/subcells.toml caparray" 2>@1
    } message]
    if {$status} {
        error "build or extraction failed: $message"
    }
    set count [unit_count $side]
    set path [file join $root build extracted caparray.spice]
    set result {}
    foreach {island plate} {islandp platep islandn platen} {
        lassign [extracted_side $path $island $plate] found wiring
        set corrected [expr {$reference + $wiring - $found * $count}]
        puts [format "array-4.1: %s %d units, %.2f fF between the plates, %.3f fF a unit counted by Magic, %.2f fF against %.2f fF" \
            $island $found $wiring $count $corrected $reference]
        lappend result $found [expr {abs($corrected / $reference - 1) < 0.01}]
    }
    set result
} -result [list $units 1 $units 1]

test array-4.2 {an extraction with no units of a side is seen} -body {
    set path [write_text [file join $folder empty.spice] ".subckt caparray islandp platep islandn platen vss\n.ends\n"]
    extracted_side $path islandp platep
} -result {0 0.0}

test array-4.3 {a missing extraction is an error} -body {
    extracted_side [file join $folder nothing.spice] islandp platep
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
