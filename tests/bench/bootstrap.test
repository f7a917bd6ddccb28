source [file join [file dirname [info script]] .. helpers.tcl]
lappend auto_path [file join $root sizer]
package require borsamp

set folder [file join $root build tests bootstrap]
file delete -force $folder
file mkdir $folder
set lib [file join $root benches lib]
set sizes [::borsamp::read_sizes [file join $root design sizes.tcl]]
set corner [dict get $sizes bootstrap drive_corner]
set header [::borsamp::model_header [corner_named [file join $root signoff sampler.limits.toml] $corner]]
set temp [dict get [corner_named [file join $root signoff sampler.limits.toml] $corner] temp]

# the gate of side p's input switch against its input in the fifth p1
# (1005.7 to 1100.7 ns), after the precharge of the off phase before it
set levels {0.5 0.7 0.9 1.1 1.3}
set deck [join [list "* bootstrapped gate drive at $corner" $header ".temp $temp" ".param vdd=1.8" \
    ".include [file join $lib sizes.sp]" ".include [file join $lib clocks.sp]" \
    ".include [file join $root cells sampler.spice]" \
    ".param vin=0.9" \
    "vdd vdd 0 {vdd}" "vrefp vrefp 0 {vrefp}" "vrefn vrefn 0 {vrefn}" "vcms vcms 0 {vcms}" \
    "vinp inp 0 {vin}" "vinn inn 0 {2*vcm - vin}" "vcode code 0 {vdd}" \
    "vsump sump 0 {vcms}" "vsumn sumn 0 {vcms}" \
    "xclocks p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks" \
    "xdut inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd 0 sampler" \
    ".tran 0.1n 1.1u 0 1n" \
    ".control" \
    "foreach level $levels" \
    "  alterparam vin=\$level" "  reset" "  run" \
    "  let drive = v(xdut.xip.gate) - v(inp)" \
    "  let charge = v(xdut.xip.top) - v(xdut.xip.bottom)" \
    "  meas tran vgs avg drive from=1040n to=1090n" \
    "  meas tran precharged avg charge from=950n to=1000n" \
    "end" ".endc" ".end"] \n]
set output [::borsamp::run_ngspice $folder $deck {"set numdgt=10"}]

proc values {output name} {
    set numbers [printed_values $output $name]
    if {[llength $numbers] != [llength $::levels]} {
        error "[llength $numbers] values of $name for [llength $::levels] levels"
    }
    return $numbers
}

# the sizer's share at its drive corner: Cb / (Cb + boot node), with the
# node's 5 fF wiring allowance that the schematic does not have. the
# simulated drive was 1.621 to 1.647 V against 0.9001 * 1.8 = 1.620 V.
test bootstrap-1.1 {the gate drive during p1 is the sizer's share of vdd within 3 %, at every level} -body {
    set expected [expr {[dict get $sizes bootstrap share] * 1.8}]
    lmap vgs [values $output vgs] {
        expr {abs($vgs - $expected) < 0.03 * $expected}
    }
} -result {1 1 1 1 1}

test bootstrap-1.2 {the drive is never under the sizer's share by more than 0.5 %} -body {
    set expected [expr {[dict get $sizes bootstrap share] * 1.8}]
    lmap vgs [values $output vgs] {
        expr {$vgs > 0.995 * $expected}
    }
} -result {1 1 1 1 1}

test bootstrap-1.3 {the capacitor is charged to vdd in the off phase} -body {
    lmap charge [values $output precharged] {
        expr {abs($charge - 1.8) < 1e-3}
    }
} -result {1 1 1 1 1}

cleanupTests
