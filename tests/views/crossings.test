source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root views crossings.tcl]

set folder [file join $root build tests crossings]
file delete -force $folder
file mkdir $folder
set corners [lmap corner [::borsamp::read_corners [file join $root signoff crossings.toml]] {dict get $corner name}]

# a run whose values.csv holds every row at every corner, each row at a
# typical value unless a row and corner are given their own
set typical {sfdr_db 100 pedestal_uv 1 settling_uv 1 stress_ns 0}

proc write_run {name {own {}} {drop {}}} {
    set run [file join $::folder $name]
    file mkdir [file join $run spec]
    set lines [list "row,where,value,unit,netlist"]
    foreach corner $::corners {
        dict for {row value} $::typical {
            if {"$row@$corner" in $drop} {
                continue
            }
            if {[dict exists $own "$row@$corner"]} {
                set value [dict get $own "$row@$corner"]
            }
            lappend lines "$row,$corner,$value,x,layout"
        }
    }
    write_text [file join $run spec values.csv] "[join $lines \n]\n"
    return $run
}

proc table_of {run} {
    lindex [::crossings::table $run] 0
}

proc misses_of {run} {
    lindex [::crossings::table $run] 1
}

proc worst_line {text row} {
    regexp -inline -line "^\\| $row \\| .*\$" $text
}

test crossings-1.1 {the sixteen corners of signoff/crossings.toml} -body {
    llength $corners
} -result 16

test crossings-1.2 {a run inside every limit has a line a corner and no miss} -body {
    set run [write_run typical]
    list [regexp -all -line {^\| (sf|fs|ss|ff)_(cold|hot)_(low|high) \|} [table_of $run]] [misses_of $run]
} -result {16 {}}

test crossings-1.3 {the limits come from the sampler's files} -body {
    lindex [split [table_of [write_run limits]] \n] 0
} -result {| corner | sfdr_db (at least 75 dB) | pedestal_uv (at most 200 uV) | settling_uv (at most 50 uV) | stress_ns (at most 0 ns) |}

# each limit exactly and just past it
test crossings-2.1 {every figure on its limit is met} -body {
    misses_of [write_run on_limit [dict create sfdr_db@sf_cold_low 75 pedestal_uv@fs_hot_high 200 \
                                        settling_uv@ss_hot_low 50 stress_ns@ff_hot_high 0]]
} -result {}

test crossings-2.2 {every figure just past its limit is missed, with its corner} -body {
    misses_of [write_run past_limit [dict create sfdr_db@sf_cold_low 74.999 pedestal_uv@fs_hot_high 200.001 \
                                          settling_uv@ss_hot_low 50.001 stress_ns@ff_hot_high 0.0001]]
} -result {sfdr_db sf_cold_low 74.999 pedestal_uv fs_hot_high 200.001 settling_uv ss_hot_low 50.001 stress_ns ff_hot_high 0.0001}

test crossings-2.3 {a missed figure is marked in its corner's line} -body {
    regexp -inline -line {^\| ff_hot_high \|.*$} [table_of [write_run marked [dict create stress_ns@ff_hot_high 0.0093]]]
} -result {{| ff_hot_high | 100 | 1 | 1 | 0.0093, missed |}}

# the worst of a row, unequal values in both orders
test crossings-3.1 {the least SFDR is the worst, the lower one first} -body {
    worst_line [table_of [write_run sfdr_first [dict create sfdr_db@sf_cold_low 90 sfdr_db@ff_hot_high 95]]] sfdr_db
} -result {{| sfdr_db | at least 75 dB | 90 | sf_cold_low |}}

test crossings-3.2 {the least SFDR is the worst, the lower one last} -body {
    worst_line [table_of [write_run sfdr_last [dict create sfdr_db@sf_cold_low 95 sfdr_db@ff_hot_high 90]]] sfdr_db
} -result {{| sfdr_db | at least 75 dB | 90 | ff_hot_high |}}

