source [file join [file dirname [info script]] .. helpers.tcl]

set folder [file join $root build tests coupling]
file delete -force $folder
file mkdir $folder

# the check run from the project root on two fixtures of tests/cases/coupling:
# exit status, stdout and stderr
proc check_netlists {name before after args} {
    set case [file join $::folder $name]
    file mkdir $case
    lassign [run_apart $case [list [info nameofexecutable] checks/coupling.tcl \
                                  tests/cases/coupling/$before.spice \
                                  tests/cases/coupling/$after.spice {*}$args]] status printed complaint
    list $status [string trimright $printed] [string trimright $complaint]
}

# the cells of the table's line for a pair, or an empty list
proc table_row {printed aggressor victim} {
    foreach line [split $printed \n] {
        if {[string index $line 0] ne "|"} {
            continue
        }
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lrange $cells 0 1] eq [list $aggressor $victim]} {
            return $cells
        }
    }
    return {}
}

proc total_line {printed victim} {
    foreach line [split $printed \n] {
        if {[string match "- $victim: *" $line]} {
            return $line
        }
    }
    return {}
}

proc last_line {printed} {
    lindex [split $printed \n] end
}

# sums
test coupling-1.1 {a hand sum over capacitors in both orders; couplings among aggressors, among victims and to other nets are left out} -body {
    check_netlists sum sum_before sum_after
} -result [list 0 [join {
    "# Coupling to the sampled nodes"
    ""
    "Before: tests/cases/coupling/sum_before.spice. After: tests/cases/coupling/sum_after.spice. Figures in fF; a pair grew when after is more than 1.5 times before."
    ""
    "| Aggressor | Victim | Before (fF) | After (fF) | After/before | Mark |"
    "|---|---|---|---|---|---|"
    "| s1 | islandp | 3.75 | 4.25 | 1.1333 |  |"
    "| s2e | sump | 1 | 1 | 1 |  |"
    ""
    "Totals from the listed aggressors:"
    ""
    "- islandp: 3.75 fF before, 4.25 fF after"
    "- islandn: 0 fF before, 0 fF after"
    "- sump: 1 fF before, 1 fF after"
    "- sumn: 0 fF before, 0 fF after"
    ""
    "Largest change: +0.5 fF, s1 to islandp."
} \n] {}]

test coupling-1.2 {the file written holds what was printed} -body {
    set out [file join $folder written out.md]
    lassign [check_netlists written sum_before sum_after build/tests/coupling/written/out.md] status printed
    list $status [expr {[string trimright [read_file $out]] eq $printed}]
} -result {0 1}

test coupling-1.3 {a file that cannot be written fails} -body {
    check_netlists unwritable sum_before sum_after build/tests/coupling/unwritable/absent/out.md
} -match glob -result {1 {} {coupling: cannot write build/tests/coupling/unwritable/absent/out.md: *}}

# growth
test coupling-2.1 {exactly 1.5 times, summed from two capacitors, is not marked} -body {
    table_row [lindex [check_netlists ratio_exact ratio_before ratio_after] 1] s1 islandp
} -result {s1 islandp 0.6 0.9 1.5 {}}

test coupling-2.2 {1.5001 times is marked} -body {
    table_row [lindex [check_netlists ratio_past ratio_before ratio_after] 1] s1b islandn
} -result {s1b islandn 0.6 0.90006 1.5001 grew}

test coupling-2.3 {growth from nothing is new and marked} -body {
    set printed [lindex [check_netlists new new_before new_after] 1]
    list [table_row $printed p1 sump] [total_line $printed sump]
} -result {{p1 sump 0 0.5 new grew} {- sump: 0 fF before, 0.5 fF after}}

test coupling-2.4 {a pair that shrinks or goes away is not marked} -body {
    set printed [lindex [check_netlists shrink shrink_before shrink_after] 1]
    list [table_row $printed s2e sumn] [table_row $printed xin_top islandn] \
        [table_row $printed xip_gate islandp]
} -result {{s2e sumn 4 1 0.25 {}} {xin_top islandn 1 0 0 {}} {xip_gate islandp 1 2 2 grew}}

test coupling-2.5 {a pair with no coupling in either netlist has no line} -body {
    table_row [lindex [check_netlists absent_pair sum_before sum_after] 1] s1 islandn
} -result {}

# largest change
test coupling-3.1 {the second pair grows most} -body {
    last_line [lindex [check_netlists largest_first largest_before largest_after_first] 1]
} -result {Largest change: +3 fF, s2n to sumn.}

test coupling-3.2 {the first pair grows most} -body {
    last_line [lindex [check_netlists largest_second largest_before largest_after_second] 1]
} -result {Largest change: +3 fF, s2p to sump.}

