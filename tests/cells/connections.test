source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root cells connections.tcl]

set netlist [file join $root cells sampler.spice]
set cases [file join $root tests cases sampler]
set folder [file join $root build tests connections]
file delete -force $folder
file mkdir $folder

proc breaks_of {path} {
    join [::connections::check [::connections::devices $path]] \n
}

# the generated netlist with each pair of strings replaced, as a file of its own
proc edited {name changes} {
    set text [read_file $::netlist]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "'$from' is not in $::netlist"
        }
        set text [string map [list $from $to] $text]
    }
    write_text [file join $::folder $name] $text
}

# number of the first line of the generated netlist that starts with prefix
proc line_of {prefix} {
    set lines [split [read_file $::netlist] \n]
    expr {[lsearch -glob $lines "$prefix*"] + 1}
}

proc shapes {devices} {
    lmap device $devices {
        list [dict get $device name] [dict get $device kind] [dict get $device pins]
    }
}

# the script as a user starts it, from the project root, with stdout and
# stderr apart
proc run_script {args} {
    run_apart $::folder [list [info nameofexecutable] cells/connections.tcl {*}$args]
}

# generated netlist

test connections-1.1 {the generated sampler keeps its plates} -body {
    ::connections::check [::connections::devices $netlist]
} -result {}

test connections-1.2 {a sampler written afresh from design/sizes.tcl keeps its plates} -body {
    set fresh [file join $folder fresh.spice]
    exec [info nameofexecutable] [file join $root cells netlist.tcl] \
        [file join $root design sizes.tcl] $fresh
    breaks_of $fresh
} -result {}

test connections-1.3 {devices are flattened with hierarchical names} -body {
    set devices [::connections::devices $netlist]
    set named [dict create]
    foreach device $devices {
        dict set named [dict get $device name] $device
    }
    list [llength $devices] \
        [dict get $named XIP/XS pins] [dict get $named XIP/XS cell] \
        [dict get $named XRNP/XP pins] [dict get $named XCS/XN2 pins] [dict get $named XWN/XS kind]
} -result {64 {d inp g XIP/gate s platep b vss} bootswitch {d platen g s2nb s vrefp b vdd} {upper islandn lower platen} nfet}

test connections-1.4 {continuations, upper case, spaced = and inline comments read the same} -body {
    set text [string toupper [read_file $netlist]]
    set text [regsub -all -line {^(X\S+( \S+)+?) (W=)} $text "\\1 \$ nets end here\n+ \\3"]
    set text [string map {= " = "} $text]
    set path [write_text [file join $folder folded.spice] $text]
    list [string match "*\n+ W = *" $text] \
        [expr {[shapes [::connections::devices $path]] eq [shapes [::connections::devices $netlist]]}] \
        [breaks_of $path]
} -result {1 1 {}}

# broken plates

test connections-2.1 {MIM terminals reversed put the reference gates on the capm plate} -body {
    breaks_of [file join $cases plates_swapped.spice]
} -match glob -result {side p: the met3 plate islandp carries the nfet XBP to vcms*side p: the met3 plate islandp has no input switch from inp*side p: the capm plate platep carries the nfet XRPP/XN to vrefp*side p: the capm plate platep carries the pfet XRPN/XP to vrefn*side n: the capm plate platen carries the nfet XRNN/XN to vrefn*side n: the capm plate platen has no summing switch to sumn}

test connections-2.2 {reference switches on the islands} -body {
    breaks_of [file join $cases reference_on_island.spice]
} -match glob -result {side p: the met3 plate platep has no reference switch to vrefp*side p: the capm plate islandp carries the nfet XRPP/XN to vrefp*side n: the met3 plate platen has no reference switch to vrefn*side n: the capm plate islandn carries the pfet XRNP/XP to vrefp}

test connections-2.3 {an extra nfet on the met3 plate} -body {
    breaks_of [file join $cases extra_on_plate.spice]
} -match glob -result {side p: the met3 plate platep carries the nfet XDP to vss}

test connections-2.4 {side n units on the plate of side p} -body {
    breaks_of [file join $cases sides_share_plate.spice]
} -match glob -result {side p: XCS/XN1, XCS/XN2, XCS/XN3, XCS/XN4 of caparray have capm on islandn and met3 on platep, unlike XCS/XP1 *side n: the met3 plate platep carries the nfet XIP/XS to inp*sides p and n share the net platep}

test connections-2.5 {the vcms switch on the met3 plate} -body {
    breaks_of [edited vcms_on_plate.spice [list "XWP islandp vcms sump s1e s2e vss islandswitch" [join {
        "XBP platep s1e vcms vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.15"
        "XSP islandp s2e sump vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.15"} \n]]]
} -match glob -result {side p: the met3 plate platep carries the nfet XBP to vcms*side p: the capm plate islandp has no vcms switch}

test connections-2.6 {one MIM unit reversed} -body {
    breaks_of [edited one_reversed.spice {"XN3 islandn platen " "XN3 platen islandn "}]
} -match glob -result {side n: XCS/XN3 of caparray has capm on platen and met3 on islandn, unlike XCS/XN1 with capm on islandn and met3 on platen}

test connections-2.7 {a side with no MIM unit} -body {
    set text [read_file $netlist]
    set text [regsub -all -line {^XN\d+ islandn platen .*\n} $text ""]
    breaks_of [write_text [file join $folder no_units.spice] $text]
} -match glob -result {side n: no MIM unit of caparray joins the input switch from inn or the summing switch to sumn}

