source [file join [file dirname [info script]] .. helpers.tcl]
lappend auto_path [file join $root sizer]
package require borsamp
package require math::fourier
source [file join $root views model.tcl]

set folder [file join $root build tests model]
file delete -force $folder
file mkdir $folder
set model [file join $root views sampler.va]
set netlist [file join $root build extracted sampler.spice]
set limits [file join $root signoff sampler.limits.toml]

# refused runs

# a run folder of the form signoff leaves, with every row of the
# specification judged on the layout and one input recorded
proc fake_run {name args} {
    set options [dict merge {verdict OPEN not_run {} netlist layout drop {} hash {}} $args]
    set run [file join $::folder runs $name]
    file mkdir [file join $run spec]
    set input cells/sampler.spice
    set hash [dict get $options hash]
    if {$hash eq ""} {
        set hash [::model::file_hash [file join $::root $input]]
    }
    set left [join [lmap check [dict get $options not_run] {format {"%s"} $check}] ", "]
    write_text [file join $run report.json] [format {{"verdict": "%s", "not_run": [%s], "inputs": {"%s": "%s"}}} \
        [dict get $options verdict] $left $input $hash]

    set netlist [dict get $options netlist]
    set lines [list row,where,value,unit,netlist]
    dict for {row corners} [::model::expected_rows $::root] {
        if {$corners eq ""} {
            lappend lines "$row,the bounding box of sampler,26123.5,um2,$netlist"
        }
        foreach corner $corners {
            if {"$row $corner" in [dict get $options drop] || $corner in [dict get $options drop]} {
                continue
            }
            if {$row eq "offset_mv"} {
                set where "\"$corner, 3sigma of 40 samples\""
                lappend lines "$row,$where,-0.033,mV,$netlist" "$row,$where,0.029,mV,$netlist"
            } else {
                lappend lines "$row,$corner,0.5,x,$netlist"
            }
        }
    }
    write_text [file join $run spec values.csv] "[join $lines \n]\n"
    return $run
}

test model-1.1 {a whole run on the layout is read, with the offset mean at tt} -body {
    ::model::read_run $root [fake_run whole]
} -result {verdict OPEN offset_mv -0.002}

test model-1.2 {a run on the schematic is refused} -body {
    ::model::read_run $root [fake_run schematic netlist schematic]
} -returnCodes error -match glob -result {model: * on the schematic netlist; the model takes the extracted cell}

test model-1.3 {a run whose verdict is partial is refused} -body {
    ::model::read_run $root [fake_run partial verdict PARTIAL not_run {faults spec}]
} -returnCodes error -match glob -result {model: * is a partial run (verdict PARTIAL); the model takes a whole run}

test model-1.4 {a run that left checks out is refused, whatever its verdict} -body {
    ::model::read_run $root [fake_run left not_run {faults}]
} -returnCodes error -match glob -result {model: * left out faults; the model takes a whole run}

test model-1.5 {a run with one row missing at one corner is refused} -body {
    ::model::read_run $root [fake_run row drop {{pedestal_uv ss_hot}}]
} -returnCodes error -match glob -result {model: * has no pedestal_uv at ss_hot; the model takes a whole run}

test model-1.6 {a run with one corner missing is refused} -body {
    ::model::read_run $root [fake_run corner drop ff_cold]
} -returnCodes error -match glob -result {model: * has no * at ff_cold; the model takes a whole run}

test model-1.7 {a run whose netlist has changed since is refused} -body {
    ::model::read_run $root [fake_run stale hash [string repeat 0 64]]
} -returnCodes error -match glob -result {model: cells/sampler.spice has changed since the run in *; run signoff again}

test model-1.8 {a run that records no inputs is refused} -body {
    set run [fake_run bare]
    write_text [file join $run report.json] {{"verdict": "PASS", "not_run": []}}
    ::model::read_run $root $run
} -returnCodes error -result {model: the report records no inputs, so its netlist cannot be matched with the current one}

test model-1.9 {the generator stops with one line and writes nothing on a refused run} -body {
    set out [file join $folder refused.va]
    lassign [run_tclsh [file join $root views model.tcl] [fake_run printed netlist schematic] $out] status printed
    list $status [llength [split $printed \n]] [file exists $out]
} -result {1 1 0}

# the extracted cell as now drawn, and the netlist the model was typed from
set extraction [catch {exec sh -c "cd [list $root] && signoff extract signoff/sampler.toml sampler" 2>@1} message]
if {$extraction} {
    puts "signoff extract failed: $message"
}

