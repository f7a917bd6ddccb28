#!/usr/bin/env tclsh
# types out the sampler's datasheet from a whole sign-off run of the extracted cell:
#   tclsh views/datasheet.tcl [RUN [PAGE [PICTURES]]]
#   (build/signoff/sampler, doc/datasheet.md, doc/pictures)

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require borsamp
source [file join $root views run.tcl]
source [file join $root views plot.tcl]
source [file join $root benches post fft.tcl]
source [file join $root benches post offset.tcl]
source [file join $root benches post stress.tcl]

namespace eval ::datasheet {
    variable netlist cells/sampler.spice
    variable lef views/sampler.lef
    variable long_run doc/montecarlo.md
    variable typical tt
    variable drive_corners {ss_cold ff_hot}
    variable histogram_bins 8
    variable pictures {
        spectrum datasheet_spectrum.svg
        offset datasheet_offset.svg
        drive datasheet_drive.svg
        layout sampler.png
    }
    variable ports {
        inp {differential input, side p}
        inn {differential input, side n}
        vrefp {upper DAC level}
        vrefn {lower DAC level}
        vcms {summing-side common mode, held on the islands while sampling}
        sump {summing node of the integrator, side p}
        sumn {summing node of the integrator, side n}
        p1 {sampling phase, input switches}
        p1e {sampling phase, early, bottom-plate switches}
        p2e {transfer phase, early, summing switches}
        p2dp {transfer phase for d = +1 (side p to vrefp)}
        p2dn {transfer phase for d = \u22121 (side p to vrefn)}
        vdd {supply}
        vss {ground and substrate}
    }
}

proc ::datasheet::fail {message} {
    error "datasheet: $message"
}

# figures as printed: five significant digits in fixed notation, so that the
# staleness check can hold them to one unit of their last digit
proc ::datasheet::number {value {digits 5}} {
    if {![string is double -strict $value]} {
        fail "'$value' is not a number"
    }
    if {$value == 0} {
        return 0
    }
    set places [expr {$digits - 1 - int(floor(log10(abs($value))))}]
    set text [format %.*f [expr {max(0, $places)}] $value]
    if {$places > 0 && abs($text) >= 10.0 ** ($digits - $places)} {
        set text [format %.*f [expr {$places - 1}] $value]
    }
    if {[string index $text 0] eq "-"} {
        set text "\u2212[string range $text 1 end]"
    }
    return $text
}

# a value of the specification or of a table as written there
proc ::datasheet::plain {value} {
    if {![string is double -strict $value]} {
        fail "'$value' is not a number"
    }
    set text [expr {$value == round($value) ? [format %.0f $value] : [format %g $value]}]
    return [string map {- \u2212} $text]
}

proc ::datasheet::fixed {value places} {
    set text [format %.*f $places $value]
    if {[string index $text 0] eq "-"} {
        set text "\u2212[string range $text 1 end]"
    }
    return $text
}

# table.md of the run, row by row, keyed by the row's words
proc ::datasheet::read_table {run} {
    set path [file join $run spec table.md]
    set lines [split [string trim [::run::read_text datasheet $path]] \n]
    set header [lmap cell [split [string trim [lindex $lines 0] |] |] {string trim $cell}]
    if {$header ne {Row Limit Worst Unit Where Least Greatest Status}} {
        fail "$path does not begin with the table's header line"
    }
    set table [dict create]
    foreach line [lrange $lines 2 end] {
        set line [string map {\\| \u0001} $line]
        set cells [lmap cell [split [string trim $line |] |] {string map {\u0001 |} [string trim $cell]}]
        if {[llength $cells] != 8} {
            fail "a line of $path holds [llength $cells] cells, not 8: $line"
        }
        dict set table [lindex $cells 0] [dict create worst [lindex $cells 2] status [lindex $cells 7]]
    }
    return $table
}

# per corner, the figure of a row: the value, or for a row of mismatch
# samples the end of mean +- 3 sigma farther from the middle of the limits
proc ::datasheet::row_figures {row values} {
    set name [dict get $row name]
    set middle 0.0
    if {[dict exists $row min] && [dict exists $row max]} {
        set middle [expr {([dict get $row min] + [dict get $row max]) / 2.0}]
    }
    set figures [dict create]
    foreach entry $values {
        if {[dict get $entry row] ne $name} {
            continue
        }
        set corner [::run::corner_of $entry]
        set value [dict get $entry value]
        if {![dict exists $figures $corner]
            || abs($value - $middle) > abs([dict get $figures $corner] - $middle)} {
            dict set figures $corner $value
        }
    }
    return $figures
}

