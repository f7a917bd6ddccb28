source [file join [file dirname [info script]] sizer_helpers.tcl]

set corners [::borsamp::read_all_constants $root]
set spec [default_spec]
set sampler {switch_w 10 switch_l 0.18 cap_w 22.21 cap_l 22.21}
set wide {low 0.0 high 1.0 corner c floor 0.3}

proc device_of {corner} {
    ::borsamp::device_constants $corner n 0.18
}

# hand calculation at 0.2 V, vt0 0.5 V, no body effect: overdrive 1.1 V;
# channel 10 * 0.18 * 8 fF * 1.1 / 2 pF = 7.92 mV; feedthrough 2 fF * 1.8 /
# 1.002 pF = 3.5928 mV
test predict-1.1 {pedestal by hand} -body {
    set step [::borsamp::pedestal [device_of [made_up_corner c]] 10 0.18 1e-12 1.8 0.0 0.2]
    lmap key {channel feedthrough total} {format %.4f [expr {[dict get $step $key] * 1e3}]}
} -result {7.9200 3.5928 11.5128}

# with gamma 0.4 and phi 0.7 the threshold at a source of 0.2 V is
# 0.5 + 0.4 (sqrt 0.9 - sqrt 0.7) = 0.54481 V; channel 1.44e-14 * 1.05519 / 2e-12
test predict-1.2 {the channel term takes the threshold at the input's source-bulk voltage} -body {
    set step [::borsamp::pedestal [device_of [made_up_corner c gamma 0.4]] 10 0.18 1e-12 1.8 0.0 0.2]
    format %.4f [expr {[dict get $step channel] * 1e3}]
} -result 7.5974

