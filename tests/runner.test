source [file join [file dirname [info script]] helpers.tcl]

set cases [file join $root tests cases runner]

proc closing_line {output} {
    lindex [regexp -line -all -inline {^\d+ passed, \d+ failed$} $output] end
}

proc run_runner {folder pending} {
    global root
    set status [catch {exec tclsh [file join $root tests all.tcl] $folder $pending} output]
    list $status [closing_line $output]
}

test runner-1.1 {files are added up and a failure fails the run} -body {
    run_runner [file join $cases mixed] [file join $cases pending-none]
} -result {1 {2 passed, 1 failed}}

test runner-1.2 {a file that cannot be read counts as a failure} -body {
    run_runner [file join $cases garbled] [file join $cases pending-none]
} -result {1 {0 passed, 1 failed}}

test runner-1.3 {a folder with no test fails} -body {
    run_runner [file join $cases empty] [file join $cases pending-none]
} -result {1 {0 passed, 1 failed}}

test runner-1.4 {a listed miss is printed and does not fail the run} -body {
    set status [catch {exec tclsh [file join $root tests all.tcl] \
        [file join $cases mixed] [file join $cases pending-miss]} output]
    list $status [regexp -line {^listed miss: fail-1$} $output] [closing_line $output]
} -result {0 1 {2 passed, 0 failed}}

test runner-1.5 {test files one folder down are run and added up} -body {
    run_runner [file join $cases nested] [file join $cases pending-none]
} -result {0 {2 passed, 0 failed}}

cleanupTests