# worst and best by the row's sense; a row with both limits is judged by the
# distance from their middle
proc ::datasheet::rank {row figures} {
    set min [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    set scored {}
    dict for {corner value} $figures {
        if {$min ne "" && $max ne ""} {
            set badness [expr {abs($value - ($min + $max) / 2.0)}]
        } elseif {$min ne ""} {
            set badness [expr {-$value}]
        } else {
            set badness $value
        }
        lappend scored [list $badness $corner $value]
    }
    set scored [lsort -real -index 0 $scored]
    return [list [lrange [lindex $scored end] 1 2] [lrange [lindex $scored 0] 1 2]]
}

proc ::datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [plain [dict get $row min]]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [plain [dict get $row max]]"
    }
    return [join $parts ", "]
}

# the rows in the order of the specification, the stress row last, each with
# its limit and its worst, typical and best figure; signoff's own worst must
# agree with the one found here
proc ::datasheet::spec_rows {root run values} {
    variable typical
    set table [read_table $run]
    set expected [::run::expected_rows datasheet $root]
    set rows [::run::spec_rows datasheet $root]
    set ordered [concat [lsearch -all -inline -not $rows {*stress.outside_ns*}] \
                     [lsearch -all -inline $rows {*stress.outside_ns*}]]

    set result {}
    foreach row $ordered {
        set name [dict get $row name]
        set about [dict get $row about]
        if {![dict exists $table $about]} {
            fail "$run/spec/table.md has no row '$about' ($name)"
        }
        set figures [row_figures $row $values]
        if {[dict size $figures] == 0} {
            fail "$run has no value of $name"
        }
        lassign [rank $row $figures] worst best
        set printed [dict get $table $about worst]
        if {![string is double -strict $printed]} {
            fail "the worst figure of $name in table.md, '$printed', is not a number"
        }
        if {abs([lindex $worst 1] - $printed) > max(abs($printed) * 1e-4, 1e-12)} {
            fail "the worst figure of $name is [lindex $worst 1] at [lindex $worst 0] here and $printed in table.md"
        }

        if {[dict get $expected $name] eq ""} {
            set typical_value [lindex $worst 1]
        } elseif {[dict exists $figures $typical]} {
            set typical_value [dict get $figures $typical]
        } else {
            set typical_value ""
        }
        lappend result [dict create name $name about $about limit [limit_text $row] \
            unit [dict get $row unit] stretch [dict exists $row stretch] \
            worst $worst best $best typical $typical_value figures $figures \
            layout [expr {[dict get $expected $name] eq ""}] \
            status [dict get $table $about status]]
    }
    return $result
}

# stress

# per corner of the stress row, the device table of the bench's post script,
# whose longest time outside must be the run's own figure
proc ::datasheet::stress {run row} {
    set result {}
    dict for {corner value} [dict get $row figures] {
        set path [file join $run spec stress $corner stress.record]
        if {![file readable $path]} {
            fail "$run has no stress record at $corner ($path)"
        }
        if {[catch {::stress::post::figures [::stress::post::read_record $path]} figures]} {
            fail $figures
        }
        set outside [dict get $figures outside_ns]
        if {abs($outside - $value) > max(abs($value) * 1e-6, 1e-9)} {
            fail "the stress record at $corner gives $outside ns outside and the run's figure is $value ns"
        }
        lappend result $corner $figures
    }
    return $result
}