test model-1.10 {the committed model was typed out from the netlist of the cell as drawn} -body {
    if {$extraction} {
        error "signoff extract failed"
    }
    regexp {sha256 ([0-9a-f]{64})} [read_file $model] -> recorded
    expr {$recorded eq [::model::file_hash $netlist]}
} -result 1

# the parameters typed out again from this tree's own whole sign-off run
# (make check runs it before the tests); any printed digit that differs fails
test model-1.11 {the committed model is what the generator types out from this tree's sign-off run} -body {
    set again [file join $folder again.va]
    lassign [run_tclsh [file join $root views model.tcl] [file join $root build signoff sampler] $again] status printed
    if {$status != 0} {
        error "the generator refused this tree's run (run make check first): $printed"
    }
    expr {[read_file $again] eq [read_file $model]}
} -result 1

# comparison at tt

# the fft bench with the model or the extracted cell as xdut. the model runs
# at reltol 1e-7: at the bench's 1e-4 its own integration error reads as a
# third harmonic near -80 dBc, where the extracted cell, whose steps are held
# short by its devices, reads the same within 0.1 dB at 1e-4 and 1e-5.
proc fft_run {name dut points bin reltol {init {}}} {
    set text [read_file [file join $::root benches fft.sp]]
    if {![regsub -line {^\.param points=\S+ bin=\S+} $text ".param points=$points bin=$bin" text]} {
        error "benches/fft.sp has no points and bin"
    }
    set text [string map [list ".include lib/" ".include [file join $::root benches lib]/"] $text]
    set deck [join [list "* fft of $name, $points points at bin $bin" ".option seed=1 reltol=$reltol" \
        ".temp 27" ".param vdd=1.8" $dut {*}[lrange [split $text \n] 1 end]] \n]
    set run [file join $::folder $name]
    set start [clock milliseconds]
    ::borsamp::run_ngspice $run $deck $init
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [dict merge [spectrum [file join $run fft.record]] [dict create seconds $seconds]]
}

# gain of the fundamental over the 0.8 V differential amplitude, and the
# third harmonic in dBc with its phase against three times the fundamental's
proc spectrum {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {![regexp {^points = (\d+)$} [lindex $lines 0] -> points]
        || ![regexp {^bin = (\d+)$} [lindex $lines 1] -> bin]} {
        error "$path has no points and bin lines"
    }
    set samples [lmap line [lrange $lines 2 end] {
        if {![regexp {^sample = (\S+)$} $line -> value] || ![string is double -strict $value]} {
            error "'$line' in $path is not a sample"
        }
        set value
    }]
    if {[llength $samples] != $points} {
        error "[llength $samples] samples in $path, points is $points"
    }
    set terms [::math::fourier::dft $samples]
    lassign [lindex $terms $bin] re1 im1
    lassign [lindex $terms [expr {(3 * $bin) % $points}]] re3 im3
    set fundamental [expr {2.0 * hypot($re1, $im1) / $points}]
    set degrees [expr {(atan2($im3, $re3) - 3.0 * atan2($im1, $re1)) * 180.0 / acos(-1.0)}]
    dict create gain [expr {$fundamental / 0.8}] \
        hd3_dbc [expr {20.0 * log10(2.0 * hypot($re3, $im3) / $points / $fundamental)}] \
        hd3_deg [wrapped $degrees]
}

proc wrapped {degrees} {
    expr {fmod(fmod($degrees + 180.0, 360.0) + 360.0, 360.0) - 180.0}
}

