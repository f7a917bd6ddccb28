#!/usr/bin/env tclsh
# types out the Verilog-A model from a whole sign-off run of the extracted sampler:
#   tclsh views/model.tcl [RUN [OUT]]   (build/signoff/sampler, views/sampler.va)

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require borsamp
source [file join $root views run.tcl]

namespace eval ::model {
    variable corner tt
    variable levels {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
    variable probe 50e-6
    variable off_conductance 1e-12
    variable softness 0.05
    variable mim sky130_fd_pr__cap_mim_m3_1
}

proc ::model::read_text {path} {
    ::run::read_text model $path
}

proc ::model::file_hash {path} {
    ::run::file_hash $path
}

proc ::model::expected_rows {root} {
    ::run::expected_rows model $root
}

proc ::model::corner_of {row} {
    ::run::corner_of $row
}

# the offset's mean at tt, from mean - 3 sigma and mean + 3 sigma
proc ::model::read_run {root run} {
    variable corner
    set found [::run::read_run model model $root $run]
    set offsets [lmap row [dict get $found values] {
        if {[dict get $row row] ne "offset_mv" || [corner_of $row] ne $corner} {
            continue
        }
        dict get $row value
    }]
    if {[llength $offsets] != 2} {
        error "model: $run has [llength $offsets] values of offset_mv at $corner, not the two of mean - 3 sigma and mean + 3 sigma"
    }
    set mean [expr {([lindex $offsets 0] + [lindex $offsets 1]) / 2.0}]
    return [dict create verdict [dict get $found verdict] offset_mv $mean]
}

# Cs from the MIM units between each island and its plate at the kit's
# nominal capacitor corner, plus the extracted capacitors between the two
proc ::model::capacitances {netlist} {
    variable mim
    set folder [::borsamp::kit_folder]
    set parameters [read_text [file join $folder continuous parameters_cap_nom.spice]]
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern [format {^\.param %s = \{([-+.0-9e]+)\+corner_factor} $name]
        if {![regexp -line $pattern $parameters -> value]} {
            error "model: no $name in the kit's nominal capacitor parameters"
        }
        set kit($name) $value
    }
    set dw [expr {$kit(sw_cap_mim_dw) * 1e6}]

    set result [dict create]
    foreach side {p n} {
        foreach key {cs plate island sum} {
            dict set result ${key}_$side 0.0
        }
    }
    set capacitors [::borsamp::read_wiring $netlist]
    set text [regsub -all {\n\+} [read_text $netlist] " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] eq "X" && [lindex $words 3] eq $mim} {
            lassign $words - upper lower
            regexp {\sw=(\S+)} $line -> w
            regexp {\sl=(\S+)} $line -> l
            lappend capacitors [list $upper $lower [expr {$kit(sw_cap_mim_ca) * ($w + $dw) * ($l + $dw)}]]
        }
    }
    foreach capacitor $capacitors {
        lassign $capacitor upper lower value
        foreach side {p n} {
            set pair [list island$side plate$side]
            if {[lsort [list $upper $lower]] eq $pair} {
                dict set result cs_$side [expr {[dict get $result cs_$side] + $value}]
                continue
            }
            foreach key {plate island sum} {
                if {"$key$side" in [list $upper $lower]} {
                    dict set result ${key}_$side [expr {[dict get $result ${key}_$side] + $value}]
                }
            }
        }
    }
    foreach side {p n} {
        if {[dict get $result cs_$side] == 0} {
            error "model: $netlist has no capacitor between island$side and plate$side"
        }
    }
    return $result
}

# on-resistance of side p's input switch in the fourth p1, after three
# periods of start-up: a probe current into the plate, +probe in the fourth
# p1 and -probe in the fifth, and half the difference of the plate levels
proc ::model::on_resistance {root netlist folder} {
    variable corner
    variable levels
    variable probe
    set limits $::run::limits

    file mkdir $folder
    set text [read_text $netlist]
    if {![regsub -line {^\.subckt sampler (.*)$} $text {.subckt sampler_probed \1 platep} text]} {
        error "model: $netlist has no .subckt sampler"
    }
    set channel [open [file join $folder probed.spice] w]
    puts -nonewline $channel $text
    close $channel

    set lib [file join $root benches lib]
    set at ""
    foreach entry [::borsamp::read_corners [file join $root $limits]] {
        if {[dict get $entry name] eq $corner} {
            set at $entry
        }
    }
    if {$at eq ""} {
        error "model: no corner $corner in $limits"
    }
    set deck [join [list "* input switch on-resistance at $corner" [::borsamp::model_header $at] \
        ".temp [dict get $at temp]" ".option reltol=1e-6" ".param vdd=[dict get $at vdd]" \
        ".include [file join $lib sizes.sp]" ".include [file join $lib clocks.sp]" \
        ".include probed.spice" ".param vin=0.9" \
        "vdd vdd 0 {vdd}" "vrefp vrefp 0 {vrefp}" "vrefn vrefn 0 {vrefn}" "vcms vcms 0 {vcms}" \
        "vinp inp 0 {vin}" "vinn inn 0 {2*vcm - vin}" "vcode code 0 {vdd}" \
        "vsump sump 0 {vcms}" "vsumn sumn 0 {vcms}" \
        "iprobe 0 platep pwl(0 $probe 950n $probe 951n -$probe)" \
        "xclocks p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks" \
        "xdut inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd 0 platep sampler_probed" \
        ".tran 0.1n 1.1u 0 1n" \
        ".control" \
        "foreach level $levels" \
        "  alterparam vin=\$level" "  reset" "  run" \
        "  meas tran up avg v(platep) from=840n to=890n" \
        "  meas tran down avg v(platep) from=1040n to=1090n" \
        "  let ron = (up - down) / [expr {2 * $probe}]" "  print ron" \
        "end" ".endc" ".end"] \n]
    set output [::borsamp::run_ngspice $folder $deck {"set numdgt=10"}]
    set values [lmap {line value} [regexp -all -inline -line {^ron = (\S+)$} $output] {set value}]
    if {[llength $values] != [llength $levels]} {
        error "model: [llength $values] on-resistances printed for [llength $levels] levels (see $folder)"
    }
    return $values
}