test predict-1.3 {a switch that is off has no pedestal figure} -body {
    ::borsamp::pedestal [device_of [made_up_corner c]] 10 0.18 1e-12 1.8 0.0 1.4
} -returnCodes error -result {predict: the switch is under the model's threshold at 1.4 V, inside the range that overdrive_floor allows}

# 1.8 - v - vt0 >= 0.3: vt0 0.5 V allows 1.0 V and vt0 0.6 V allows 0.9 V
test predict-2.1 {plain range by hand, the lower corner first} -body {
    set range [::borsamp::plain_range [dict create b [made_up_corner b vt0 0.6] a [made_up_corner a vt0 0.5]] 0.18 1.8 0.3]
    list [dict get $range high] [dict get $range corner]
} -result {0.900 b}

test predict-2.2 {plain range by hand, the lower corner last} -body {
    set range [::borsamp::plain_range [dict create a [made_up_corner a vt0 0.5] b [made_up_corner b vt0 0.6]] 0.18 1.8 0.3]
    list [dict get $range high] [dict get $range corner]
} -result {0.900 b}

test predict-2.3 {the range's end passes and just past it is refused, naming the key} -body {
    set range {low 0.0 high 0.9 corner b floor 0.3}
    list [catch {::borsamp::check_level $range 0.9}] [catch {::borsamp::check_level $range 0.9001} message] \
        $message [catch {::borsamp::check_level $range -0.001}]
} -result {0 1 {predict: 0.9001 V is outside the plain sampler's range, 0 to 0.9 V, which overdrive_floor 0.3 V sets at b} 1}

test predict-2.4 {prediction at 1.3 V is refused with a message} -body {
    set plain [::borsamp::plain_setup $root $spec $corners]
    dict with plain {}
    ::borsamp::predict_plain [dict get $corners ss_cold] $sampler $range $vh $vl 1.3
} -returnCodes error -result {predict: 1.3 V is outside the plain sampler's range, 0 to 0.699 V, which overdrive_floor 0.3 V sets at ss_cold}

test predict-2.5 {the range of the committed constants is set at ss_cold} -body {
    set plain [::borsamp::plain_setup $root $spec $corners]
    list [dict get $plain range high] [dict get $plain range corner]
} -result {0.699 ss_cold}

# hand calculation at 0.2 V: ron = 0.18 / (2e-4 * 10 * 1.1) = 81.818 ohm;
# Cs = 2 fF * (22.21 + 0.15)^2 = 0.99994 pF, load 0.99994 pF + 10 * 0.5 fF;
# tau = 81.818 * 1.00494 pF = 82.22 ps
test predict-3.1 {on-resistance and time constant by hand} -body {
    set row [::borsamp::predict_plain [made_up_corner c] $sampler $wide 1.8 0.0 0.2]
    list [format %.3f [dict get $row ron]] [format %.5f [expr {[dict get $row cs] * 1e12}]] \
        [format %.2f [expr {[dict get $row tau] * 1e12}]]
} -result {81.818 0.99994 82.22}

test predict-3.2 {the netlist gives the plain sampler's sizes} -body {
    ::borsamp::read_plain_sampler [file join $root cells nsampler.spice]
} -result {switch_w 10 switch_l 0.18 cap_w 22.21 cap_l 22.21}

test predict-3.3 {a netlist with two switches is refused} -body {
    set path [makeFile ".subckt two in out gate vss\nXM1 in gate out vss sky130_fd_pr__nfet_01v8 w=10 l=0.18\nXM2 in gate out vss sky130_fd_pr__nfet_01v8 w=10 l=0.18\nXC1 out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22\n.ends" two.spice]
    ::borsamp::read_plain_sampler $path
} -cleanup {removeFile two.spice} -returnCodes error -match glob -result {predict: * has 2 sky130_fd_pr__nfet_01v8, not one}

test predict-4.1 {the dummy takes back the half channel charge and the feedthrough} -body {
    set plain [::borsamp::predict_plain [made_up_corner c] $sampler $wide 1.8 0.0 0.2]
    set dummy [::borsamp::predict_dummy [made_up_corner c] $sampler $wide 1.8 0.0 0.2]
    list [dict get $dummy wd] [expr {[dict get $dummy pedestal] < 1e-9}] \
        [expr {[dict get $dummy ron] == [dict get $plain ron]}] [expr {[dict get $dummy tau] > [dict get $plain tau]}]
} -result {5.00 1 1 1}

# hand calculation at 0.9 V with pfet vt0 0.3 V and a ratio of 4: nfet
# overdrive 0.4 V, pfet 0.6 V on 40 um. gn = 2e-4 * 10 * 0.4 / 0.18 =
# 4.444 mS, gp = 5e-5 * 40 * 0.6 / 0.18 = 6.667 mS, ron = 90.0 ohm. charge
# 0.18 (10 * 8f * 0.4 - 40 * 8f * 0.6) / 2 = -14.4 fC, feedthrough
# (2 - 8) fF * 1.8 = -10.8 fC, over 0.99994 pF + 10 fF: 24.952 mV
test predict-4.2 {CMOS alternative by hand} -body {
    set corner [made_up_corner c pvt0 0.3]
    set cmos [::borsamp::predict_cmos $corner $sampler $wide 1.8 0.0 0.9 4.0 0.3]
    list [dict get $cmos wp] [format %.2f [dict get $cmos ron]] [format %.3f [expr {[dict get $cmos pedestal] * 1e3}]]
} -result {40.00 90.00 24.952}

test predict-4.3 {CMOS alternative with its pfet under the floor conducts through the nfet} -body {
    set corner [made_up_corner c pvt0 0.7]
    format %.3f [dict get [::borsamp::predict_cmos $corner $sampler $wide 1.8 0.0 0.9 4.0 0.3] ron]
} -result [format %.3f [expr {0.18 / (2e-4 * 10 * 0.4)}]]

test predict-5.1 {alternatives: greatest on-resistance over corners in both orders} -body {
    set weak [made_up_corner weak kp 1e-4]
    set strong [made_up_corner strong kp 2e-4]
    lmap pair [list [dict create weak $weak strong $strong] [dict create strong $strong weak $weak]] {
        set table [::borsamp::alternatives $pair $sampler $wide 1.8 0.0 4.0 0.3]
        list [dict get $table plain ron corner] [dict get $table plain ron vin] [dict get $table cmos ron corner]
    }
} -result {{weak 1 weak} {weak 1 weak}}

test predict-5.2 {alternatives: greatest pedestal at the lowest level, in both orders of corners} -body {
    set thin [made_up_corner thin cox 8e-15]
    set thick [made_up_corner thick cox 4e-15]
    lmap pair [list [dict create thin $thin thick $thick] [dict create thick $thick thin $thin]] {
        set table [::borsamp::alternatives $pair $sampler $wide 1.8 0.0 4.0 0.3]
        list [dict get $table plain pedestal corner] [dict get $table plain pedestal vin]
    }
} -result {{thin 0} {thin 0}}

# the channel charge's threshold

# table {0.0 0.5 0.2 0.56 0.4 0.6}: at 0.1 V halfway, 0.53 V; past the top
# the last segment goes on, 0.6 + 0.2 * 0.1 = 0.62 V at 0.5 V; under the
# bottom the first, 0.5 - 0.3 * 0.1 = 0.47 V at -0.1 V
test predict-6.1 {model threshold interpolated by hand} -body {
    set device {vth {0.0 0.5 0.2 0.56 0.4 0.6}}
    lmap vsb {0.0 0.1 0.2 0.3 0.5 -0.1} {format %.4f [::borsamp::model_threshold $device $vsb]}
} -result {0.5000 0.5300 0.5600 0.5800 0.6200 0.4700}

test predict-6.7 {model threshold one segment past either end passes, further is refused} -body {
    set device {vth {0.0 0.5 0.2 0.56 0.4 0.6}}
    list [format %.4f [::borsamp::model_threshold $device 0.6]] [format %.4f [::borsamp::model_threshold $device -0.2]] \
        [catch {::borsamp::model_threshold $device 0.601} message] $message \
        [catch {::borsamp::model_threshold $device -0.201}]
} -result {0.6400 0.4400 1 {constants: source-bulk voltage 0.601 V is past the model threshold table, 0 to 0.4 V} 1}

test predict-6.2 {constants without a model threshold are refused} -body {
    set corner [made_up_corner c]
    dict unset corner nfet 0.18 vth
    ::borsamp::predict_plain $corner $sampler $wide 1.8 0.0 0.2
} -returnCodes error -result {constants: no model threshold in the constants (run make constants)}

test predict-6.3 {a garbled model threshold table is refused} -body {
    lmap table {{0.0 0.5 0.2} {0.0 0.5 0.2 x} {0.2 0.5 0.0 0.6} {0.0 0.5 0.2 NaN} {0.0 Inf 0.2 0.6}} {
        catch {::borsamp::model_threshold [dict create vth $table] 0.1} message
        set message
    }
} -result {{constants: the model threshold table '0.0 0.5 0.2' is not pairs of numbers} {constants: the model threshold table '0.0 0.5 0.2 x' is not pairs of numbers} {constants: the model threshold table '0.2 0.5 0.0 0.6' does not rise in source-bulk voltage} {constants: the model threshold table '0.0 0.5 0.2 NaN' is not pairs of numbers} {constants: the model threshold table '0.0 Inf 0.2 0.6' is not pairs of numbers}}

# a model threshold of 0.6 V against the fitted 0.5 V: at 0.2 V the channel
# term is 10 * 0.18 * 8 fF * (1.8 - 0.2 - 0.6) / (2 * 0.99994 pF) = 7.2004 mV
# in place of 7.9205 mV, and the on-resistance stays 0.18 / (2e-4 * 10 * 1.1)
test predict-6.4 {the channel term takes the model threshold and the on-resistance the fitted one} -body {
    set corner [made_up_corner c]
    dict set corner nfet 0.18 vth {0.0 0.6 1.6 0.6}
    set row [::borsamp::predict_plain $corner $sampler $wide 1.8 0.0 0.2]
    list [format %.4f [expr {[dict get $row channel] * 1e3}]] [format %.3f [dict get $row ron]]
} -result {7.2004 81.818}

# hand calculation at tt and 0 V from design/constants/tt.tcl at L = 0.18 um:
# Cox 7.79392 fF/um2, model vth 0.704093 V at zero source-bulk voltage;
# Cs 2 fF * (22.21 + 0.15)^2 = 999.94 fF; 10 * 0.18 * 7.79392 fF * 1.095907 V
# / 1999.88 fF = 7.6877 mV
test predict-6.5 {channel term at tt and 0 V from the committed constants, by hand} -body {
    set plain [::borsamp::plain_setup $root $spec $corners]
    dict with plain {}
    set row [::borsamp::predict_plain [dict get $corners tt] $sampler $range $vh $vl 0.0]
    format %.4f [expr {[dict get $row channel] * 1e3}]
} -result 7.6877

# with a 1.7 V model threshold and a 0.5 V fitted one the switch conducts by
# the fit at 0.2 V but holds no channel by the model
test predict-6.6 {a level under the model's threshold is refused, naming overdrive_floor} -body {
    set corner [made_up_corner c]
    dict set corner nfet 0.18 vth {0.0 1.7 1.6 1.7}
    ::borsamp::predict_plain $corner $sampler $wide 1.8 0.0 0.2
} -returnCodes error -result {predict: the switch is under the model's threshold at 0.2 V, inside the range that overdrive_floor allows}

# refusals

test predict-7.1 {a plain switch under the floor at 0 V is refused, naming overdrive_floor} -body {
    ::borsamp::plain_range [dict create c [made_up_corner c vt0 1.6]] 0.18 1.8 0.3
} -returnCodes error -result {predict: the plain switch is under the 0.3 V overdrive_floor at 0 V at c}

test predict-7.2 {a CMOS switch with both devices under the floor is refused, naming overdrive_floor} -body {
    set corner [made_up_corner c vt0 1.2 pvt0 1.2]
    ::borsamp::predict_cmos $corner $sampler $wide 1.8 0.0 0.9 4.0 0.3
} -returnCodes error -result {predict: the CMOS switch is under the 0.3 V overdrive_floor at 0.9 V}

cleanupTests
