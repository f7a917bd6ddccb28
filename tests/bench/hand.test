source [file join [file dirname [info script]] .. helpers.tcl]
lappend auto_path [file join $root sizer]
package require borsamp
source [file join $root benches post offset.tcl]
source [file join $root benches post droop.tcl]

set folder [file join $root build tests hand]
file delete -force $folder
file mkdir $folder
set lib [file join $root benches lib]
set cell [file join $root cells sampler.spice]
set limits [file join $root signoff sampler.limits.toml]

# a figure inside two bounds, so that a failure shows the figure
customMatch between {apply {{bounds value} {
    lassign $bounds low high
    expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}}}

proc size_of {name} {
    set path [file join $::lib sizes.sp]
    if {![regexp -line "^\\.param .*\\m$name=(\\S+)" [read_file $path] -> value]
        || ![string is double -strict $value]} {
        error "no number $name in $path"
    }
    return $value
}

# the cell with one line changed, kept in the run folder
proc variant {name pattern replacement} {
    if {[regsub -line $pattern [read_file $::cell] $replacement text] != 1} {
        error "'$pattern' is not in $::cell"
    }
    write_text [file join $::folder $name.spice] $text
}

# a deck as signoff runs it: the corner's models without mismatch, its
# options, the netlist, then the body with its library includes made whole
proc simulate {name corner netlist body} {
    set values [corner_named $::limits $corner]
    set body [regsub -all -line {^\.include lib/} $body ".include $::lib/"]
    set deck [join [list "* $name at $corner" [::borsamp::model_header $values] \
        ".option reltol=1e-4" ".temp [dict get $values temp]" ".param vdd=1.8" \
        ".include $netlist" $body] \n]
    ::borsamp::run_ngspice [file join $::folder $name] $deck {"set numdgt=10"}
}

# one of the benches at tt, and the path of its record
proc bench {deck name netlist} {
    simulate $name tt $netlist [read_file [file join $::root benches $deck.sp]]
    file join $::folder $name $deck.record
}

set cs_nominal [size_of cs_nominal]
set vcms [size_of vcms]
set period [size_of period]

# offset
set nominal [::offset::figures [::offset::read_record [bench offset offset $cell]]]
set gain [dict get $nominal gain]
set cs [expr {$gain * $cs_nominal}]

# side p's island switches drawn out in the sampler, its bottom-plate switch
# 10 % wider
set wide [variant wide {^XWP islandp vcms sump s1e s2e vss islandswitch$} [join {
    "XBP islandp s1e vcms vss sky130_fd_pr__nfet_01v8 w=4.895 l=0.15"
    "XSP islandp s2e sump vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.15"} \n]]
set widened [::offset::figures [::offset::read_record [bench offset wide $wide]]]

# the plate is held by the input switch as p1e falls, so an ideal source
# behind cs stands in for it
set injection [simulate injection tt $cell [join [list \
    ".include lib/sizes.sp" \
    "vdd vdd 0 {vdd}" "vcms vcms 0 {vcms}" \
    "vp1e p1e 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)" \
    "xbuffer p1e s1e s1eb vdd 0 clkbuf" \
    "xextra island s1e vcms 0 sky130_fd_pr__nfet_01v8 w=0.445 l=0.15" \
    "cs island 0 $cs" \
    ".tran 0.01n 40n" \
    ".control" "run" \
    "let shift = v(island) - v(vcms)" \
    "meas tran before find shift at=19n" \
    "meas tran after find shift at=39n" \
    "let step = after - before" "print step" \
    ".endc" ".end"] \n]]

# off switches on one island
foreach corner {ss_hot ff_hot} {
    set output [simulate leakage_$corner $corner $cell [join [list \
        ".include lib/sizes.sp" \
        "vcms vcms 0 {vcms}" "visland island 0 {vcms}" \
        "xbp island 0 vcms 0 sky130_fd_pr__nfet_01v8 w=4.45 l=0.15" \
        "xsp island 0 vcms 0 sky130_fd_pr__nfet_01v8 w=4.45 l=0.15" \
        ".op" ".control" "run" "let leakage = -i(visland)" "print leakage" ".endc" ".end"] \n]]
    dict set leakage $corner [lindex [printed_values $output leakage] 0]
}

# droop
set drawn [::droop::read_record [bench droop droop $cell]]
set leaky [variant leak {^\.ends sampler$} "RLEAK islandp vss 1e9\n.ends sampler"]
set leaked [::droop::read_record [bench droop leak $leaky]]

