source [file join [file dirname [info script]] sizer_helpers.tcl]

set folder [file join $root build tests constants]
file mkdir $folder
set limits [file join $root signoff sampler.limits.toml]

test constants-1.1 {line fit by hand: y = 2x + 1} -body {
    lmap value [lrange [::borsamp::line_fit {0 1 2 3} {1 3 5 7}] 0 1] {format %.6f $value}
} -result {2.000000 1.000000}

test constants-1.2 {a line through points at one x is an error} -body {
    ::borsamp::line_fit {1 1 1} {1 2 3}
} -returnCodes error -result {fit: every x is equal}

# triode conductance drawn from a known law must give the law back
test constants-1.3 {square-law fit gives back the law it was drawn from} -body {
    set law {kp 2e-4 vt0 0.5 gamma 0.4 phi 0.7}
    set points {}
    foreach vsb {0.0 0.4 0.8 1.2 1.6} {
        foreach vgs {0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8} {
            set vth [::borsamp::threshold $law $vsb]
            set g [expr {max(2e-4 * 10 / 0.15 * ($vgs - $vth), 1e-9)}]
            lappend points [list $vsb $vgs $g $vth]
        }
    }
    set fitted [::borsamp::fit_square_law $points 10.0 0.15]
    lmap key {kp vt0 gamma phi} {format %.3g [dict get $fitted $key]}
} -result {0.0002 0.5 0.4 0.7}

test constants-2.1 {a printed value that is not a number is an error} -body {
    ::borsamp::printed_values "i(vd) = 1.0e-3\n@m.x1.msky130_fd_pr__nfet_01v8\[vth\] = nan(x)\n"
} -returnCodes error -match glob -result {ngspice: '*' is not a number}

test constants-2.2 {a value that ngspice did not print is an error} -body {
    ::borsamp::value_of [::borsamp::printed_values "a = 1\n"] b
} -returnCodes error -result {constants: ngspice printed no b}

test constants-2.3 {a deck that ngspice cannot run is an error} -body {
    ::borsamp::run_ngspice [file join $folder broken] "broken\nx1 a b nosuchmodel\n.control\nop\nprint v(a)\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice: run in *}

test constants-2.4 {a limits file with a line it cannot read is an error} -body {
    ::borsamp::read_tables [write_text [file join $folder garbled.toml] "\[\[corner\]\]\nname = tt\n"]
} -returnCodes error -match glob -result {limits: * line 2 cannot be read: name = tt}

test constants-2.7 {a plain table such as [vars] is read as a table of its own} -body {
    ::borsamp::read_tables [write_text [file join $folder plain.toml] \
        "include = \"x.toml\"\n\[vars\]\nreltol = \"1e-4\"\n\[\[spec\]\]\nname = \"stress_ns\"\nmax = 0\n"]
} -result {{vars {reltol 1e-4}} {spec {name stress_ns max 0}}}

test constants-2.8 {a table name with a dot is an error} -body {
    ::borsamp::read_tables [write_text [file join $folder dotted.toml] "\[spice.osdi\]\nx = 1\n"]
} -returnCodes error -match glob -result {limits: * line 1 cannot be read: \[spice.osdi\]}

test constants-2.5 {a constants file that is garbled is an error} -body {
    ::borsamp::read_constants [write_text [file join $folder garbled.tcl] "set constants \{corner tt\n"]
} -returnCodes error -match glob -result {constants: * cannot be read}

test constants-2.6 {a missing constants file points at make constants} -body {
    ::borsamp::read_constants [file join $folder nosuch.tcl]
} -returnCodes error -match glob -result {constants: cannot read * (run make constants)}

test constants-3.1 {the kit nokit is refused} -body {
    set saved [array get env PDK]
    set env(PDK) nokit
    set status [catch {::borsamp::kit_folder} message]
    unset env(PDK)
    array set env $saved
    list $status $message
} -match glob -result {1 {kit: no nokit models under PDK_ROOT=*}}

test constants-3.2 {an unset PDK_ROOT is refused} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set status [catch {::borsamp::kit_folder} message]
    set env(PDK_ROOT) $saved
    list $status $message
} -result {1 {kit: PDK_ROOT is not set}}

test constants-3.3 {ss_cold takes the high resistor and capacitor files at -40 C} -body {
    set header [::borsamp::model_header [corner_named $::limits ss_cold]]
    list [regexp {parameters_res_high\.spice} $header] [regexp {parameters_cap_high\.spice} $header] \
        [regexp {res_high__cap_high\.spice} $header] [regexp {_nom\.spice|typical} $header] \
        [lindex [split $header \n] end]
} -result {1 1 1 0 {.temp -40}}

test constants-3.4 {an unknown process section is an error} -body {
    ::borsamp::model_header [dict replace [corner_named $::limits tt] process nokit]
} -returnCodes error -result {kit: no section nokit in sky130.lib.spice}

# hand calculation: eps_ox / toxe = 3.9 * 8.854e-12 / 4.148e-9 = 8.325 fF/um2
# for nfet_01v8 and / 4.23e-9 = 8.163 fF/um2 for pfet_01v8 (toxe from the
# kit's models_fet.spice). the fitted slope of cgg also holds the inversion
# layer and poly depletion, so it lies some percent under.
test constants-4.1 {fitted Cox at tt lies within 15 % of the oxide's} -body {
    set tt [::borsamp::read_constants [file join $root design constants tt.tcl]]
    list [within_pct [dict get $tt nfet cox] 8.325e-15 15] [within_pct [dict get $tt pfet cox] 8.163e-15 15]
} -result {1 1}

