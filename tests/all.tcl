# test runner: each *.test file of a folder and of its subfolders one level
# down (tests/sizer/ under tests/) runs in its own tclsh, and its
# tcltest summary line is added up. a file that dies before printing its
# summary counts as one failure.
#
#   tclsh tests/all.tcl [folder] [pending]
#
# a failing test named in a borsamp:miss:NAME row of the pending list is a
# listed miss: it is printed but does not fail the run.

set here [file dirname [file normalize [info script]]]
set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : $here}]
set pending [expr {[llength $argv] > 1 ? [lindex $argv 1] \
                       : [file join $here .. signoff pending]}]

proc listed_misses {pending} {
    set names {}
    if {![file exists $pending]} {
        return $names
    }
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^borsamp:miss:(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    close $channel
    return $names
}

proc run_file {path} {
    set output ""
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    set summary [regexp -line -inline \
        {^[^:\n]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output]
    set failed_names [regexp -line -all -inline {^==== (\S+) .*FAILED$} $output]
    set names {}
    foreach {line name} $failed_names {
        lappend names $name
    }
    set names [lsort -unique $names]
    if {$summary eq ""} {
        return [list 0 0 1 [list [file tail $path]] $output]
    }
    lassign $summary -> total passed skipped failed
    if {$status && $failed == 0} {
        return [list $passed $skipped 1 [list [file tail $path]] $output]
    }
    return [list $passed $skipped $failed $names $output]
}

set misses [listed_misses $pending]
set passed 0
set failed 0
set skipped 0
set missed {}
foreach path [lsort [glob -nocomplain -directory $folder *.test */*.test]] {
    lassign [run_file $path] file_passed file_skipped file_failed names output
    incr passed $file_passed
    incr skipped $file_skipped
    set unlisted 0
    foreach name $names {
        if {$name in $misses} {
            lappend missed $name
        } else {
            incr unlisted
        }
    }
    incr failed [expr {$file_failed - [llength $names] + $unlisted}]
    if {$file_failed > 0} {
        puts $output
    }
    set name [string range $path [string length $folder]+1 end]
    puts [format "%-32s %3d passed %3d failed" $name $file_passed $file_failed]
}

if {$passed + $failed + [llength $missed] == 0} {
    puts "no test ran in $folder"
    set failed 1
}
foreach name $missed {
    puts "listed miss: $name"
}
set closing "$passed passed, $failed failed"
if {$skipped > 0} {
    append closing ", $skipped skipped"
}
puts $closing
exit [expr {$failed > 0}]
