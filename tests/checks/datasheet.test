source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root checks datasheet.tcl]

# the pages hold a unicode minus and the check prints it, both in utf-8
# whatever the locale
encoding system utf-8

set folder [file join $root build tests datasheet]
file delete -force $folder
file mkdir $folder

set hash 1234e5ab9f86d081884c7d659a2feaa0c55ad015a3bf4f1b2b0b822cd15d6c15
set page [join [list \
    "# Sampler datasheet" \
    "" \
    "Made from build/signoff/sampler at 840ebe2" \
    "" \
    "The sampler was measured on its extracted cell at 7 corners." \
    "" \
    "| Figure | Corner | Value | Unit |" \
    "|---|---|---|---|" \
    "| Gain error | tt | 0.68969 | % |" \
    "| Offset | ss_hot | \u22120.010 | mV |" \
    "| Droop | ff_hot | 1.5e-3 | V |" \
    "| Bottom-plate switch (p2e) | tt_cold | 0.69 | kOhm |" \
    "| Netlist of nfet_01v8 cells | sha256 | $hash | |" \
    ""] \n]

proc edited {args} {
    string map $args $::page
}

# the check run on two pages: exit status, stdout and stderr, with the
# case's folder left out of the paths
proc check_pages {name committed built} {
    set case [file join $::folder $name]
    file mkdir $case
    write_text [file join $case committed.md] $committed
    write_text [file join $case built.md] $built
    set relative build/tests/datasheet/$name
    lassign [run_apart $case [list [info nameofexecutable] checks/datasheet.tcl \
                                  $relative/committed.md $relative/built.md]] status printed complaint
    string map [list $relative/ ""] [list $status [string trim $printed] [string trim $complaint]]
}

proc stale {line committed built {reason "beyond one unit of the last digit"}} {
    list 1 {} "datasheet: committed.md is stale at line $line: $committed against $built ($reason); run make datasheet"
}

set match {0 {datasheet: the figures of committed.md match built.md apart from the run line} {}}

# number tokens
test datasheet-1.1 {digits inside a word are text} -body {
    ::stale::tokens "| tt_cold | p2e | s1 | sky130 | nfet_01v8 | 3.3 |"
} -result {{| tt_cold | p2e | s1 | sky130 | nfet_01v8 | } 3.3 { |}}

test datasheet-1.2 {a hex hash is text, even one that starts like 1234e5} -body {
    ::stale::tokens "sha256 $hash"
} -result [list "sha256 $hash"]

test datasheet-1.3 {signs, ranges and exponents} -body {
    ::stale::tokens "\u22120.25 and -1e-3, 0.5-1.2 V, x-1, 2.5E+02"
} -result [list "" "\u22120.25" " and " -1e-3 ", " 0.5 - 1.2 " V, x-" 1 ", " 2.5E+02 ""]

test datasheet-1.4 {a full stop ends a number, a dotted chain is text} -body {
    ::stale::tokens "- 5 corners at 0.5. Made with 1.2.3 and v2"
} -result {{- } 5 { corners at } 0.5 {. Made with 1.2.3 and v2}}

test datasheet-1.5 {figures far apart in exponent keep their sign and need no huge powers} -body {
    list [::stale::mismatch 0.1 1e-999999999] [::stale::mismatch 0.1 -1e-999999999] \
        [::stale::mismatch 2e999999999 1e999999999]
} -result {{} {beyond one unit of the last digit} {}}

# pages that match
test datasheet-2.1 {identical pages pass} -body {
    check_pages identical $page $page
} -result $match

test datasheet-2.2 {the run lines may differ} -body {
    check_pages run_line $page [edited "at 840ebe2" "at 4cf2402 on 3 cores"]
} -result $match

test datasheet-2.3 {one unit passes, committed larger} -body {
    check_pages unit_down $page [edited 0.68969 0.68968]
} -result $match

test datasheet-2.4 {one unit passes, built larger} -body {
    check_pages unit_up $page [edited 0.68969 0.68970]
} -result $match

test datasheet-2.5 {the coarser figure sets the unit} -body {
    check_pages coarser $page [edited "| 0.69 |" "| 0.6849 |"]
} -result $match

test datasheet-2.6 {one unit in exponent form passes, also against a plain decimal} -body {
    list [check_pages exponent $page [edited 1.5e-3 1.6E-03]] \
        [check_pages exponent_plain $page [edited 1.5e-3 0.0014]]
} -result [list $match $match]

test datasheet-2.7 {a unicode minus is a sign} -body {
    list [check_pages minus_zero $page [edited "\u22120.010" 0.00]] \
        [check_pages minus_ascii $page [edited "\u22120.010" -0.011]]
} -result [list $match $match]

# stale figures
test datasheet-3.1 {just past one unit fails, committed larger} -body {
    check_pages past_down [edited 0.68969 0.6897001] $page
} -result [stale 9 0.6897001 0.68969]

test datasheet-3.2 {just past one unit fails, built larger} -body {
    check_pages past_up $page [edited 0.68969 0.6897001]
} -result [stale 9 0.68969 0.6897001]