test coupling-3.3 {a fall larger than any growth is the largest change} -body {
    last_line [lindex [check_netlists largest_fall shrink_before shrink_after] 1]
} -result {Largest change: -3 fF, s2e to sumn.}

# refused netlists
test coupling-4.1 {a victim in neither netlist fails, naming the netlist before} -body {
    check_netlists no_victim no_victim_before no_victim_after
} -result {1 {} {coupling: no capacitor in tests/cases/coupling/no_victim_before.spice reaches sumn; a renamed net would read as no coupling}}

test coupling-4.2 {aggressors in neither netlist fail, all of them named} -body {
    check_netlists no_aggressor no_aggressor_before no_aggressor_after
} -result {1 {} {coupling: no capacitor in tests/cases/coupling/no_aggressor_before.spice reaches s2eb, xin_guard; a renamed net would read as no coupling}}

test coupling-4.9 {a net that only the netlist before reaches fails, naming the netlist after} -body {
    check_netlists renamed renamed_before renamed_after
} -result {1 {} {coupling: no capacitor in tests/cases/coupling/renamed_after.spice reaches p2dn; a renamed net would read as no coupling}}

test coupling-4.10 {a net that only the netlist after reaches fails, naming the netlist before} -body {
    check_netlists renamed_back renamed_after renamed_before
} -result {1 {} {coupling: no capacitor in tests/cases/coupling/renamed_after.spice reaches p2dn; a renamed net would read as no coupling}}

test coupling-4.3 {a missing file fails, before or after} -body {
    list [check_netlists missing_before missing sum_after] [check_netlists missing_after sum_before missing]
} -result [lrepeat 2 {1 {} {parasitics: cannot read tests/cases/coupling/missing.spice (run signoff extract)}}]

test coupling-4.4 {a garbled capacitor value fails} -body {
    check_netlists garbled sum_before garbled_value
} -result {1 {} {parasitics: 'C1 s1 islandp 1.5e-15fF' in tests/cases/coupling/garbled_value.spice is not a capacitor of two nets and a value in F}}

test coupling-4.5 {a value that reads as a double but is no capacitance fails} -body {
    check_netlists nan nan_value sum_after
} -result {1 {} {coupling: the capacitor from s1 to islandp in tests/cases/coupling/nan_value.spice is 'nan', not a finite value of 0 F or more}}

test coupling-4.6 {a netlist with no capacitor fails} -body {
    check_netlists no_capacitor sum_before no_capacitor
} -result {1 {} {parasitics: no capacitor in tests/cases/coupling/no_capacitor.spice}}

test coupling-4.7 {a folder given as a netlist fails} -body {
    set case [file join $folder folder]
    file mkdir $case
    lmap part [run_apart $case [list [info nameofexecutable] checks/coupling.tcl \
                                    tests/cases/coupling tests/cases/coupling/sum_after.spice]] {
        string trimright $part
    }
} -result {1 {} {coupling: tests/cases/coupling is a folder, not a netlist}}

set usage {coupling: usage: tclsh checks/coupling.tcl BEFORE AFTER [OUT]}
test coupling-4.8 {a wrong number of arguments is refused} -body {
    set script [file join $root checks coupling.tcl]
    lmap arguments [list {} [list a.spice] [list a.spice b.spice c.md d.md]] {
        run_tclsh $script {*}$arguments
    }
} -result [lrepeat 3 [list 1 $usage]]

# the extracted sampler
test coupling-5.1 {the extracted sampler against itself changes nowhere} -body {
    lassign [check_netlists sampler sampler sampler] status printed complaint
    set rows 0
    set unchanged 0
    foreach line [split $printed \n] {
        if {[regexp {^\| [a-z_0-9]+ \| [a-z]+ \| (\S+) \| (\S+) \| (\S+) \|  \|$} $line -> before after ratio]} {
            incr rows
            if {$before eq $after && $ratio eq "1"} {
                incr unchanged
            }
        }
    }
    set totals [lmap victim {islandp islandn sump sumn} {
        regexp {^- \S+ (\S+) fF before, (\S+) fF after$} [total_line $printed $victim] -> before after
        expr {$before eq $after}
    }]
    list $status $complaint [expr {$rows > 0 && $rows == $unchanged}] \
        [string match {*| grew |*} $printed] $totals [last_line $printed]
} -result {0 {} 1 0 {1 1 1 1} {Largest change: none, no pair changed.}}

# sump is reached by s1, s1b, s2e, s2n, s2nb, s2p and s2pb; inp, islandp,
# vcms, vdd and vss are not listed
test coupling-5.2 {the total on sump of the extracted sampler by hand} -body {
    total_line [lindex [check_netlists sampler_sump sampler sampler] 1] sump
} -result {- sump: 0.54211 fF before, 0.54211 fF after}

cleanupTests
