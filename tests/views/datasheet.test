source [file join [file dirname [info script]] .. helpers.tcl]
package require json
package require json::write
source [file join $root views datasheet.tcl]

# the page holds a unicode minus, and the programs print it, in utf-8
encoding system utf-8

set fixture [file join $root tests cases datasheet run]

# the long Monte Carlo's table, a hand-written stand-in for doc/montecarlo.md
set ::datasheet::long_run tests/cases/datasheet/montecarlo.md
set folder [file join $root build tests datasheet views]
file delete -force $folder
file mkdir $folder

# runs

# a copy of the fixture run in its own folder, with the report's inputs
# hashed again from the current files, so that the run stays accepted when
# the netlist or a bench changes. the report is written compact, so that an
# edit can name "not_run":[] as it stands
json::write indented 0

proc fixture_run {name} {
    set case [file join $::folder $name]
    file mkdir $case
    set run [file join $case run]
    file copy $::fixture $run
    set path [file join $run report.json]
    set report [::json::json2dict [read_file $path]]
    set inputs [dict map {input hash} [dict get $report inputs] {
        json::write string [::run::file_hash [file join $::root $input]]
    }]
    set fields [list \
        version [json::write string [dict get $report version]] \
        verdict [json::write string [dict get $report verdict]] \
        not_run [json::write array {*}[lmap check [dict get $report not_run] {json::write string $check}]] \
        inputs [json::write object {*}$inputs]]
    write_text $path [json::write object {*}$fields]
    return $run
}

