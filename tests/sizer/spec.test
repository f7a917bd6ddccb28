source [file join [file dirname [info script]] sizer_helpers.tcl]

set folder [file join $root build tests spec]
file mkdir $folder

test spec-1.1 {the default spec is read in its order} -body {
    dict keys [default_spec]
} -result {resolution osr fs swing vdd vcm vrefp vrefn thermal_share settling_margin overdrive_floor input_min_width}

test spec-1.2 {a missing entry stops with its name} -body {
    ::borsamp::read_spec [write_spec [file join $folder missing.tcl] {osr -}]
} -returnCodes error -result {spec: no osr}

test spec-1.3 {a word where a number belongs stops} -body {
    ::borsamp::read_spec [write_spec [file join $folder word.tcl] {fs fast}]
} -returnCodes error -result {spec: fs is 'fast', not a number}

test spec-1.4 {a negative OSR stops} -body {
    ::borsamp::read_spec [write_spec [file join $folder negative.tcl] {osr -64}]
} -returnCodes error -result {spec: osr is -64, not a positive whole number}

test spec-1.5 {an unknown entry stops} -body {
    set path [write_spec [file join $folder unknown.tcl] {}]
    set channel [open $path a]
    puts $channel "set vcms 0.9"
    close $channel
    ::borsamp::read_spec $path
} -returnCodes error -match glob -result {spec: * sets unknown entry 'vcms'}

test spec-1.6 {a missing file stops} -body {
    ::borsamp::read_spec [file join $folder nosuch.tcl]
} -returnCodes error -match glob -result {spec: cannot read *nosuch.tcl}

test spec-1.7 {a garbled file stops} -body {
    set path [file join $folder garbled.tcl]
    set channel [open $path w]
    puts $channel "set osr \{64"
    close $channel
    ::borsamp::read_spec $path
} -returnCodes error -match glob -result {spec: * cannot be read: *}

test spec-1.8 {a spec cannot run commands beyond set} -body {
    set path [file join $folder command.tcl]
    set channel [open $path w]
    puts $channel "exec touch [file join $folder touched]"
    close $channel
    list [catch {::borsamp::read_spec $path}] [file exists [file join $folder touched]]
} -result {1 0}

test spec-2.1 {thermal share: 1 passes, just over 1 stops} -body {
    set spec [default_spec]
    list [catch {::borsamp::check_spec [dict replace $spec thermal_share 1.0]}] \
        [catch {::borsamp::check_spec [dict replace $spec thermal_share 1.001]} message] $message
} -result {0 1 {spec: thermal_share is 1.001, over 1}}

# vcm 0.9 V with a quarter of the swing each way: 3.6 V reaches 0 to 1.8 V
test spec-2.2 {swing: reaching the rails passes, just past stops} -body {
    set spec [dict replace [default_spec] vrefp 1.8 vrefn 0.0]
    list [catch {::borsamp::check_spec [dict replace $spec swing 3.6]}] \
        [catch {::borsamp::check_spec [dict replace $spec swing 3.61]} message] \
        [string match {spec: swing 3.61 V around vcm 0.9 V runs from *} $message]
} -result {0 1 1}

test spec-2.3 {references off the common mode stop} -body {
    ::borsamp::check_spec [dict replace [default_spec] vrefp 1.4 vrefn 0.6]
} -returnCodes error -result {spec: the reference common mode of vrefp and vrefn, 1.0 V, is not vcm 0.9 V}

test spec-2.4 {a DAC step other than half the swing stops} -body {
    ::borsamp::check_spec [dict replace [default_spec] vrefp 1.2 vrefn 0.6]
} -returnCodes error -result {spec: the DAC step vrefp - vrefn, 0.6 V, is not half the swing 1.6 V}

test spec-2.5 {a fractional resolution stops} -body {
    ::borsamp::check_spec [dict replace [default_spec] resolution 13.5]
} -returnCodes error -result {spec: resolution is 13.5, not a positive whole number}

test spec-2.6 {an OSR of 1 stops} -body {
    ::borsamp::check_spec [dict replace [default_spec] osr 1]
} -returnCodes error -result {spec: osr is 1, under 2}

test spec-2.7 {an overdrive floor at the supply stops} -body {
    ::borsamp::check_spec [dict replace [default_spec] overdrive_floor 1.8]
} -returnCodes error -result {spec: overdrive_floor 1.8 is not under vdd 1.8}

test spec-3.1 {a spec without input_min_width stops} -body {
    ::borsamp::read_spec [write_spec [file join $folder nowidth.tcl] {input_min_width -}]
} -returnCodes error -result {spec: no input_min_width}

test spec-3.2 {a garbled input_min_width stops} -body {
    ::borsamp::read_spec [write_spec [file join $folder garbledwidth.tcl] {input_min_width 4.2um}]
} -returnCodes error -result {spec: input_min_width is '4.2um', not a number}

test spec-3.3 {input_min_width: the kit's 0.42 um passes, just under stops} -body {
    set spec [default_spec]
    list [catch {::borsamp::check_spec [dict replace $spec input_min_width 0.42]}] \
        [catch {::borsamp::check_spec [dict replace $spec input_min_width 0.419]} message] $message
} -result {0 1 {spec: input_min_width 0.419 um is under the kit's least nfet_01v8 width, 0.42 um}}

test spec-3.4 {a zero input_min_width stops} -body {
    ::borsamp::check_spec [dict replace [default_spec] input_min_width 0]
} -returnCodes error -result {spec: input_min_width is 0, not positive}

test spec-3.5 {the input switch takes input_min_width from the spec} -body {
    set one [dict create c [made_up_corner c]]
    lmap least {0.42 4.2} {
        dict get [::borsamp::size_switches [dict replace [default_spec] input_min_width $least] $one 0.7 4.0 1e9] input w
    }
} -result {0.42 4.20}

# a series budget that asks for 5 um is wider than either least width
test spec-3.6 {an input switch that the on-resistance sets is wider than input_min_width} -body {
    set one [dict create c [made_up_corner c]]
    set rw [dict get [::borsamp::switch_resistance [::borsamp::switch_cases [default_spec] 0.7 4.0] input $one 0.3] rw]
    lmap least {0.42 4.2} {
        set input [dict get [::borsamp::size_switches [dict replace [default_spec] input_min_width $least] \
                                 $one 0.7 4.0 [expr {2.0 * $rw / 5.0}]] input]
        list [dict get $input w] [::borsamp::input_width_key $input]
    }
} -result {{5.00 settling_margin} {5.00 settling_margin}}

cleanupTests