# least squares of r0 + r1 x + r2 x^2
proc ::model::quadratic_fit {xs ys} {
    set a [lrepeat 3 [lrepeat 3 0.0]]
    set b [lrepeat 3 0.0]
    foreach x $xs y $ys {
        set powers [list 1.0 $x [expr {$x * $x}]]
        for {set i 0} {$i < 3} {incr i} {
            lset b $i [expr {[lindex $b $i] + [lindex $powers $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }

    # elimination without pivoting; the matrix is positive definite
    for {set i 0} {$i < 3} {incr i} {
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} {
            set factor [expr {[lindex $a $k $i] / [lindex $a $i $i]}]
            for {set j $i} {$j < 3} {incr j} {
                lset a $k $j [expr {[lindex $a $k $j] - $factor * [lindex $a $i $j]}]
            }
            lset b $k [expr {[lindex $b $k] - $factor * [lindex $b $i]}]
        }
    }
    set c {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $c $j]}]
        }
        lset c $i [expr {$sum / [lindex $a $i $i]}]
    }

    set worst 0.0
    foreach x $xs y $ys {
        lassign $c r0 r1 r2
        set worst [expr {max($worst, abs($r0 + $r1 * $x + $r2 * $x * $x - $y))}]
    }
    return [list {*}$c $worst]
}

