source [file join [file dirname [info script]] .. helpers.tcl]
lappend auto_path [file join $root sizer]
package require borsamp

set folder [file join $root build tests netlist]
file delete -force $folder
file mkdir $folder
set generator [file join $root cells netlist.tcl]
set parameters [file join $root benches lib parameters.tcl]
set netlist [file join $root cells sampler.spice]
set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
set kit_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__cap_mim_m3_1}

proc subckt_names {path} {
    regexp -all -inline -line {^\.subckt (\S+)} [read_file $path]
}

# generated files

test netlist-1.1 {the committed netlist is what the generator writes from design/sizes.tcl} -body {
    set out [file join $folder sampler.spice]
    lassign [run_tclsh $generator [file join $root design sizes.tcl] $out] status output
    list $status [expr {[read_file $out] eq [read_file $netlist]}]
} -result {0 1}

test netlist-1.2 {the committed bench parameters are what their generator writes} -body {
    set out [file join $folder sizes.sp]
    lassign [run_tclsh $parameters [file join $root design sizes.tcl] $out] status output
    list $status [expr {[read_file $out] eq [read_file [file join $root benches lib sizes.sp]]}]
} -result {0 1}

test netlist-1.3 {a missing sizes file stops the generator with a message} -body {
    run_tclsh $generator [file join $folder none.tcl] [file join $folder none.spice]
} -result [list 1 "netlist: sizes: cannot read [file join $folder none.tcl] (run make size)"]

test netlist-1.4 {a garbled sizes file stops the generator and writes nothing} -body {
    set bad [write_text [file join $folder garbled.tcl] "set sizes \{cs \{units 4\n"]
    set out [file join $folder garbled.spice]
    lassign [run_tclsh $generator $bad $out] status output
    list $status $output [file exists $out]
} -result [list 1 "netlist: sizes: [file join $folder garbled.tcl] cannot be read" 0]

test netlist-1.5 {sizes with a field missing stop the generator} -body {
    set text [string map {" buffer \{" " spare \{"} [read_file [file join $root design sizes.tcl]]]
    set bad [write_text [file join $folder no_buffer.tcl] $text]
    lassign [run_tclsh $generator $bad [file join $folder no_buffer.spice]] status output
    list $status $output
} -match glob -result {1 {netlist: *buffer*}}

test netlist-1.8 {a bootstrap record without lengths stops the generator} -body {
    set text [string map {" lengths \{" " spans \{"} [read_file [file join $root design sizes.tcl]]]
    set bad [write_text [file join $folder no_lengths.tcl] $text]
    lassign [run_tclsh $generator $bad [file join $folder no_lengths.spice]] status output
    list $status $output
} -result {1 {netlist: the bootstrap record has no lengths; make size types them out}}

test netlist-1.9 {a pfet on the bootstrap record's lvt list stops the generator} -body {
    set text [string map {" lvt \{guard\}" " lvt \{guard lift\}"} [read_file [file join $root design sizes.tcl]]]
    set bad [write_text [file join $folder lvt_pfet.tcl] $text]
    lassign [run_tclsh $generator $bad [file join $folder lvt_pfet.spice]] status output
    list $status $output
} -result {1 {netlist: lift is listed as lvt, which only an nfet can be here}}

test netlist-1.10 {an nfet on the lvt list is drawn as the kit's low-threshold nfet} -body {
    set text [string map {" lvt \{guard\}" " lvt \{guard follow\}"} [read_file [file join $root design sizes.tcl]]]
    set changed [write_text [file join $folder lvt_follow.tcl] $text]
    set out [file join $folder lvt_follow.spice]
    lassign [run_tclsh $generator $changed $out] status output
    list $status [regexp -all -line {^X(F|G) .* sky130_fd_pr__nfet_01v8_lvt } [read_file $out]]
} -result {0 2}

test netlist-1.6 {a garbled sizes file stops the parameter generator} -body {
    set bad [write_text [file join $folder garbled.tcl] "set sizes \{cs \{units 4\n"]
    run_tclsh $parameters $bad [file join $folder garbled.sp]
} -result [list 1 "parameters: sizes: [file join $folder garbled.tcl] cannot be read"]

test netlist-1.7 {a clock table whose early edge is not before the late one stops the parameter generator} -body {
    set text [string map {"p1e {0 94.3}" "p1e {0 95.2}"} [read_file [file join $root design sizes.tcl]]]
    set bad [write_text [file join $folder late_early.tcl] $text]
    run_tclsh $parameters $bad [file join $folder late_early.sp]
} -match glob -result {1 {parameters: the clock table * is not one of equal phases with an early edge}}

# devices

test netlist-2.1 {every device is one of the kit's four, every other instance an own subcircuit} -body {
    set cells [subckt_names $netlist]
    set own {}
    foreach {line name} $cells {
        lappend own $name
    }
    set strangers {}
    foreach {line name} $cells {
        foreach device [dict get [read_subckt $netlist $name] devices] {
            set model [dict get $device model]
            if {$model ni $::kit_models && $model ni $own} {
                lappend strangers "$name/[dict get $device name] $model"
            }
        }
    }
    list [lsort $own] $strangers
} -result {{bootswitch caparray clkbuf islandswitch refswitch sampler} {}}

