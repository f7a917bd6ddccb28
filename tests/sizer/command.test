source [file join [file dirname [info script]] sizer_helpers.tcl]

set folder [file join $root build tests command]
file delete -force $folder
file mkdir $folder
set borsamp [file join $root bin borsamp]

# as make size runs it, with the wiring of the extracted layout
test command-1.1 {size prints Cs, vcms and each switch with the corner that set it} -body {
    lassign [run_borsamp size design/spec.tcl [file join $folder sizes.tcl] design/parasitics.tcl] status output
    list $status [regexp -line {^Cs .* side set by \w+$} $output] [regexp -line {^vcms +0\.\d\d V} $output] \
        {*}[lmap switch {input bottom_plate summing reference} {
            regexp -line "^$switch +W \[0-9.\]+.* L 0.15 um, worst \[0-9\]+ ohm at (tt|ss|ff)\\w*, " $output
        }] [regexp -line {^floating +0\.\d+ V at \w+} $output]
} -result {0 1 1 1 1 1 1 1}

test command-1.2 {the same spec gives the same sizes file, equal to the committed one} -body {
    run_borsamp size design/spec.tcl [file join $folder again.tcl] design/parasitics.tcl
    list [expr {[read_file [file join $folder sizes.tcl]] eq [read_file [file join $folder again.tcl]]}] \
        [expr {[read_file [file join $folder sizes.tcl]] eq [read_file [file join $root design sizes.tcl]]}]
} -result {1 1}

test command-1.3 {the committed sizes file reads back with the input switch as sized} -body {
    dict get [::borsamp::read_sizes [file join $root design sizes.tcl]] switches input w
} -result 4.20

test command-1.4 {a missing or garbled sizes file is an error} -body {
    set garbled [write_text [file join $folder garbled-sizes.tcl] "set sizes \{cs \{units 4\n"]
    list [catch {::borsamp::read_sizes [file join $folder nosuch.tcl]} message] $message \
        [catch {::borsamp::read_sizes $garbled} message] $message
} -match glob -result {1 {sizes: cannot read *nosuch.tcl (run make size)} 1 {sizes: *garbled-sizes.tcl cannot be read}}

test command-2.1 {a garbled spec stops with a message and writes nothing} -body {
    set spec [write_spec [file join $folder word.tcl] {osr many}]
    set out [file join $folder word-sizes.tcl]
    lassign [run_borsamp size $spec $out] status output
    list $status $output [file exists $out]
} -result {1 {spec: osr is 'many', not a number} 0}

test command-2.2 {a resolution the supply cannot meet stops and writes nothing} -body {
    set spec [write_spec [file join $folder sixteen.tcl] {resolution 16}]
    set out [file join $folder sixteen-sizes.tcl]
    lassign [run_borsamp size $spec $out] status output
    list $status [string match {capacitor: resolution 16 bit needs*cannot reach it} $output] [file exists $out]
} -result {1 1 0}

test command-2.3 {a spec whose vcm leaves no vcms stops and writes nothing} -body {
    set spec [write_spec [file join $folder low.tcl] {vcm 0.5 vrefp 0.9 vrefn 0.1 swing 1.6}]
    set out [file join $folder low-sizes.tcl]
    lassign [run_borsamp size $spec $out] status output
    list $status [string match {switch: *} $output] [file exists $out]
} -result {1 1 0}

test command-3.1 {constants for a corner that is not in the limits stops} -body {
    run_borsamp constants nokit
} -result {1 {constants: no corner nokit in signoff/sampler.limits.toml}}

test command-3.2 {constants with the kit nokit stops} -body {
    set status [catch {exec env PDK=nokit tclsh $borsamp constants tt 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
} -match glob -result {1 {kit: no nokit models under PDK_ROOT=*}}

test command-3.3 {an unknown command prints the usage} -body {
    lassign [run_borsamp nosuch] status output
    list $status [string match usage:* $output]
} -result {1 1}

test command-4.1 {predict prints the plain range and the three switches} -body {
    lassign [run_borsamp predict] status output
    list $status [regexp -line {^range +0 to 0\.699 V, .* at ss_cold$} $output] \
        {*}[lmap kind {plain dummy cmos} {regexp -line "^$kind +\[0-9.\]+ ohm \\(" $output}]
} -result {0 1 1 1 1}

test command-4.2 {predict at one corner and level prints the three figures} -body {
    lassign [run_borsamp predict tt 0.3] status output
    list $status {*}[lmap key {ron tau pedestal} {regexp -line "^$key = \[0-9.e+-\]+$" $output}]
} -result {0 1 1 1}

test command-4.3 {predict outside the range is refused and prints no figure} -body {
    run_borsamp predict tt 1.3
} -result {1 {predict: 1.3 V is outside the plain sampler's range, 0 to 0.699 V, which overdrive_floor 0.3 V sets at ss_cold}}

test command-4.4 {predict with a garbled level or an unknown corner stops} -body {
    list [run_borsamp predict tt 0.3V] [run_borsamp predict nokit 0.3]
} -result {{1 {predict: level '0.3V' is not a number}} {1 {predict: no corner nokit}}}

cleanupTests