test crossings-3.3 {the greatest pedestal is the worst, the higher one first} -body {
    worst_line [table_of [write_run pedestal_first [dict create pedestal_uv@sf_cold_low 7 pedestal_uv@ff_hot_high 5]]] pedestal_uv
} -result {{| pedestal_uv | at most 200 uV | 7 | sf_cold_low |}}

test crossings-3.4 {the greatest pedestal is the worst, the higher one last} -body {
    worst_line [table_of [write_run pedestal_last [dict create pedestal_uv@sf_cold_low 5 pedestal_uv@ff_hot_high 7]]] pedestal_uv
} -result {{| pedestal_uv | at most 200 uV | 7 | ff_hot_high |}}

# unusable runs
test crossings-4.1 {a missing run fails} -body {
    ::crossings::table [file join $folder none]
} -returnCodes error -result "crossings: cannot read [file join $folder none spec values.csv]"

test crossings-4.2 {a run with a corner left out fails} -body {
    ::crossings::table [write_run partial {} {settling_uv@fs_cold_high}]
} -returnCodes error -result "crossings: [file join $folder partial] has no settling_uv at fs_cold_high"

test crossings-4.3 {a run without a row fails} -body {
    ::crossings::table [write_run no_row {} [lmap corner $corners {string cat stress_ns@ $corner}]]
} -returnCodes error -result "crossings: [file join $folder no_row] has no stress_ns at sf_cold_low"

test crossings-4.4 {a garbled value fails} -body {
    ::crossings::table [write_run garbled [dict create pedestal_uv@ss_cold_low 1.2uV]]
} -returnCodes error -match glob -result {crossings: pedestal_uv at ss_cold_low in * is '1.2uV', not a number}

test crossings-4.5 {a line short of a field fails} -body {
    set run [write_run short]
    set path [file join $run spec values.csv]
    write_text $path "[read_file $path]sfdr_db,sf_cold_low,90\n"
    ::crossings::table $run
} -returnCodes error -match glob -result {crossings: 'sfdr_db,sf_cold_low,90' in * is not a row, a corner, a value, a unit and a netlist}

test crossings-4.6 {a run judged on the schematic fails} -body {
    set run [write_run schematic]
    set path [file join $run spec values.csv]
    write_text $path [string map {,layout ,schematic} [read_file $path]]
    ::crossings::table $run
} -returnCodes error -match glob -result {crossings: sfdr_db at sf_cold_low in * was judged on the schematic, not on the extracted cell}

test crossings-4.7 {a values file without signoff's header fails} -body {
    set run [write_run headless]
    set path [file join $run spec values.csv]
    write_text $path [join [lrange [split [read_file $path] \n] 1 end] \n]
    ::crossings::table $run
} -returnCodes error -match glob -result {crossings: * does not start with the header of signoff's values}

test crossings-4.8 {a figure given twice fails} -body {
    set run [write_run twice]
    set path [file join $run spec values.csv]
    write_text $path "[read_file $path]sfdr_db,sf_cold_low,90,dB,layout\n"
    ::crossings::table $run
} -returnCodes error -match glob -result {crossings: sfdr_db at sf_cold_low appears twice in *}

test crossings-4.9 {the command line without its tree prints its usage and fails} -body {
    file mkdir [file join $folder command]
    lrange [run_apart [file join $folder command] [list [info nameofexecutable] views/crossings.tcl build "a command"]] 0 0
} -result 1

# the page names its run and lists each miss
test crossings-5.1 {the page names the command, the tree and each miss} -body {
    set text [::crossings::page [write_run page [dict create stress_ns@ff_hot_high 0.0093]] "make crossings" abc1234]
    list [string match "*from the run of `make crossings` in * on the tree abc1234, which ended *" $text] \
        [regexp -inline -line {^- .*$} $text]
} -result {1 {{- stress_ns at ff_hot_high: 0.0093}}}

cleanupTests