# the device with the largest share of its limit, by one bias
proc ::datasheet::worst_device {table key kind} {
    variable ::stress::post::oxide
    variable ::stress::post::channel
    variable ::stress::post::bulk
    set best ""
    set best_share -1
    foreach device $table {
        if {$kind ne "" && [dict get $device kind] ne $kind} {
            continue
        }
        switch -- $key {
            oxide {
                set value [expr {abs([dict get $device vgs]) >= abs([dict get $device vgd])
                                 ? [dict get $device vgs] : [dict get $device vgd]}]
                set share [expr {abs($value) / $oxide}]
            }
            vds {
                set value [dict get $device vds]
                set share [expr {abs($value) / $channel}]
            }
            vbs {
                lassign [dict get $bulk $kind] low high
                set value [dict get $device vbs]
                set share [expr {$value < 0 ? $value / $low : $value / $high}]
            }
        }
        if {$share > $best_share} {
            set best_share $share
            set best [list [dict get $device name] $value [dict get $device outside]]
        }
    }
    return $best
}

# gate drive

# groups of inp, inn, drivep and driven, one per cycle of the pedestal bench
proc ::datasheet::read_drive {path} {
    set keys {inp inn drivep driven}
    set groups {}
    set group ""
    set open 0
    set number 0
    foreach line [split [string trim [::run::read_text datasheet $path]] \n] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            fail "line $number of $path is not 'name = value': $line"
        }
        if {$key eq "case"} {
            if {$open} {
                lappend groups $group
            }
            set group [dict create]
            set open 1
            continue
        }
        if {!$open || $key ni $keys || [dict exists $group $key]} {
            fail "line $number of $path holds $key out of place"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "line $number of $path gives $key the value '$value', which is not a number"
        }
        dict set group $key $value
    }
    if {$open} {
        lappend groups $group
    }
    if {[llength $groups] == 0} {
        fail "$path holds no cycles"
    }
    foreach group $groups {
        if {[dict size $group] != [llength $keys]} {
            fail "a cycle of $path lacks [join [lmap key $keys {if {[dict exists $group $key]} continue; set key}] {, }]"
        }
    }
    return $groups
}

# gate minus input against the input, per side, averaged over the cycles of
# each level
proc ::datasheet::drive {run corners} {
    set result {}
    foreach corner $corners {
        set groups [read_drive [file join $run spec pedestal $corner drive.record]]
        foreach side {p n} {
            set sums [dict create]
            foreach group $groups {
                set level [format %.4f [dict get $group in$side]]
                dict lappend sums $level [dict get $group drive$side]
            }
            set points {}
            foreach level [lsort -real [dict keys $sums]] {
                set drives [dict get $sums $level]
                lappend points $level [expr {[tcl::mathop::+ {*}$drives] / [llength $drives]}]
            }
            dict set result $corner $side $points
        }
    }
    return $result
}

# spectrum and offset samples

proc ::datasheet::spectrum {run corner fs} {
    set path [file join $run spec fft $corner fft.record]
    if {[catch {::fft::read_record $path} record]} {
        fail $record
    }
    set figures [::fft::figures $record]
    set points [dict get $record points]
    set bin [dict get $record bin]
    set magnitudes [::fft::magnitudes [dict get $record samples]]
    set signal [lindex $magnitudes $bin]
    set spectrum {}
    for {set index 1} {$index <= $points / 2} {incr index} {
        set magnitude [lindex $magnitudes $index]
        set level [expr {$magnitude > 0 ? 20.0 * log10($magnitude / $signal) : -400.0}]
        lappend spectrum [expr {$index * $fs / $points / 1e6}] $level
    }
    return [dict merge $figures [dict create points $points bin $bin spectrum $spectrum \
                                     frequency [expr {$bin * $fs / $points}]]]
}