# hand calculation from the nfet_01v8 junction cards at tt: cjs 1.35e-3 F/m2
# on as = 10 * 0.29 um2, cjsws 3.67e-11 F/m on ps - w = 10.58 um, cjswgs
# 2.38e-10 F/m on the gate edge of 10 um: 3.915 + 0.389 + 2.382 = 6.686 fF,
# 0.6686 fF per um of width at zero bias
test constants-4.2 {fitted zero-bias junction capacitance per width at tt by hand} -body {
    set tt [::borsamp::read_constants [file join $root design constants tt.tcl]]
    within_pct [lindex [dict get $tt nfet 0.15 cj] 1] 6.686e-16 5
} -result 1

# hand calculation: cgso of the nfet_01v8 cards is 2.449e-10 F/m at tt,
# 0.2449 fF per um of width; the fringe term cf is 1.4e-12 F/m and is left out
test constants-4.3 {fitted overlap capacitance per width at tt by hand} -body {
    set tt [::borsamp::read_constants [file join $root design constants tt.tcl]]
    list [within_pct [dict get $tt nfet 0.15 cov] 2.449e-16 10] [within_pct [dict get $tt nfet 0.18 cov] 2.449e-16 10]
} -result {1 1}

# hand bounds for the pfet_01v8 cards at tt: cgso 5.249e-11 F/m and the fringe
# cf 1.2e-11 F/m give 0.0645 fF/um; the bias-dependent overlap cgsl 9.55e-12
# F/m adds between nothing and twice itself at zero gate-source bias, so the
# fit must lie from 0.0645 to 0.0836 fF/um
test constants-4.4 {fitted pfet overlap capacitance per width at tt within hand bounds} -body {
    set tt [::borsamp::read_constants [file join $root design constants tt.tcl]]
    set cov [dict get $tt pfet 0.15 cov]
    expr {$cov >= 6.45e-17 && $cov <= 8.36e-17}
} -result 1

proc ron_simulated {corner type w vgate vsource vbulk} {
    set sign [expr {$type eq "n" ? 1 : -1}]
    set deck [join [list "on-resistance" [::borsamp::model_header $corner] \
                        "vb b 0 $vbulk" "vd d 0 [expr {$vsource + $sign * 0.01}]" \
                        "vs s 0 $vsource" "vg g 0 $vgate" \
                        "x1 d g s b [::borsamp::device_model $type] w=$w l=0.15" \
                        .control op "let r = abs(0.01 / i(vd))" "print r" .endc .end] \n]
    set output [::borsamp::run_ngspice [file join $::folder ron] $deck]
    ::borsamp::value_of [::borsamp::printed_values $output] r
}

# the input switch as sized, 4.2 um at 1.3 V with its gate 1.62 V over it, at
# ss_hot, the corner that sets it; and the reference pfet, 14.82 um with its
# source at 1.3 V, at ss_cold, where its overdrive is at the floor
test constants-5.1 {fitted on-resistance against ngspice DC at ss_hot, nfet at 1.3 V} -body {
    set constants [::borsamp::read_constants [file join $root design constants ss_hot.tcl]]
    set n [::borsamp::device_constants $constants n 0.15]
    set predicted [expr {0.15 / ([dict get $n kp] * 4.2 * [::borsamp::overdrive $n 1.62 1.3])}]
    set simulated [ron_simulated [corner_named $::limits ss_hot] n 4.2 2.92 1.3 0]
    within_pct $predicted $simulated 10
} -result 1

test constants-5.2 {fitted on-resistance against ngspice DC at ss_cold, pfet at 1.3 V} -body {
    set constants [::borsamp::read_constants [file join $root design constants ss_cold.tcl]]
    set p [::borsamp::device_constants $constants p 0.15]
    set predicted [expr {0.15 / ([dict get $p kp] * 14.82 * [::borsamp::overdrive $p 1.3 0.5])}]
    set simulated [ron_simulated [corner_named $::limits ss_cold] p 14.82 0 1.3 1.8]
    within_pct $predicted $simulated 10
} -result 1

# the threshold that ngspice reports for one 10/0.18 um device with its source
# 0.5 V over the bulk, between the table's points at 0.4 and 0.6 V
proc vth_simulated {corner type vsb} {
    set sign [expr {$type eq "n" ? 1 : -1}]
    set base [expr {$type eq "n" ? 0.0 : 1.8}]
    set source [expr {$base + $sign * $vsb}]
    set deck [join [list "model threshold" [::borsamp::model_header $corner] \
                        "vb b 0 $base" "vs s 0 $source" "vd d 0 [expr {$source + $sign * 0.01}]" \
                        "vg g 0 [expr {$base + $sign * ($vsb + 1.8)}]" \
                        "x1 d g s b [::borsamp::device_model $type] w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58" \
                        .control op "let t = abs(@m.x1.m[::borsamp::device_model $type]\[vth\])" "print t" .endc .end] \n]
    set output [::borsamp::run_ngspice [file join $::folder vth_$type] $deck]
    ::borsamp::value_of [::borsamp::printed_values $output] t
}

test constants-5.3 {model threshold from the table against a second ngspice run at 0.5 V, tt and ff_hot} -body {
    lmap name {tt ff_hot} {
        set constants [::borsamp::read_constants [file join $root design constants $name.tcl]]
        lmap type {n p} {
            set table [::borsamp::model_threshold [::borsamp::device_constants $constants $type 0.18] 0.5]
            set simulated [vth_simulated [corner_named $::limits $name] $type 0.5]
            expr {abs($table - $simulated) < 2e-3}
        }
    }
} -result {{1 1} {1 1}}

test constants-6.1 {the committed tt constants equal a fresh fit} -body {
    set path [::borsamp::make_constants [corner_named $::limits tt] [file join $folder run_tt] [file join $folder out]]
    expr {[read_file $path] eq [read_file [file join $root design constants tt.tcl]]}
} -result 1

cleanupTests