test datasheet-3.3 {past the coarser unit fails} -body {
    check_pages coarser_past [edited "| 0.69 |" "| 0.6799 |"] $page
} -result [stale 12 0.6799 0.69]

test datasheet-3.4 {past one unit in exponent form fails} -body {
    check_pages exponent_past $page [edited 1.5e-3 1.61e-3]
} -result [stale 11 1.5e-3 1.61e-3]

test datasheet-3.5 {a sign change fails with the unicode minus as the sign} -body {
    check_pages minus_sign [edited "\u22120.010" "\u22120.01"] [edited "\u22120.010" 0.01]
} -result [stale 10 "\u22120.01" 0.01]

test datasheet-3.6 {a whole number that differs by one fails} -body {
    check_pages whole $page [edited "7 corners" "8 corners"]
} -result [stale 5 7 8 "a whole number must match exactly"]

test datasheet-3.7 {a whole number against a decimal must match exactly} -body {
    check_pages whole_decimal $page [edited "7 corners" "7.4 corners"]
} -result [stale 5 7 7.4 "a whole number must match exactly"]

# stale text
test datasheet-4.1 {differing text fails} -body {
    check_pages text $page [edited "Gain error" "Gain"]
} -result {1 {} {datasheet: committed.md is stale at line 9: "| Gain error | tt | 0.68969 | % |" against "| Gain | tt | 0.68969 | % |" (the text differs); run make datasheet}}

test datasheet-4.2 {digits in a word fail as text} -body {
    list [lindex [check_pages word_phase $page [edited p2e p3e]] 2] \
        [lindex [check_pages word_device $page [edited nfet_01v8 nfet_01v9]] 2]
} -result [list \
    {datasheet: committed.md is stale at line 12: "| Bottom-plate switch (p2e) | tt_cold | 0.69 | kOhm |" against "| Bottom-plate switch (p3e) | tt_cold | 0.69 | kOhm |" (the text differs); run make datasheet} \
    {datasheet: committed.md is stale at line 13: "| Netlist of nfet_01v8 cells | sha256 | 1234e5ab9f86d081884c7d659a2feaa0c55ad015a3bf4f1b2b0b822cd15d6c15 | |" against "| Netlist of nfet_01v9 cells | sha256 | 1234e5ab9f86d081884c7d659a2feaa0c55ad015a3bf4f1b2b0b822cd15d6c15 | |" (the text differs); run make datasheet}]

# read as numbers, 1234e5 and 1235e5 would be one unit apart
test datasheet-4.3 {a hash that differs in one digit fails as text} -body {
    check_pages hash $page [edited 1234e5ab 1235e5ab]
} -result {1 {} {datasheet: committed.md is stale at line 13: "| Netlist of nfet_01v8 cells | sha256 | 1234e5ab9f86d081884c7d659a2feaa0c55ad015a3bf4f1b2b0b822cd15d6c15 | |" against "| Netlist of nfet_01v8 cells | sha256 | 1235e5ab9f86d081884c7d659a2feaa0c55ad015a3bf4f1b2b0b822cd15d6c15 | |" (the text differs); run make datasheet}}

test datasheet-4.4 {an added line fails with both counts} -body {
    check_pages added $page "$page| Corners | all | 7 | |\n"
} -result {1 {} {datasheet: committed.md is stale: 12 lines against 13 in built.md apart from the run line; run make datasheet}}

# pages and arguments that are refused
test datasheet-5.1 {a page without a run line is refused} -body {
    check_pages no_run_line $page [edited "Made from" "Typed out from"]
} -result {1 {} {datasheet: built.md has no run line (a line that begins with 'Made from')}}

test datasheet-5.2 {a page with two run lines is refused} -body {
    check_pages two_run_lines "$page\nMade from build/signoff/sampler at 4cf2402\n" $page
} -result {1 {} {datasheet: committed.md has 2 run lines (lines 3, 15), not one}}

test datasheet-5.3 {a missing page is refused} -body {
    set case [file join $folder missing]
    file mkdir $case
    write_text [file join $case built.md] $page
    lmap part [run_apart $case [list [info nameofexecutable] checks/datasheet.tcl \
                                    build/tests/datasheet/missing/committed.md build/tests/datasheet/missing/built.md]] {
        string trim $part
    }
} -result {1 {} {datasheet: build/tests/datasheet/missing/committed.md does not exist}}

test datasheet-5.4 {an empty page is refused} -body {
    check_pages empty $page ""
} -result {1 {} {datasheet: built.md is empty}}

set usage "datasheet: usage: tclsh checks/datasheet.tcl COMMITTED BUILT"
test datasheet-5.5 {a wrong number of arguments is refused} -body {
    set script [file join $root checks datasheet.tcl]
    lmap arguments [list {} [list a.md] [list a.md b.md c.md]] {
        run_tclsh $script {*}$arguments
    }
} -result [lrepeat 3 [list 1 $usage]]

cleanupTests
