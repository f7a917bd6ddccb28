source [file join [file dirname [info script]] helpers.tcl]

set netlist [file join $root cells nsampler.spice]

test nsampler-1.1 {ports in order} -body {
    dict get [read_subckt $netlist nsampler] ports
} -result {in out gate vss}

test nsampler-1.2 {one nfet_01v8 of 10 by 0.18 um from in to out} -body {
    set devices [dict get [read_subckt $netlist nsampler] devices]
    set fets [lmap device $devices {
        if {[dict get $device model] ne "sky130_fd_pr__nfet_01v8"} continue
        set device
    }]
    set fet [lindex $fets 0]
    list [llength $fets] [dict get $fet nets] \
        [dict get $fet params w] [dict get $fet params l] [dict get $fet params nf]
} -result {1 {in gate out vss} 10 0.18 1}

test nsampler-1.3 {one cap_mim_m3_1, top plate on out} -body {
    set devices [dict get [read_subckt $netlist nsampler] devices]
    set caps [lmap device $devices {
        if {[dict get $device model] ne "sky130_fd_pr__cap_mim_m3_1"} continue
        set device
    }]
    list [llength $devices] [llength $caps] [dict get [lindex $caps 0] nets]
} -result {2 1 {out vss}}

test nsampler-1.4 {a missing subcircuit is an error} -body {
    read_subckt $netlist nosuchcell
} -returnCodes error -match glob -result {no subcircuit nosuchcell*}

# hand calculation: 2.0 fF/um2 * (22.21 + 0.15)^2 = 999.94 fF
test nsampler-2.1 {capacitor is 1 pF within 1 % at tt} -body {
    set cap [lindex [lmap device [dict get [read_subckt $netlist nsampler] devices] {
        if {[dict get $device model] ne "sky130_fd_pr__cap_mim_m3_1"} continue
        set device
    }] 0]
    set c [mim_capacitance [dict get $cap params w] [dict get $cap params l] 2.0e-15 0.15]
    list [format %.2f [expr {$c * 1e15}]] [within_pct $c 1e-12 1]
} -result {999.94 1}

test nsampler-2.2 {the hand constants are the kit's nominal ones} -body {
    list [expr {[kit_cap_param sw_cap_mim_ca] == 2e-15}] \
        [expr {[kit_cap_param sw_cap_mim_dw] * 1e6 == 0.15}]
} -result {1 1}

test nsampler-2.3 {1 % bound: just inside and just past} -body {
    list [within_pct 0.9901e-12 1e-12 1] [within_pct 0.9899e-12 1e-12 1] \
        [within_pct 1.0099e-12 1e-12 1] [within_pct 1.0101e-12 1e-12 1]
} -result {1 0 1 0}

test nsampler-2.4 {a garbled size is an error} -body {
    mim_capacitance 22.2x 22.21 2e-15 0.15
} -returnCodes error -result {mim_capacitance: '22.2x' is not a number}

test nsampler-2.5 {ngspice gives the same capacitance at tt} -setup {
    set folder [makeDirectory cap_sim]
    set deck [file join $folder cap.sp]
    set channel [open $deck w]
    puts $channel "mim capacitance at tt
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
vin top 0 dc 0 ac 1
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.control
ac lin 1 1meg 1meg
let c = imag(-i(vin)) / (2 * pi * 1e6)
print c
.endc
.end"
    close $channel
} -body {
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^c = (\S+)$} $output -> c]} {
        error "no capacitance in the ngspice output"
    }
    within_pct $c [mim_capacitance 22.21 22.21 2.0e-15 0.15] 0.1
} -cleanup {
    removeDirectory cap_sim
} -result 1

proc make_layout {args} {
    global root
    set status [catch {exec env {*}$args make -s -C $root layout 2>@1} output]
    list $status $output
}

test nsampler-3.1 {make layout refuses an unset PDK_ROOT} -body {
    make_layout -u PDK_ROOT
} -match glob -result {1 {*PDK_ROOT is not set*}}

test nsampler-3.2 {make layout refuses PDK_ROOT naming the kit nokit} -setup {
    set nokit [makeDirectory nokit]
} -body {
    make_layout PDK_ROOT=$nokit
} -cleanup {
    removeDirectory nokit
} -match glob -result {1 {*no sky130A under PDK_ROOT=*nokit*}}

test nsampler-3.3 {make layout refuses PDK=nokit} -body {
    make_layout PDK=nokit
} -match glob -result {1 {*no nokit under PDK_ROOT=*}}

cleanupTests