# the same leak, with the island's mean voltage over the longer hold (from
# the fall of p1e in cycle 4 to the rise of p2e in cycle 5) printed per end
set probe [string map [list \
    ".save v(outp)" ".save v(xdut.islandp) v(outp)" \
    "  run\n" [format "  run\n  meas tran island_hold avg v(xdut.islandp) from=%.6g to=%.6g\n" \
        [expr {4 * $period + 101e-9}] [expr {5 * $period + 105e-9}]]] \
    [read_file [file join $root benches droop.sp]]]
set probed [simulate probe tt $leaky $probe]
set island_hold [printed_values $probed island_hold]

# the wider XBP raised offset_mv by 0.1393 mV, and the island of the small
# deck fell by 0.1406 mV, so electrons left on islandp raise the offset as
# +q/Cs has it. by hand, the kit's toxe of 4.148 nm gives Cox = 8.3 fF/um2
# and a channel of 0.56 fF. with Vth 0.83 V at vsb = 0.7 V (tt constants)
# half its charge is 0.56 fF * (1.8 - 0.7 - 0.83) / 2 = 0.075 fC or 38 uV.
# the overlap of 0.11 fF sees the 1.53 V that the gate falls after the
# channel is gone, 0.17 fC or 86 uV more, so the hand sum is 0.124 mV.
test hand-1.1 {the offset moves by the charge of 10 % more XBP} -body {
    set move [expr {[dict get $widened offset_mv] - [dict get $nominal offset_mv]}]
    set expected [expr {-1e3 * [lindex [printed_values $injection step] 0]}]
    puts [format "hand-1.1: offset move %.4f mV, hand %.4f mV" $move $expected]
    format %.3f [expr {$move / $expected}]
} -match between -result {0.7 1.4}

# 1.42 pA at both corners, the junctions' gmin and nothing else
test hand-2.1 {the off switches of an island leak under 0.5 uV a period at ss_hot} -body {
    set current [dict get $leakage ss_hot]
    puts [format "hand-2.1: island current %.4g A at ss_hot" $current]
    format %.3f [expr {$current * $period / $cs * 1e6}]
} -match between -result {-0.5 0.5}

test hand-2.2 {the off switches of an island leak under 0.5 uV a period at ff_hot} -body {
    set current [dict get $leakage ff_hot]
    puts [format "hand-2.2: island current %.4g A at ff_hot" $current]
    format %.3f [expr {$current * $period / $cs * 1e6}]
} -match between -result {-0.5 0.5}

# the hand value holds the island at vcms through the longer hold. in the
# bench the island floats with its plate once the input switch opens, and the
# switch's injection on their small parasitics pulls both down by 0.17 to
# 0.22 V, so the leak runs from 0.48 V (positive end) and 0.53 V (negative
# end). those give 48.5 and 53.9 uV against the bench's 48.4 and 53.7 uV.
test hand-2.3 {a 1 GOhm leak on islandp droops by vcms period / (R Cs)} -body {
    set droop [dict get [::droop::figures $leaked] droop_uv]
    set expected [expr {$vcms * $period / (1e9 * $cs) * 1e6}]
    puts [format "hand-2.3: droop %.2f uV, hand %.2f uV" $droop $expected]
    format %.3f [expr {$droop / $expected}]
} -match between -result {0.8 1.25}

test hand-2.6 {the leak's droop at each end against its current at the island's hold voltage} -body {
    set ends [::record::ends droop $leaked {normal delayed}]
    set reference [dict get $leaked reference]
    set ratios {}
    foreach end {positive negative} voltage $island_hold {
        set gain [::record::gain droop normal $end [dict get $ends $end normal] $reference]
        set droop [expr {([lindex [dict get $ends $end delayed] 2] - [lindex [dict get $ends $end normal] 2]) / $gain * 1e6}]
        set expected [expr {$voltage * $period / (1e9 * $cs) * 1e6}]
        puts [format "hand-2.6: %s end, island at %.3f V, droop %.2f uV, hand %.2f uV" $end $voltage $droop $expected]
        lappend ratios [expr {$droop / $expected}]
    }
    lassign [lsort -real $ratios] least greatest
    expr {[llength $ratios] == 2 && $least >= 0.8 && $greatest <= 1.25}
} -result 1

# charge taken from islandp acts as electrons left there, so outp and the
# difference rise in the longer hold whatever the input
test hand-2.4 {the leak raises the delayed output at both ends} -body {
    set ends [::record::ends droop $leaked {normal delayed}]
    lmap end {positive negative} {
        set change [expr {[lindex [dict get $ends $end delayed] 2] - [lindex [dict get $ends $end normal] 2]}]
        expr {$change > 0 ? 1 : -1}
    }
} -result {1 1}

test hand-2.5 {the cell as drawn droops under a tenth of the limit} -body {
    set droop [dict get [::droop::figures $drawn] droop_uv]
    puts [format "hand-2.5: droop %.3f uV" $droop]
    format %.3f $droop
} -match between -result {0 5}

cleanupTests