test connections-2.8 {a MIM unit on nets of neither side} -body {
    set unit [lindex [regexp -line -inline {^XP1 islandp platep .*$} [read_file $netlist]] 0]
    breaks_of [edited stray_unit.spice [list $unit "$unit\nXP9 islandq plateq [lrange $unit 3 end]"]]
} -match glob -result {MIM unit XCS/XP9 of caparray joins XCS/islandq and XCS/plateq, on neither side}

test connections-2.9 {two input switches on one plate} -body {
    breaks_of [edited second_input.spice {"XIN inn platen s1 s1b vdd vss bootswitch" "XIN inn platen s1 s1b vdd vss bootswitch\nXIQ inp platep s1 s1b vdd vss bootswitch"}]
} -match glob -result {side p: the met3 plate platep carries more than one input switch from inp (XIP/XS, XIQ/XS)}

test connections-2.10 {the sides are found from the input and summing ports given} -body {
    ::connections::check [::connections::devices $netlist] \
        {input {p inn n inp} summing {p sump n sumn} references {vrefp vrefn} common vcms}
} -match glob -result {*has no input switch from inn*}

# reading errors

test connections-3.1 {a missing file} -body {
    ::connections::devices [file join $folder nosuch.spice]
} -returnCodes error -match glob -result {no netlist at */build/tests/connections/nosuch.spice}

test connections-3.2 {a truncated instance line} -body {
    ::connections::devices [file join $cases truncated_line.spice]
} -returnCodes error -match glob -result {XRPN calls s2n, which is not a subcircuit of the netlist (line 50 of */truncated_line.spice)}

test connections-3.3 {no subcircuit sampler} -body {
    ::connections::devices [edited renamed.spice {".subckt sampler " ".subckt sampler2 " ".ends sampler" ".ends sampler2"}]
} -returnCodes error -match glob -result {no subcircuit sampler in */renamed.spice}

test connections-3.4 {an instance of an undefined subcircuit} -body {
    ::connections::devices [edited undefined.spice {"platen vss caparray" "platen vss caparray2"}]
} -returnCodes error -match glob -result "XCS calls caparray2, which is not a subcircuit of the netlist (line [line_of XCS] of */undefined.spice)"

test connections-3.5 {one net short of a subcircuit} -body {
    ::connections::devices [edited short_instance.spice {"XRPN platep vrefn s2n s2nb vdd vss " "XRPN platep vrefn s2n s2nb vdd "}]
} -returnCodes error -match glob -result "XRPN has 5 nets, subcircuit refswitch takes 6 (line [line_of XRPN] of */short_instance.spice)"

test connections-3.6 {one net short of a device} -body {
    ::connections::devices [edited short_device.spice {"XB island early common vss " "XB island early common "}]
} -returnCodes error -match glob -result "XB has 3 nets, sky130_fd_pr__nfet_01v8 takes 4 (line [line_of {XB island}] of */short_device.spice)"

test connections-3.7 {an unknown device model} -body {
    ::connections::devices [edited thick.spice {"XS island transfer sum vss sky130_fd_pr__nfet_01v8" "XS island transfer sum vss sky130_fd_pr__nfet_g5v0d10v5"}]
} -returnCodes error -match glob -result "XS is a sky130_fd_pr__nfet_g5v0d10v5, a device model the check does not know (line [line_of {XS island}] of */thick.spice)"

test connections-3.8 {a parameter without a value} -body {
    set line [lindex [regexp -line -inline {^XS island .*$} [read_file $netlist]] 0]
    ::connections::devices [edited no_value.spice [list $line [regsub {=[^=\s]+$} $line =]]]
} -returnCodes error -match glob -result "parameter l has no value (line [line_of {XS island}] of */no_value.spice)"

test connections-3.9 {an element other than an X instance} -body {
    ::connections::devices [edited element.spice {".ends sampler" "C1 islandp vss 10f\n.ends sampler"}]
} -returnCodes error -match glob -result {C1 in subcircuit sampler is not an X instance, the only element read (line * of */element.spice)}

test connections-3.10 {a file cut short inside a subcircuit} -body {
    ::connections::devices [edited cut.spice {".ends sampler" ""}]
} -returnCodes error -match glob -result "subcircuit sampler has no .ends (line [line_of {.subckt sampler}] of */cut.spice)"

# script

test connections-4.1 {the script passes the generated netlist} -body {
    run_script
} -result {0 {connections: plates as drawn
} {}}

test connections-4.2 {the script fails the swapped plates, every line to stderr} -body {
    lassign [run_script tests/cases/sampler/plates_swapped.spice] status printed complaint
    set lines [split [string trimright $complaint \n] \n]
    list $status $printed [llength $lines] \
        [llength [lsearch -all -inline -not -glob $lines "connections: side ?: *"]] [lindex $lines 5]
} -result {1 {} 24 0 {connections: side p: the capm plate platep carries the nfet XIP/XS to inp}}

test connections-4.3 {the script stops on a reading error} -body {
    run_script tests/cases/sampler/truncated_line.spice
} -result {1 {} {connections: XRPN calls s2n, which is not a subcircuit of the netlist (line 50 of tests/cases/sampler/truncated_line.spice)
}}

cleanupTests
