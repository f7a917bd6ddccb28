source [file join [file dirname [info script]] sizer_helpers.tcl]

set fixture [file join $root tests cases sizer extracted.spice]
set folder [file join $root build tests parasitics]
file delete -force $folder
file mkdir $folder

# the fixture with some names exchanged, kept in the run folder
proc exchanged {name pairs} {
    write_text [file join $::folder $name.spice] [string map $pairs [read_file $::fixture]]
}

proc rounded {wiring} {
    list [format %.3f [expr {[dict get $wiring boot] * 1e15}]] [dict get $wiring boot_where] \
        [format %.3f [expr {[dict get $wiring floating] * 1e15}]] [dict get $wiring floating_where]
}

# hand values from the fixture, in fF
# boot xip: top 2 to vss; gate 1.5 to vss and 0.5 to inp. top to gate and
#   top to bottom are left out: 4.0
# boot xin: top 3; gate 1 and 0.3 to its bottom: 4.3, the greater
# pair p: plate 20 to vss; island 5 to vss and 1 to sump: 26, the lesser
# pair n: plate 22; island 5: 27. plate to island and side to side left out
test parasitics-1.1 {boot node and floating pair of the fixture by hand} -body {
    rounded [::borsamp::node_wiring $fixture]
} -result {4.300 xin 26.000 p}

test parasitics-1.2 {the other bootstrap cell and the other side, with the names exchanged} -body {
    set path [exchanged swapped {xip_ xin_ xin_ xip_ XIN_ XIP_ platep platen platen platep islandp islandn islandn islandp}]
    rounded [::borsamp::node_wiring $path]
} -result {4.300 xip 26.000 n}

test parasitics-1.3 {a garbled value is an error} -body {
    ::borsamp::node_wiring [exchanged garbled {"C3 xip_gate vss 1.5e-15" "C3 xip_gate vss 1.5e-1x"}]
} -returnCodes error -match glob -result {parasitics: 'C3 xip_gate vss 1.5e-1x' in * is not a capacitor*}

test parasitics-1.4 {a net with no capacitor is an error} -body {
    set text [regsub -all -line {^C\S+ (xin_|XIN_).*$} [read_file $fixture] ""]
    ::borsamp::node_wiring [write_text [file join $folder no_xin.spice] $text]
} -returnCodes error -result {parasitics: no capacitor reaches xin_top}

test parasitics-1.5 {a missing netlist is an error} -body {
    ::borsamp::node_wiring [file join $folder nothing.spice]
} -returnCodes error -match glob -result {parasitics: cannot read *nothing.spice (run signoff extract)}

test parasitics-1.6 {a netlist without capacitors is an error} -body {
    ::borsamp::node_wiring [write_text [file join $folder bare.spice] ".subckt sampler a b\n.ends\n"]
} -returnCodes error -match glob -result {parasitics: no capacitor in *}

test parasitics-2.1 {the written file reads back} -body {
    set path [write_text [file join $folder parasitics.tcl] \
                  [::borsamp::format_parasitics [::borsamp::node_wiring $fixture] fixture.spice]]
    set read [::borsamp::read_parasitics $path]
    list [format %.3g [dict get $read boot]] [format %.3g [dict get $read floating]]
} -result {4.3e-15 2.6e-14}

test parasitics-2.2 {a file without floating is an error} -body {
    set path [write_text [file join $folder short.tcl] "set parasitics {boot 4e-15}\n"]
    ::borsamp::read_parasitics $path
} -returnCodes error -match glob -result {parasitics: * has no floating of 0 F or more}

test parasitics-2.3 {a negative boot is an error} -body {
    set path [write_text [file join $folder negative.tcl] "set parasitics {boot -4e-15 floating 2e-14}\n"]
    ::borsamp::read_parasitics $path
} -returnCodes error -match glob -result {parasitics: * has no boot of 0 F or more}

# the capacitor needed grows by share / (1 - share) times the added wiring
test parasitics-3.1 {5 fF more on the boot node needs 9 x 5 fF more capacitor} -body {
    set corners [dict create c [made_up_corner c]]
    set input {w 4.2 needed 4.2 least 4.2}
    set allowance [::borsamp::bootstrap_capacitor $corners $input]
    set extracted [::borsamp::bootstrap_capacitor $corners $input [expr {$::borsamp::boot_wiring + 5e-15}]]
    set share $::borsamp::boot_share
    format %.4f [expr {([dict get $extracted needed] - [dict get $allowance needed]) / ($share / (1 - $share) * 5e-15)}]
} -result 1.0000

test parasitics-3.2 {20 fF of plate wiring lowers the floating step as charge over twice the node} -body {
    set spec [::borsamp::read_spec [file join $root design spec.tcl]]
    set corners [dict create c [made_up_corner c]]
    set switches {input {w 4.2 needed 2.1 least 4.2} bottom_plate {w 4.45} summing {w 4.45} reference {w 3.81 wp 14.94}}
    set bare [::borsamp::floating_step $spec $corners 0.7 $switches]
    set wired [::borsamp::floating_step $spec $corners 0.7 $switches 20e-15]
    set hand [expr {[dict get $wired charge] / 2.0 / ([dict get $bare node] + 20e-15)}]
    list [expr {[dict get $wired dv] < [dict get $bare dv]}] [format %.6f [expr {[dict get $wired dv] / $hand}]]
} -result {1 1.000000}

test parasitics-3.3 {the sizes file names the wiring and its source} -body {
    set path [write_text [file join $folder given.tcl] "set parasitics {boot 7e-15 floating 3e-14}\n"]
    lassign [run_tclsh [file join $root bin borsamp] size design/spec.tcl [file join $folder sizes.tcl] $path] status output
    list $status [regexp -line {^    wiring \{boot 7e-15 floating 3e-14 source \S+given.tcl\}$} [read_file [file join $folder sizes.tcl]]]
} -result {0 1}

test parasitics-4.1 {the committed wiring is what the layout drawn from the committed sizes gives} -body {
    set status [catch {
        exec make -s -C $root layout cells 2>@1
        exec sh -c "cd [list $root] && signoff extract signoff/sampler.toml sampler" 2>@1
    } message]
    if {$status} {
        error "build or extraction failed: $message"
    }
    set out [file join $folder fresh.tcl]
    lassign [run_tclsh [file join $root bin borsamp] parasitics build/extracted/sampler.spice $out] status output
    list $status [expr {[read_file $out] eq [read_file [file join $root design parasitics.tcl]]}]
} -result {0 1}

cleanupTests