proc compile_model {source} {
    if {[auto_execok openvaf] eq ""} {
        error "openvaf: not on PATH"
    }
    set osdi [file rootname $source].osdi
    file delete $osdi
    exec openvaf $source -o $osdi 2>@1
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

proc model_run {name osdi points bin} {
    set dut [join [list \
        ".subckt sampler inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss" \
        "nmodel inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss sampler_va" \
        ".ends sampler" ".model sampler_va sampler"] \n]
    fft_run $name $dut $points $bin 1e-7 [list "osdi $osdi"]
}

proc extracted_run {name points bin} {
    set dut "[::borsamp::model_header [corner_named $::limits tt]]\n.include $::netlist"
    fft_run $name $dut $points $bin 1e-4
}

# the bench's 1 MHz tone, and the modulator's band at bin 1 of 512, 9.77 kHz.
# bin 7 of 4096 (8.55 kHz) took the extracted cell 28 minutes on one core
# against 3 for this record, and gave the same gains and third harmonics
# within 1.7 dB
set tones {fast {256 53} band {512 1}}

# bounds, against the extracted cell at tt. the model came within 0.08 % of
# its gain at both tones, and 2.8 dB under and 2.6 degrees behind its third
# harmonic at 1 MHz, so the bounds are 0.5 %, 5 dB and 20 degrees. in the
# band the third harmonic should fall 40 dB below its 1 MHz level, to near
# -153 dBc, where each simulation reads its own error (-148 dBc on the
# extracted cell, -141 dBc on the model); there the model is held under a
# ceiling of -130 dBc and its phase is not compared.
set bounds {gain_pct 0.5 hd3_db 5.0 hd3_deg 20.0 band_hd3_dbc -130.0}

# names of the bounds that a model's figures break, at each tone
proc broken {reference figures} {
    set names {}
    foreach tone [dict keys $::tones] {
        set want [dict get $reference $tone]
        set have [dict get $figures $tone]
        if {![within_pct [dict get $have gain] [dict get $want gain] [dict get $::bounds gain_pct]]} {
            lappend names $tone:gain
        }
        if {$tone ne "fast"} {
            if {[dict get $have hd3_dbc] > [dict get $::bounds band_hd3_dbc]} {
                lappend names $tone:hd3_dbc
            }
            continue
        }
        if {abs([dict get $have hd3_dbc] - [dict get $want hd3_dbc]) > [dict get $::bounds hd3_db]} {
            lappend names $tone:hd3_dbc
        }
        if {abs([wrapped [expr {[dict get $have hd3_deg] - [dict get $want hd3_deg]}]]) > [dict get $::bounds hd3_deg]} {
            lappend names $tone:hd3_deg
        }
    }
    return $names
}

proc model_figures {name source} {
    set osdi [compile_model $source]
    set figures [dict create]
    dict for {tone setting} $::tones {
        dict set figures $tone [model_run $name-$tone $osdi {*}$setting]
    }
    return $figures
}

proc shown {figures} {
    dict map {tone values} $figures {
        format "gain %.5f hd3 %.2f dBc %.1f deg, %.1f s" {*}[dict values $values]
    }
}

set reference [dict create]
set status [catch {
    if {$extraction} {
        error "signoff extract failed"
    }
    dict for {tone setting} $tones {
        dict set reference $tone [extracted_run extracted-$tone {*}$setting]
    }
} message]
if {$status} {
    set reference ""
    puts "the extracted runs failed: $message"
} else {
    puts "extracted cell: [shown $reference]"
}

proc needs_reference {} {
    if {$::reference eq ""} {
        error "the extracted cell's runs failed"
    }
}

test model-2.1 {the model meets every bound against the extracted cell} -body {
    needs_reference
    set copy [file join $folder sampler.va]
    file copy -force $model $copy
    set figures [model_figures model $copy]
    puts "model: [shown $figures]"
    broken $reference $figures
} -result {}

# deliberate defects, each in a copy of the model

proc defect {name note pattern replacement {count 1}} {
    set text [read_file $::model]
    set found [regsub -all -line $pattern $text $replacement text]
    if {$found != $count} {
        error "the defect $name matched $found lines of the model, not $count"
    }
    set copy [file join $::folder $name.va]
    write_text $copy "// deliberate test defect: $note\n// made by tests/views/model.test in a copy; never a view\n$text"
    return $copy
}

test model-3.1 {the model with Cs twice too large breaks the gain} -body {
    needs_reference
    set figures [model_figures twice [defect twice "Cs twice too large" \
        {^(\s*parameter real cs_[pn] = )(\S+)( from)} {\1(2.0 * \2)\3} 2]]
    puts "Cs twice: [shown $figures]"
    broken $reference $figures
} -result {fast:gain band:gain}

test model-3.2 {the model with a constant input conductance breaks the third harmonic at 1 MHz} -body {
    needs_reference
    set figures [model_figures constant [defect constant "the input switches' conductance made constant" \
        {^(\s*parameter real input_r[12] = )\S+;} {\10.0;} 2]]
    puts "constant conductance: [shown $figures]"
    broken $reference $figures
} -result {fast:hd3_dbc fast:hd3_deg}

test model-3.3 {the model with p1 exchanged with p2e breaks every bound} -body {
    needs_reference
    set figures [model_figures exchanged [defect exchanged "p1 exchanged with p2e" \
        {^(module sampler\(.*sumn, )p1, p1e, p2e,} {\1p2e, p1e, p1,}]]
    puts "p1 and p2e exchanged: [shown $figures]"
    broken $reference $figures
} -result {fast:gain fast:hd3_dbc fast:hd3_deg band:gain band:hd3_dbc}

cleanupTests