# every mismatch sample's offset at one corner, against the run's mean and
# 3 sigma
proc ::datasheet::offsets {run corner count pair} {
    set folders [glob -nocomplain -type d -directory [file join $run spec offset] ${corner}_sample_*]
    if {[llength $folders] != $count} {
        fail "$run holds [llength $folders] offset samples at $corner, not $count"
    }
    set offsets {}
    foreach folder [lsort -dictionary $folders] {
        set path [file join $folder offset.record]
        if {[catch {::offset::figures [::offset::read_record $path]} figures]} {
            fail $figures
        }
        lappend offsets [expr {[dict get $figures offset_mv] * 1e3}]
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / $count}]
    set squares 0.0
    foreach offset $offsets {
        set squares [expr {$squares + ($offset - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    lassign [lsort -real $pair] low high
    if {abs($mean - 3 * $sigma - $low * 1e3) > 1e-3 || abs($mean + 3 * $sigma - $high * 1e3) > 1e-3} {
        fail "the offset samples at $corner give mean $mean uV and sigma $sigma uV, which do not match the run's $low and $high mV"
    }
    return [dict create offsets $offsets mean $mean sigma $sigma]
}

# the cell's ports, in the order of the netlist, with the LEF's directions
proc ::datasheet::pins {root} {
    variable netlist
    variable lef
    variable ports
    set text [::run::read_text datasheet [file join $root $netlist]]
    if {![regexp -line {^\.subckt sampler (.*)$} $text -> names]} {
        fail "$netlist has no .subckt sampler"
    }
    set abstract [::run::read_text datasheet [file join $root $lef]]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $abstract -> width height]} {
        fail "$lef gives no SIZE"
    }
    set result {}
    foreach name [regexp -all -inline {\S+} $names] {
        if {![regexp "PIN $name\\s+DIRECTION (\\w+) ;" $abstract -> direction]} {
            fail "$lef has no direction for pin $name"
        }
        if {![dict exists $ports $name]} {
            fail "the datasheet has no words for port $name"
        }
        set meaning [subst -nocommands -novariables [dict get $ports $name]]
        lappend result [list $name [string tolower $direction] $meaning]
    }
    return [dict create pins $result width $width height $height]
}

proc ::datasheet::level {name sizes} {
    set spec [dict get $sizes spec]
    switch -- $name {
        inp - inn {
            return "[fixed [dict get $spec vcm] 2] V common mode, [fixed [dict get $spec swing] 2] V peak-to-peak differential"
        }
        vrefp - vrefn - vdd {
            return "[fixed [dict get $spec $name] 2] V"
        }
        vcms {
            return "[fixed [dict get $sizes vcms] 2] V"
        }
        vss {
            return "0 V"
        }
        sump - sumn {
            return "held at [fixed [dict get $sizes vcms] 2] V by the integrator"
        }
        default {
            return "0 to [fixed [dict get $spec vdd] 2] V"
        }
    }
}

# device types of the bootstrap cell's roles, as cells/netlist.tcl draws them
namespace eval ::datasheet {
    variable roles {
        bottom nfet precharge pfet pass pfet tie pfet guard nfet discharge nfet
        ground nfet follow nfet relay nfet lift pfet
    }
}

# the page and its pictures hold a minus sign outside Latin-1, so they are
# written as UTF-8 whatever the locale
proc ::datasheet::write {path text} {
    set channel [open $path.new w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

proc ::datasheet::row_line {row} {
    lassign [dict get $row worst] worst_corner worst
    lassign [dict get $row best] best_corner best
    set typical [dict get $row typical]
    if {[dict get $row layout]} {
        set typical_text [number $typical]
        set worst_text "[number $worst] (layout)"
        set best_text [number $best]
    } else {
        set typical_text "not run"
        if {$typical ne ""} {
            set typical_text [number $typical]
        }
        set worst_text "[number $worst] ($worst_corner)"
        set best_text "[number $best] ($best_corner)"
    }
    set about [string map {| \\|} [dict get $row about]]
    set kind [expr {[dict get $row stretch] ? "stretch" : "binding"}]
    return "| $about | $kind | [dict get $row limit] | $worst_text | $typical_text | $best_text | [dict get $row unit] | [dict get $row status] |"
}

proc ::datasheet::page {figures} {
    dict with figures {}
    set spec [dict get $sizes spec]
    set vdd [dict get $spec vdd]
    set fs [dict get $spec fs]
    set period_ns [expr {1e9 / $fs}]
    set lines {}

    lappend lines "<!-- generated by views/datasheet.tcl from a whole sign-off run; make datasheet remakes it -->" "" \
        "# Sampler datasheet" "" $run_line "" \
        "The sampler is the input branch pair of the first integrator of a second-order 1-bit delta-sigma modulator at [fixed $vdd 1] V, [number [expr {$fs / 1e6}] 2] MHz and OSR [dict get $spec osr]. Each side's sampling capacitor ([dict get $sizes cs units] MIM units, [number [expr {[dict get $sizes cs nominal] * 1e12}] 4] pF nominal) tracks the input through a bootstrapped nfet while its island is held at vcms, and is sampled when the bottom-plate switch opens (p1e). In the transfer phase the capacitor's input plate is driven to vrefp or vrefn by the DAC decision, and its island gives up its charge to the integrator's summing node (p2e). The cell contains only the kit's 1.8 V nfets and pfets, one low-threshold nfet per bootstrap cell and MIM capacitors. The integrator, its OTA and the clock generator are not part of it." ""

    # pins
    lappend lines "## Pins" "" "| pin | direction | level | function |" "|---|---|---|---|"
    foreach pin [dict get $layout pins] {
        lassign $pin name direction meaning
        lappend lines "| $name | $direction | [level $name $sizes] | $meaning |"
    }
    lappend lines ""

    # operating conditions
    lappend lines "## Operating conditions" "" "| quantity | value |" "|---|---|" \
        "| supply vdd | [fixed $vdd 2] V |" \
        "| input common mode | [fixed [dict get $spec vcm] 2] V |" \
        "| differential input swing | [fixed [dict get $spec swing] 2] V peak-to-peak |" \
        "| DAC levels vrefp and vrefn | [fixed [dict get $spec vrefp] 2] V and [fixed [dict get $spec vrefn] 2] V |" \
        "| summing-side common mode vcms | [fixed [dict get $sizes vcms] 2] V |" \
        "| sample rate | [number [expr {$fs / 1e6}] 2] MHz ([number $period_ns 3] ns period) |" \
        "| oversampling ratio | [dict get $spec osr] |" \
        "| input source | ideal voltage source on each of inp and inn. A source resistance adds to the on-resistance of the input and bottom-plate switches in the track-phase time constant. The sizer gives the whole series resistance of its budget, [number [dict get $sizes budget resistance] 4] ohm at [number [expr {[dict get $sizes cs high] * 1e12}] 4] pF, to those two switches, so a source of a few hundred ohms per side meets the settling row and one of a few kilohms fails it. |" ""
    lappend lines "The phases are given from the rise of p1. The bottom-plate switch opens [number [expr {[dict get $sizes turn_off delay] * 1e9}] 2] ns before the input switch, which covers the turn-off time of [number [expr {[dict get $sizes turn_off time] * 1e9}] 3] ns at [dict get $sizes turn_off corner] and the skew between the phases." "" \
        "| phase | rises | falls |" "|---|---|---|"
    dict for {phase times} [dict get $sizes clocks] {
        lassign $times rise fall
        set name [expr {$phase eq "p2d" ? "p2dp or p2dn" : $phase}]
        lappend lines "| $name | [fixed $rise 1] ns | [fixed $fall 1] ns |"
    }
    lappend lines "" "The figures below were measured on the extracted layout at the corners of the specification:" "" \
        "| corner | process | vdd | temperature | resistors and capacitors |" "|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [fixed [dict get $corner vdd] 2] V | [plain [dict get $corner temp]] C | [dict get $corner res] |"
    }
    lappend lines ""

    # performance
    lappend lines "## Performance" "" \
        "Worst and best are taken over the corners, each with its corner, and typical is the figure at [dict get $figures typical_corner]. The offset row's figure at a corner is the end of mean \u00b1 3 sigma of [dict get $offset count] mismatch samples that lies farther from zero." "" \
        "| row | kind | limit | worst | typical | best | unit | status |" "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines [row_line $row]
    }
    lappend lines "" "The area is the bounding box of the layout, [number [dict get $layout width] 5] by [number [dict get $layout height] 5] um." ""

    # pictures
    lappend lines "## Output spectrum" "" \
        "!\[output spectrum at [dict get $figures typical_corner]\](pictures/[dict get $figures picture_names spectrum])" "" \
        "The differential output of the fft bench at [dict get $figures typical_corner]: [dict get $spectrum points] samples with the input at bin [dict get $spectrum bin] ([number [expr {[dict get $spectrum frequency] / 1e6}] 4] MHz), rectangular window, in dB against the input tone. The DAC code is held, so bin 0 is left out. The SFDR is [number [dict get $spectrum sfdr_db]] dB, the second harmonic [number [dict get $spectrum hd2_dbc]] dBc and the third [number [dict get $spectrum hd3_dbc]] dBc." ""
    set long [dict get $figures long_run]
    lappend lines "## Offset" "" \
        "!\[offset histogram at [dict get $figures typical_corner]\](pictures/[dict get $figures picture_names offset])" "" \
        "The input-referred offset of [dict get $offset count] mismatch samples at [dict get $figures typical_corner] has a mean of [number [dict get $offset mean] 3] uV and a standard deviation of [number [dict get $offset sigma] 3] uV. A long run of [dict get $long count] samples at each corner (make mc-long, seeds [dict get $long first] to [dict get $long last], doc/montecarlo.md) gives a standard deviation of [number [expr {[dict get $long sigma] * 1e3}] 3] uV at [dict get $figures typical_corner] and a worst |mean| + 3 sigma of [dict get $long worst] mV at [dict get $long where]." ""
    lappend lines "## Bootstrapped gate drive" "" \
        "!\[gate drive against the input\](pictures/[dict get $figures picture_names drive])" "" \
        "The input switch's gate minus its input, 5 ns before the bottom-plate switch opens, over the pedestal bench's input levels (each level averaged over its two cycles):" "" \
        "| corner | side | least | greatest |" "|---|---|---|---|"
    dict for {corner sides} $drive {
        dict for {side points} $sides {
            set values [lmap {input value} $points {set value}]
            lappend lines "| $corner | $side | [number [tcl::mathfunc::min {*}$values] 4] V | [number [tcl::mathfunc::max {*}$values] 4] V |"
        }
    }
    lappend lines ""

    # stress
    lappend lines "## Device stress" "" \
        "The stress bench runs the extracted cell at [join [dict keys $stress] {, }] with the input at its two ends and both DAC codes, and holds every device to the kit's operating range. The table gives, per corner, the device nearest each bound and the time it spends outside the range in one period." "" \
        "| corner | bias | kit's range | device | worst | time outside |" "|---|---|---|---|---|---|"
    set oxide [number $::stress::post::oxide 3]
    lassign [dict get $::stress::post::bulk nfet] nlow nhigh
    lassign [dict get $::stress::post::bulk pfet] plow phigh
    dict for {corner record} $stress {
        set table [dict get $record table]
        foreach {label range key kind} [list \
                "gate to source or drain" "within \u00b1$oxide V" oxide "" \
                "drain to source" "within \u00b1$oxide V" vds "" \
                "bulk to source, nfet" "[number $nlow 3] to +[number $nhigh 2] V" vbs nfet \
                "bulk to source, pfet" "[number $plow 2] to +[number $phigh 3] V" vbs pfet] {
            lassign [worst_device $table $key $kind] device value outside
            lappend lines "| $corner | $label | $range | $device | [number $value 4] V | [number [expr {$outside * 1e9}] 3] ns |"
        }
    }
    lappend lines ""
    dict for {corner record} $stress {
        set outside [lmap device [dict get $record table] {
            if {[dict get $device outside] <= 0} continue
            format "%s (%s ns)" [dict get $device name] [number [expr {[dict get $device outside] * 1e9}] 3]
        }]
        if {$outside eq ""} {
            lappend lines "At $corner no device leaves the range."
        } else {
            lappend lines "At $corner [join $outside {, }] [expr {[llength $outside] == 1 ? "leaves" : "leave"}] the range."
        }
    }
    lappend lines ""

    # sizes
    set cs [dict get $sizes cs]
    lappend lines "## Sizes" "" \
        "The sizes are the sizer's record in design/sizes.tcl. Every length is 0.15 um unless given." "" \
        "| part | size | on-resistance |" "|---|---|---|" \
        "| sampling capacitor, each side | [dict get $cs units] MIM units of [number [dict get $cs side] 4] um square, [number [expr {[dict get $cs nominal] * 1e12}] 4] pF nominal ([number [expr {[dict get $cs low] * 1e12}] 4] to [number [expr {[dict get $cs high] * 1e12}] 4] pF) | |"
    foreach {role label} {input "input switch (bootstrapped nfet)" bottom_plate "bottom-plate switch (nfet, p1e)" summing "summing switch (nfet, p2e)" reference "reference switch (transmission gate)"} {
        set switch [dict get $sizes switches $role]
        set size "W [number [dict get $switch w] 3] um"
        if {[dict exists $switch wp]} {
            set size "nfet W [number [dict get $switch w] 3] um, pfet W [number [dict get $switch wp] 4] um"
        }
        lappend lines "| $label | $size | [number [dict get $switch ron] 4] ohm at [dict get $switch corner] |"
    }
    set boot [dict get $sizes bootstrap]
    lappend lines "| bootstrap capacitor | [number [dict get $boot side] 4] um square, [number [expr {[dict get $boot cb] * 1e15}] 4] fF | |"
    foreach {stage label} {first "clock buffer, first stage" last "clock buffer, last stage"} {
        set buffer [dict get $sizes buffer $stage]
        lappend lines "| $label | nfet W [number [dict get $buffer n] 3] um, pfet W [number [dict get $buffer p] 3] um | |"
    }
    lappend lines "" "| bootstrap device | type | W | L |" "|---|---|---|---|"
    dict for {role width} [dict get $boot devices] {
        if {![dict exists $::datasheet::roles $role]} {
            fail "the bootstrap device $role has no type in the datasheet"
        }
        set type [dict get $::datasheet::roles $role]
        if {$role in [dict get $boot lvt]} {
            set type "$type, low threshold"
        }
        lappend lines "| $role | $type | [number $width 3] um | [number [dict get $boot lengths $role] 2] um |"
    }
    lappend lines ""

    # layout
    lappend lines "## Layout" "" \
        "!\[layout of the sampler\](pictures/[dict get $figures picture_names layout])" "" \
        "The cell is [number [dict get $layout width] 5] by [number [dict get $layout height] 5] um. Its pins are in views/sampler.lef and its symbol in views/sampler.sym." ""

    # limits of the figures
    lappend lines "## What the figures leave out" "" \
        "- The integrator is an ideal voltage-controlled source of gain 1e5 with an ideal feedback capacitor, so the OTA's noise, finite gain, bandwidth and slew are not in any figure." \
        "- The transient benches carry no device noise. The sampled noise is the sizer's kT/C figure for the capacitor." \
        "- ngspice places its gmin (1e-12 S by default) across every junction, so a leakage smaller than gmin's own current is not resolved and the droop figure says nothing about it." \
        "- The clocks come from ideal XSPICE gates with 0.2 ns edges, and the inputs inp and inn, the references, the common modes and the supply are ideal sources. Clock jitter and reference settling are not included." \
        "- The extraction gives wiring capacitance only, with no wire resistance and no substrate resistance." \
        "- The stress bench runs at three corners and at the two ends of the input range, and does not judge gate to bulk." \
        "- Mismatch is simulated only in the offset bench, with [dict get $offset count] samples at each corner." \
        "- The modulator loop is not closed around the cell, so no SNDR is given."
    return "[join $lines \n]\n"
}

# the run's line: which run, which signoff, which netlist, when
proc ::datasheet::run_line {root run found} {
    set report [dict get $found report]
    set netlist [file join $run netlists sampler.spice]
    if {![file readable $netlist]} {
        fail "$run holds no extracted netlist (netlists/sampler.spice)"
    }
    set version [expr {[dict exists $report version] ? [dict get $report version] : "of unknown version"}]
    set when [clock format [file mtime [file join $run report.json]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set commit ""
    if {![catch {exec git -C $root describe --always --dirty --abbrev=7 2>/dev/null} described]} {
        set commit ", tree $described"
    }
    return "Made from the whole run `signoff run signoff/sampler.toml` in [::borsamp::project_name $root $run] (signoff $version, verdict [dict get $found verdict], ended $when$commit), extracted netlist sha256 [string range [::run::file_hash $netlist] 0 15]."
}

# the long Monte Carlo that make mc-long typed out: its sample count, seeds,
# sigma at the typical corner and its worst |mean| + 3 sigma
proc ::datasheet::long_run {root} {
    variable long_run
    variable typical
    set path [file join $root $long_run]
    if {![file readable $path]} {
        fail "cannot read $path (make mc-long types it out)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set number {-?[0-9]+\.[0-9]+}
    if {![regexp {with seeds ([0-9]+) to ([0-9]+)\.} $text -> first last]
            || ![regexp -line "^\\| $typical \\| (\[0-9\]+) \\| ($number) \\| ($number) \\| ($number) \\| ($number) \\| (met|missed) \\|\$" $text \
                     -> count mean sigma spread largest status]
            || ![regexp -line "^Worst \\|mean\\| \\+ 3 sigma: ($number) mV at (\\w+), " $text -> worst where]} {
        fail "$path is not a table of make mc-long"
    }
    dict create count $count first $first last $last sigma $sigma worst $worst where $where
}

proc ::datasheet::figures {root run} {
    variable typical
    variable drive_corners
    variable pictures

    set run [file normalize $run]
    set found [::run::read_run datasheet datasheet $root $run]
    set values [dict get $found values]
    set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
    set rows [spec_rows $root $run $values]

    set offset_row [lsearch -inline -index 1 $rows offset_mv]
    set stress_row [lsearch -inline -index 1 $rows stress_ns]
    set offset_spec [lsearch -inline -index 1 [::run::spec_rows datasheet $root] offset_mv]
    set pair [lmap entry $values {
        if {[dict get $entry row] ne "offset_mv" || [::run::corner_of $entry] ne $typical} continue
        dict get $entry value
    }]
    set count [dict get $offset_spec samples]
    set offset [dict merge [offsets $run $typical $count $pair] [dict create count $count]]

    set spectrum [spectrum $run $typical [dict get $sizes spec fs]]
    set sfdr_row [lsearch -inline -index 1 $rows sfdr_db]
    if {abs([dict get $spectrum sfdr_db] - [dict get $sfdr_row typical]) > 1e-6} {
        fail "the fft record at $typical gives [dict get $spectrum sfdr_db] dB and the run's figure is [dict get $sfdr_row typical] dB"
    }

    return [dict create run_line [run_line $root $run $found] sizes $sizes rows $rows \
        corners [::borsamp::read_corners [file join $root $::run::limits]] \
        layout [pins $root] offset $offset long_run [long_run $root] spectrum $spectrum \
        drive [drive $run $drive_corners] stress [stress $run $stress_row] \
        typical_corner $typical picture_names $pictures]
}

proc ::datasheet::pictures {figures folder} {
    set spectrum [dict get $figures spectrum]
    set corner [dict get $figures typical_corner]
    set half [expr {[lindex [dict get $spectrum spectrum] end-1]}]
    set charts [dict create]
    dict set charts spectrum [::plot::lines [dict create \
        title "Output spectrum at $corner, [dict get $spectrum points] points" \
        xlabel "frequency (MHz)" ylabel "level (dB against the input tone)" \
        xrange [list 0 $half] yrange {-160 10} \
        series [list [dict create name output points [dict get $spectrum spectrum] style stems]]]]

    set offset [dict get $figures offset]
    dict set charts offset [::plot::bars [dict create \
        title "Offset of [dict get $offset count] mismatch samples at $corner" \
        xlabel "input-referred offset (uV)" ylabel "samples" \
        bins [::plot::histogram [dict get $offset offsets] $::datasheet::histogram_bins]]]

    set series {}
    dict for {at sides} [dict get $figures drive] {
        dict for {side points} $sides {
            set style [expr {$side eq "p" ? "line" : "marks"}]
            lappend series [dict create name "$at, side $side" points $points style $style]
        }
    }
    dict set charts drive [::plot::lines [dict create \
        title "Bootstrapped gate drive" xlabel "input (V)" ylabel "gate minus input (V)" \
        series $series]]

    file mkdir $folder
    dict for {name text} $charts {
        write [file join $folder [dict get $figures picture_names $name]] $text
    }
    set layout [file join $folder [dict get $figures picture_names layout]]
    if {![file exists $layout]} {
        fail "there is no layout picture at $layout (make datasheet draws it from the GDS)"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff sampler]}]
    set page [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc datasheet.md]}]
    set folder [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $root doc pictures]}]
    if {[llength $argv] > 3} {
        puts stderr "usage: tclsh views/datasheet.tcl \[RUN \[PAGE \[PICTURES\]\]\]"
        exit 1
    }
    if {[catch {
        set figures [::datasheet::figures $root $run]
        ::datasheet::pictures $figures $folder
        ::datasheet::write $page [::datasheet::page $figures]
    } message]} {
        if {![string match "datasheet: *" $message]} {
            set message "datasheet: $message"
        }
        puts stderr [string map {\n " "} $message]
        exit 1
    }
    puts "wrote $page"
}