test netlist-2.2 {no element but subcircuit instances, and no m= anywhere} -body {
    set text [read_file $netlist]
    list [regexp -all -line -nocase {^[^*.x\s]} $text] [regexp -all -nocase {\sm\s*=} $text]
} -result {0 0}

test netlist-2.3 {the netlist carries the sizes of design/sizes.tcl} -body {
    set boot [dict get [read_subckt $netlist bootswitch] devices]
    set widths [dict create]
    foreach device $boot {
        dict set widths [dict get $device name] [dict get $device params w]
    }
    set units [llength [dict get [read_subckt $netlist caparray] devices]]
    list [dict get $widths XS] [dict get $widths XC] $units \
        [dict get [lindex [dict get [read_subckt $netlist refswitch] devices] 1] params w]
} -result [list [dict get $sizes switches input w] [dict get $sizes bootstrap side] \
               [expr {2 * [dict get $sizes cs units]}] [dict get $sizes switches reference wp]]

# boot node

# what the drawn bootswitch puts on the boot node (top and gate): the gate of
# a device whose gate is on the node while its channel is not, or whose
# channel is on the node while its gate is not, and the junction of each
# diffusion on one side of the node whose bulk is on the other
proc drawn_boot_node {constants path} {
    set boot {top gate}
    set node $::borsamp::boot_wiring
    foreach device [dict get [read_subckt $path bootswitch] devices] {
        set model [dict get $device model]
        if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        lassign [dict get $device nets] drain gate source bulk
        if {$drain ni $boot && $gate ni $boot && $source ni $boot && $bulk ni $boot} {
            continue
        }
        set type [expr {[string match sky130_fd_pr__nfet_* $model] ? "n" : "p"}]
        set w [dict get $device params w]
        set length [dict get $device params l]
        set constants_of [::borsamp::device_constants $constants $type $length]
        set channel [expr {$drain in $boot && $source in $boot}]
        if {($gate in $boot) != $channel} {
            set node [expr {$node + [::borsamp::gate_load $constants_of $w $length]}]
        }
        foreach diffusion [list $drain $source] {
            if {($diffusion in $boot) != ($bulk in $boot)} {
                set node [expr {$node + $w * [::borsamp::junction $constants_of 0.0]}]
            }
        }
    }
    return $node
}

test netlist-3.1 {the sizer's boot node is the drawn cell's at every corner} -body {
    set w [dict get $sizes switches input w]
    set far {}
    dict for {name constants} [::borsamp::read_all_constants $root] {
        set drawn [drawn_boot_node $constants $netlist]
        set sized [::borsamp::boot_node $constants $w]
        if {abs($drawn - $sized) > 1e-6 * $sized} {
            lappend far "$name [format {%.4g %.4g} $drawn $sized]"
        }
    }
    set far
} -result {}

# a precharge pfet of twice the width puts 8.40 um more gate and junction on
# the node, which the check must see
test netlist-3.2 {a drawn cell that differs from the sizer's is seen} -body {
    set text [string map {"XPC top gate vdd top sky130_fd_pr__pfet_01v8 w=8.40"
                          "XPC top gate vdd top sky130_fd_pr__pfet_01v8 w=16.80"} [read_file $netlist]]
    set changed [write_text [file join $folder wider.spice] $text]
    set constants [dict get [::borsamp::read_all_constants $root] tt]
    set w [dict get $sizes switches input w]
    expr {[drawn_boot_node $constants $changed] > 1.01 * [::borsamp::boot_node $constants $w]}
} -result 1

# the second spec

test netlist-4.1 {the second spec's sizes give a netlist of the kit's least widths or more} -body {
    set sizes_path [file join $folder small_sizes.tcl]
    set out [file join $folder small.spice]
    exec [info nameofexecutable] [file join $root bin borsamp] size \
        [file join $root tests cases sizer small.tcl] $sizes_path
    lassign [run_tclsh $generator $sizes_path $out] status output
    set least_mos [kit_generator_default sky130_fd_pr__nfet_01v8 wmin]
    set least_mim [kit_generator_default sky130_fd_pr__cap_mim_m3_1 wmin]
    set most_mim [kit_generator_default sky130_fd_pr__cap_mim_m3_1 wmax]
    set under {}
    foreach {line name} [subckt_names $out] {
        foreach device [dict get [read_subckt $out $name] devices] {
            if {![dict exists $device params w]} {
                continue
            }
            set w [dict get $device params w]
            if {[dict get $device model] eq "sky130_fd_pr__cap_mim_m3_1"} {
                set bad [expr {$w < $least_mim || $w > $most_mim}]
            } else {
                set bad [expr {$w < $least_mos}]
            }
            if {$bad} {
                lappend under "$name/[dict get $device name] $w"
            }
        }
    }
    list $status $under [regexp {XS in gate out vss sky130_fd_pr__nfet_01v8 w=0.42 } [read_file $out]]
} -result {0 {} 1}

cleanupTests