# one exact string of a run's file replaced by another; a string that is
# not there stops the test, so that an edit never goes missing unseen
proc edit {run file old new} {
    set path [file join $run $file]
    set text [read_file $path]
    set at [string first $old $text]
    if {$at < 0} {
        error "edit: '$old' is not in $path"
    }
    write_text $path [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

proc pictures_folder {run} {
    set pictures [file join [file dirname $run] pictures]
    file mkdir $pictures
    file copy -force [file join $::root doc pictures sampler.png] $pictures
    return $pictures
}

# the page typed out by the generator's procs
proc typed_page {run} {
    set figures [::datasheet::figures $::root $run]
    ::datasheet::pictures $figures [pictures_folder $run]
    ::datasheet::page $figures
}

# the page typed out by the generator run as a program: exit status and
# what it printed
proc typed_program {run page} {
    run_tclsh [file join $::root views datasheet.tcl] $run $page [pictures_folder $run]
}

proc values_line {run row corner} {
    set lines [split [read_file [file join $run spec values.csv]] \n]
    set line [lsearch -inline -glob $lines "$row,$corner,*"]
    if {$line eq ""} {
        error "values.csv of $run has no $row at $corner"
    }
    return $line
}

proc spec_row {name} {
    set row [lsearch -inline -index 1 [::run::spec_rows test $::root] $name]
    if {$row eq ""} {
        error "the specification has no row $name"
    }
    return $row
}

# the fixture's page

set whole [fixture_run whole]
if {[catch {typed_page $whole} whole_page]} {
    puts "the fixture gave no page: $whole_page"
    set whole_page ""
}

test sheet-1.1 {the fixture gives a page whose pedestal worst is printed as in values.csv} -body {
    set worst ""
    foreach line [split [string trim [read_file [file join $whole spec values.csv]]] \n] {
        lassign [split $line ,] row corner value
        if {$row eq "pedestal_uv" && ($worst eq "" || $value > [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    lassign $worst corner value
    expr {[string first " $value ($corner) |" $whole_page] >= 0 ? "found" : "no '$value ($corner)' in the page"}
} -result found

test sheet-1.2 {the fixture's pedestal worst is the one table.md gives} -body {
    regexp -line {^\| Input-dependent pedestal[^|]*\|[^|]*\|[^|]*\| ([^|]*) \|} $whole_page -> worst
    set worst
} -result {0.68969 (ff_cold)}

test sheet-1.3 {the page holds exactly one run line} -body {
    llength [lsearch -all -regexp [split $whole_page \n] {^Made from}]
} -result 1

test sheet-1.4 {the page names the stress corners of the fixture's records} -body {
    regexp -inline {The stress bench runs the extracted cell at [^.]* with} $whole_page
} -result {{The stress bench runs the extracted cell at ss_cold, ff_cold, ff_hot with}}

test sheet-1.5 {the typical column keeps the digits that number prints} -body {
    set value [lindex [split [values_line $whole droop_uv tt] ,] 2]
    regexp -line {^\| Hold droop[^|]*\|[^|]*\|[^|]*\|[^|]*\| ([^|]*) \|} $whole_page -> typical
    list $typical [::datasheet::number $value]
} -result {0.046020 0.046020}

# refused runs

test sheet-2.1 {a run with one row missing at one corner is refused} -body {
    set run [fixture_run missing_row]
    edit $run spec/values.csv "[values_line $run settling_uv ss_hot]\n" ""
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: * has no settling_uv at ss_hot; the datasheet takes a whole run}

test sheet-2.2 {a garbled number in values.csv is refused by name} -body {
    set run [fixture_run garbled]
    edit $run spec/values.csv ",0.68969," ",0.6x9,"
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: line * of */values.csv gives pedestal_uv the value '0.6x9', which is not a number}

test sheet-2.3 {a run judged on the schematic netlist is refused} -body {
    set run [fixture_run schematic]
    set path [file join $run spec values.csv]
    write_text $path [string map {,layout ,schematic} [read_file $path]]
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: * on the schematic netlist; the datasheet takes the extracted cell}

test sheet-2.4 {a partial run is refused} -body {
    set run [fixture_run partial]
    edit $run report.json {"OPEN"} {"PARTIAL"}
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: * is a partial run (verdict PARTIAL); the datasheet takes a whole run}

test sheet-2.5 {a run without values.csv is refused} -body {
    set run [fixture_run no_values]
    file delete [file join $run spec values.csv]
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: cannot read */no_values/run/spec/values.csv}

test sheet-2.6 {a run without table.md is refused} -body {
    set run [fixture_run no_table]
    file delete [file join $run spec table.md]
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: cannot read */no_table/run/spec/table.md}

test sheet-2.7 {a run without report.json is refused} -body {
    set run [fixture_run no_report]
    file delete [file join $run report.json]
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: cannot read */no_report/run/report.json}

test sheet-2.8 {a run folder that is not there is refused} -body {
    ::datasheet::figures $root [file join $folder nowhere run]
} -returnCodes error -match glob -result {datasheet: there is no run in */nowhere/run; run signoff run signoff/sampler.toml first}

test sheet-2.9 {a run whose input has changed since is refused} -body {
    set run [fixture_run stale]
    set hash [::run::file_hash [file join $root cells sampler.spice]]
    edit $run report.json $hash [string repeat 0 64]
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: cells/sampler.spice has changed since the run in *; run signoff again}

test sheet-2.10 {a run that left a check out is refused} -body {
    set run [fixture_run left_out]
    edit $run report.json {"not_run":[]} {"not_run":["faults"]}
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: * left out faults; the datasheet takes a whole run}

# table.md against the run's values. spec_rows holds the table's worst to
# 1e-4 of itself
set agreement 1e-4

proc pedestal_table_worst {run factor} {
    set printed [format %.12g [expr {0.68969 * (1.0 + $factor * $::agreement)}]]
    edit $run spec/table.md "| 0.68969 | uV |" "| $printed | uV |"
    return $printed
}

test sheet-3.1 {a table worst just past the agreement is refused} -body {
    set run [fixture_run table_past]
    pedestal_table_worst $run 1.05
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: the worst figure of pedestal_uv is 0.68969 at ff_cold here and * in table.md}

test sheet-3.2 {a table worst just inside the agreement is taken} -body {
    set run [fixture_run table_inside]
    pedestal_table_worst $run 0.95
    set rows [dict get [::datasheet::figures $root $run] rows]
    dict get [lsearch -inline -index 1 $rows pedestal_uv] worst
} -result {ff_cold 0.68969}

# ranking over the corners

test sheet-4.1 {a min row's worst is its least value, in either order} -body {
    set row [spec_row sfdr_db]
    list [::datasheet::rank $row {ss_hot 106.2 ff_cold 116.4}] \
        [::datasheet::rank $row {ff_cold 116.4 ss_hot 106.2}]
} -result {{{ss_hot 106.2} {ff_cold 116.4}} {{ss_hot 106.2} {ff_cold 116.4}}}

test sheet-4.2 {a max row's worst is its greatest value, in either order} -body {
    set row [spec_row pedestal_uv]
    list [::datasheet::rank $row {ss_cold 0.45 ff_cold 0.69}] \
        [::datasheet::rank $row {ff_cold 0.69 ss_cold 0.45}]
} -result {{{ff_cold 0.69} {ss_cold 0.45}} {{ff_cold 0.69} {ss_cold 0.45}}}

test sheet-4.3 {a two-sided row's worst lies farther from the middle of its limits, in either order} -body {
    set row [spec_row offset_mv]
    list [::datasheet::rank $row {tt_cold -0.0358 ff_hot 0.0305}] \
        [::datasheet::rank $row {ff_hot 0.0305 tt_cold -0.0358}] \
        [::datasheet::rank $row {tt_cold -0.0305 ff_hot 0.0358}]
} -result {{{tt_cold -0.0358} {ff_hot 0.0305}} {{tt_cold -0.0358} {ff_hot 0.0305}} {{ff_hot 0.0358} {tt_cold -0.0305}}}

# printed figures

test sheet-5.1 {figures are printed to five significant digits} -body {
    lmap value {0.689693108 106.2125266 26123.5332 0.0281287827 1.095893702} {::datasheet::number $value}
} -result {0.68969 106.21 26124 0.028129 1.0959}

test sheet-5.2 {a negative figure is printed with a unicode minus} -body {
    ::datasheet::number -0.03581086197904397
} -result "\u22120.035811"

test sheet-5.3 {zero is printed as 0} -body {
    list [::datasheet::number 0] [::datasheet::number 0.0] [::datasheet::number -0.0]
} -result {0 0 0}

test sheet-5.4 {a figure that rounds up into the next decade keeps five digits} -body {
    list [::datasheet::number 9.99996] [::datasheet::number 0.0999996]
} -result {10.000 0.10000}

# drive records

proc drive_case {name text} {
    set path [file join $::folder drive $name.record]
    file mkdir [file dirname $path]
    write_text $path $text
}

set cycle "case = cycle\ninp = 5.0e-01\ninn = 1.3e+00\ndrivep = 1.65e+00\ndriven = 1.57e+00\n"

test sheet-6.1 {a whole drive record is read cycle by cycle} -body {
    ::datasheet::read_drive [drive_case whole $cycle$cycle]
} -result {{inp 5.0e-01 inn 1.3e+00 drivep 1.65e+00 driven 1.57e+00} {inp 5.0e-01 inn 1.3e+00 drivep 1.65e+00 driven 1.57e+00}}

test sheet-6.2 {a garbled drive value is refused} -body {
    ::datasheet::read_drive [drive_case garbled $cycle[string map {1.65e+00 1.6x5} $cycle]]
} -returnCodes error -match glob -result {datasheet: line 9 of */garbled.record gives drivep the value '1.6x5', which is not a number}

test sheet-6.3 {a key before the first cycle is refused} -body {
    ::datasheet::read_drive [drive_case early "inp = 5.0e-01\n$cycle"]
} -returnCodes error -match glob -result {datasheet: line 1 of */early.record holds inp out of place}

test sheet-6.4 {a key given twice in one cycle is refused} -body {
    ::datasheet::read_drive [drive_case twice "${cycle}inp = 6.0e-01\n"]
} -returnCodes error -match glob -result {datasheet: line 6 of */twice.record holds inp out of place}

test sheet-6.5 {a cycle without one key is refused} -body {
    ::datasheet::read_drive [drive_case short $cycle[string map {"driven = 1.57e+00\n" ""} $cycle]]
} -returnCodes error -match glob -result {datasheet: a cycle of */short.record lacks driven}

test sheet-6.6 {an empty drive record is refused} -body {
    ::datasheet::read_drive [drive_case empty ""]
} -returnCodes error -match glob -result {datasheet: *empty.record*}

# offset samples

test sheet-7.1 {the samples' mean and sigma give the run's mean +- 3 sigma} -body {
    set pair [lmap line [split [read_file [file join $whole spec values.csv]] \n] {
        if {![string match {offset_mv,"tt, *} $line]} continue
        lindex [::csv::split $line] 2
    }]
    set offset [::datasheet::offsets $whole tt 40 $pair]
    lassign [lsort -real $pair] low high
    set mean [dict get $offset mean]
    set sigma [dict get $offset sigma]
    list [llength [dict get $offset offsets]] \
        [expr {abs($mean - 3 * $sigma - $low * 1e3) < 1e-3}] \
        [expr {abs($mean + 3 * $sigma - $high * 1e3) < 1e-3}]
} -result {40 1 1}

test sheet-7.2 {a run with one offset sample fewer than the row's count is refused} -body {
    set run [fixture_run sample_gone]
    file delete -force [file join $run spec offset tt_sample_17]
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: * holds 39 offset samples at tt, not 40}

test sheet-7.3 {a sample moved by 1 mV no longer gives the run's offset figures} -body {
    set run [fixture_run sample_moved]
    set path [file join $run spec offset tt_sample_17 offset.record]
    write_text $path [string map {"vin = 0.0000000000e+00" "vin = 1.0000000000e-03"} [read_file $path]]
    ::datasheet::figures $root $run
} -returnCodes error -match glob -result {datasheet: the offset samples at tt give mean * uV and sigma * uV, which do not match the run's * and * mV}

# stress records against the run's figure, held to 1e-6 of it

proc stress_moved {name factor} {
    set run [fixture_run $name]
    set line [values_line $run stress_ns ff_cold]
    set value [lindex [split $line ,] 2]
    edit $run spec/values.csv $line [string map [list ,$value, ,[expr {$value * (1.0 + $factor * 1e-6)}],] $line]
    return $run
}

test sheet-8.1 {a stress figure just past the record's is refused} -body {
    ::datasheet::figures $root [stress_moved stress_past 1.5]
} -returnCodes error -match glob -result {datasheet: the stress record at ff_cold gives * ns outside and the run's figure is * ns}

test sheet-8.2 {a stress figure just inside the record's is taken} -body {
    set figures [::datasheet::figures $root [stress_moved stress_inside 0.5]]
    dict exists $figures stress ff_cold
} -result 1

test sheet-8.3 {the fixture's stress figures are the records' own} -body {
    set figures [::datasheet::figures $root $whole]
    dict map {corner record} [dict get $figures stress] {
        expr {[dict get $record outside_ns] == [lindex [split [values_line $whole stress_ns $corner] ,] 2]}
    }
} -result {ss_cold 1 ff_cold 1 ff_hot 1}

# the generator as a program

test sheet-9.1 {the generator stops with one line and writes no page on a refused run} -body {
    set run [fixture_run refused]
    edit $run report.json {"OPEN"} {"PARTIAL"}
    set page [file join [file dirname $run] datasheet.md]
    lassign [typed_program $run $page] status printed
    list $status [llength [split $printed \n]] [string match "datasheet: *" $printed] [file exists $page]
} -result {1 1 1 0}

# staleness, end to end

proc stale_check {committed built} {
    run_apart [file dirname $built] [list [info nameofexecutable] checks/datasheet.tcl $committed $built]
}

test sheet-10.1 {the page typed out twice from the fixture is not stale} -body {
    set run [fixture_run twice]
    set first [file join [file dirname $run] first.md]
    set second [file join [file dirname $run] second.md]
    set typed [list [lindex [typed_program $run $first] 0] [lindex [typed_program $run $second] 0]]
    lassign [stale_check $first $second] status printed complaint
    list {*}$typed $status [string match "datasheet: the figures of * match *" $printed]
} -result {0 0 0 1}

test sheet-10.2 {a pedestal value moved by more than one printed unit makes the page stale} -body {
    set run [fixture_run moved]
    set committed [file join [file dirname $run] committed.md]
    set built [file join [file dirname $run] built.md]
    lassign [typed_program $run $committed] first
    edit $run spec/values.csv ",0.68969," ",0.68979,"
    set table [file join $run spec table.md]
    write_text $table [string map {"| 0.68969 |" "| 0.68979 |"} [read_file $table]]
    lassign [typed_program $run $built] second
    lassign [stale_check $committed $built] status printed complaint
    list $first $second $status [string match "datasheet: *committed.md is stale at line *: 0.68969 against 0.68979 (*); run make datasheet" [string trim $complaint]]
} -result {0 0 1 1}

# gate drive against the sizer

# the bootstrap capacitor shares its charge with the gate, so the gate rises
# above the input by vdd * share (1.8 V * 0.9 = 1.62 V at ff_hot, the sizer's
# drive corner). every averaged level of the fixture must come within 5 %
test sheet-11.1 {the drive at ff_hot agrees with the sizer's charge-sharing figure} -body {
    set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
    set expected [expr {[dict get $sizes spec vdd] * [dict get $sizes bootstrap share]}]
    set corner [dict get $sizes bootstrap drive_corner]
    set drive [::datasheet::drive $whole [list $corner]]
    set outside {}
    foreach side {p n} {
        foreach {input value} [dict get $drive $corner $side] {
            if {![within_pct $value $expected 5]} {
                lappend outside "$side at $input: $value V"
            }
        }
    }
    list $corner [format %.2f $expected] $outside
} -result {ff_hot 1.62 {}}

# the long Monte Carlo beside the 40 samples
test sheet-12.1 {the long run's count, seeds, typical sigma and worst corner are read} -body {
    ::datasheet::long_run $root
} -result {count 3 first 10001 last 10003 sigma 0.01200 worst 0.04100 where tt_cold}

test sheet-12.2 {the offset section cites the long run beside the 40 samples} -body {
    set page [::datasheet::page [::datasheet::figures $root [fixture_run long_cited]]]
    regexp -inline -line {A long run of .*$} $page
} -result {{A long run of 3 samples at each corner (make mc-long, seeds 10001 to 10003, doc/montecarlo.md) gives a standard deviation of 12.0 uV at tt and a worst |mean| + 3 sigma of 0.04100 mV at tt_cold.}}

test sheet-12.3 {a missing long-run table is refused} -body {
    set saved $::datasheet::long_run
    set ::datasheet::long_run tests/cases/datasheet/none.md
    set status [catch {::datasheet::long_run $root} message]
    set ::datasheet::long_run $saved
    list $status $message
} -match glob -result {1 {datasheet: cannot read */tests/cases/datasheet/none.md (make mc-long types it out)}}

test sheet-12.4 {a long-run table whose typical row is garbled is refused} -body {
    set path [write_text [file join $folder garbled_long.md] \
        [string map {"| tt | 3 | 0.00100" "| tt | 3 | 0.001O0"} [read_file [file join $root tests cases datasheet montecarlo.md]]]]
    set saved $::datasheet::long_run
    set ::datasheet::long_run $path
    set status [catch {::datasheet::long_run /} message]
    set ::datasheet::long_run $saved
    list $status $message
} -match glob -result {1 {datasheet: * is not a table of make mc-long}}

test sheet-12.5 {a long-run table without its worst line is refused} -body {
    set text [read_file [file join $root tests cases datasheet montecarlo.md]]
    set path [write_text [file join $folder no_worst.md] [regsub -line {^Worst .*$} $text {}]]
    set saved $::datasheet::long_run
    set ::datasheet::long_run $path
    set status [catch {::datasheet::long_run /} message]
    set ::datasheet::long_run $saved
    list $status $message
} -match glob -result {1 {datasheet: * is not a table of make mc-long}}

cleanupTests