proc ::model::text {figures} {
    dict with figures {}
    set lines [list \
        "// generated by views/model.tcl from the sign-off run in $run_name (verdict $verdict) and design/sizes.tcl;" \
        "// tclsh views/model.tcl remakes it. extracted netlist $netlist_name, sha256 $netlist_hash" \
        "// input switch on-resistance at $corner, measured at [join $levels {, }] V:" \
        "// [join [lmap value $rons {format %.3f $value}] {, }] ohm, fit within [format %.3f $worst] ohm" \
        "" \
        "`include \"disciplines.vams\"" \
        "" \
        "module sampler(inp, inn, vrefp, vrefn, vcms, sump, sumn, p1, p1e, p2e, p2dp, p2dn, vdd, vss);" \
        "    inout inp, inn, vrefp, vrefn, vcms, sump, sumn, p1, p1e, p2e, p2dp, p2dn, vdd, vss;" \
        "    electrical inp, inn, vrefp, vrefn, vcms, sump, sumn, p1, p1e, p2e, p2dp, p2dn, vdd, vss;" \
        "    electrical platep, platen, islandp, islandn;" \
        "" \
        "    // sampling capacitors at $corner" \
        [format "    parameter real cs_p = %.6e from (0:inf);" $cs_p] \
        [format "    parameter real cs_n = %.6e from (0:inf);" $cs_n] \
        "" \
        "    // wiring of each node to all but its own capacitor, taken to vss" \
        [format "    parameter real plate_cp = %.4e from \[0:inf);" $plate_p] \
        [format "    parameter real plate_cn = %.4e from \[0:inf);" $plate_n] \
        [format "    parameter real island_cp = %.4e from \[0:inf);" $island_p] \
        [format "    parameter real island_cn = %.4e from \[0:inf);" $island_n] \
        [format "    parameter real sum_cp = %.4e from \[0:inf);" $sum_p] \
        [format "    parameter real sum_cn = %.4e from \[0:inf);" $sum_n] \
        "" \
        "    // input switch on-resistance r0 + r1 x + r2 x^2, x = input - vcm" \
        [format "    parameter real vcm = %g;" $vcm] \
        [format "    parameter real input_r0 = %.5f from (0:inf);" $r0] \
        [format "    parameter real input_r1 = %.5f;" $r1] \
        [format "    parameter real input_r2 = %.5f;" $r2] \
        "" \
        "    // the sizer's on-resistance of the other switches, at their worst corners" \
        [format "    parameter real bottom_plate_r = %g from (0:inf);" $bottom_plate] \
        [format "    parameter real summing_r = %g from (0:inf);" $summing] \
        [format "    parameter real reference_r = %g from (0:inf);" $reference] \
        "" \
        [format "    parameter real off_g = %g from \[0:inf);" $off_conductance] \
        [format "    parameter real softness = %g from (0:inf);" $softness] \
        "" \
        "    // input-referred differential offset, the mean of offset_mv at $corner" \
        [format "    parameter real offset = %.6e;" [expr {$offset_mv * 1e-3}]]]
    lappend lines {*}[split {
    real half, sample, early, transfer, positive, negative, gp, gn;

    analog function real closed;
        input gate, half, softness;
        real gate, half, softness;
        closed = 0.5 * (1.0 + tanh((gate - half) / softness));
    endfunction

    analog function real input_g;
        input level, vcm, r0, r1, r2;
        real level, vcm, r0, r1, r2, x;
        begin
            x = level - vcm;
            input_g = 1.0 / (r0 + r1 * x + r2 * x * x);
        end
    endfunction

    analog begin
        half = 0.5 * V(vdd, vss);
        sample = closed(V(p1, vss), half, softness);
        early = closed(V(p1e, vss), half, softness);
        transfer = closed(V(p2e, vss), half, softness);
        positive = closed(V(p2dp, vss), half, softness);
        negative = closed(V(p2dn, vss), half, softness);

        // input switches, the offset split between the sides
        gp = off_g + sample * input_g(V(inp, vss), vcm, input_r0, input_r1, input_r2);
        gn = off_g + sample * input_g(V(inn, vss), vcm, input_r0, input_r1, input_r2);
        I(inp, platep) <+ gp * (V(inp, platep) + 0.5 * offset);
        I(inn, platen) <+ gn * (V(inn, platen) - 0.5 * offset);

        // sampling capacitors
        I(platep, islandp) <+ cs_p * ddt(V(platep, islandp));
        I(platen, islandn) <+ cs_n * ddt(V(platen, islandn));

        // wiring
        I(platep, vss) <+ plate_cp * ddt(V(platep, vss));
        I(platen, vss) <+ plate_cn * ddt(V(platen, vss));
        I(islandp, vss) <+ island_cp * ddt(V(islandp, vss));
        I(islandn, vss) <+ island_cn * ddt(V(islandn, vss));
        I(sump, vss) <+ sum_cp * ddt(V(sump, vss));
        I(sumn, vss) <+ sum_cn * ddt(V(sumn, vss));

        // bottom-plate and summing switches
        I(islandp, vcms) <+ (off_g + early / bottom_plate_r) * V(islandp, vcms);
        I(islandn, vcms) <+ (off_g + early / bottom_plate_r) * V(islandn, vcms);
        I(islandp, sump) <+ (off_g + transfer / summing_r) * V(islandp, sump);
        I(islandn, sumn) <+ (off_g + transfer / summing_r) * V(islandn, sumn);

        // reference gates: p2dp puts vrefp on side p and vrefn on side n
        I(platep, vrefp) <+ (off_g + positive / reference_r) * V(platep, vrefp);
        I(platen, vrefn) <+ (off_g + positive / reference_r) * V(platen, vrefn);
        I(platep, vrefn) <+ (off_g + negative / reference_r) * V(platep, vrefn);
        I(platen, vrefp) <+ (off_g + negative / reference_r) * V(platen, vrefp);
    end
endmodule} \n]
    return [join $lines \n]
}

proc ::model::figures {root run} {
    variable corner
    variable levels
    variable off_conductance
    variable softness

    set run [file normalize $run]
    set found [read_run $root $run]
    set netlist [file join $run netlists sampler.spice]
    if {![file readable $netlist]} {
        error "model: $run holds no extracted netlist (netlists/sampler.spice)"
    }
    set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
    set vcm [dict get $sizes spec vcm]

    set rons [on_resistance $root $netlist [file join $root build model on_resistance]]
    lassign [quadratic_fit [lmap level $levels {expr {$level - $vcm}}] $rons] r0 r1 r2 worst
    set switches [dict get $sizes switches]

    set figures [dict merge [capacitances $netlist] [dict create \
        run_name [::borsamp::project_name $root $run] verdict [dict get $found verdict] \
        netlist_name [::borsamp::project_name $root $netlist] netlist_hash [file_hash $netlist] \
        corner $corner levels $levels rons $rons worst $worst vcm $vcm r0 $r0 r1 $r1 r2 $r2 \
        bottom_plate [dict get $switches bottom_plate ron] summing [dict get $switches summing ron] \
        reference [dict get $switches reference ron] off_conductance $off_conductance \
        softness $softness offset_mv [dict get $found offset_mv]]]
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff sampler]}]
    set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root views sampler.va]}]
    if {[catch {
        ::borsamp::write_generated $out [::model::text [::model::figures $root $run]]
    } message]} {
        if {![string match "model: *" $message]} {
            set message "model: $message"
        }
        puts stderr $message
        exit 1
    }
    puts "wrote $out"
}
