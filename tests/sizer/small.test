source [file join [file dirname [info script]] sizer_helpers.tcl]

set folder [file join $root build tests small]
file delete -force $folder
file mkdir $folder
set small [file join $root tests cases sizer small.tcl]
set corners [::borsamp::read_all_constants $root]

proc small_with {changes} {
    dict merge [::borsamp::read_spec $::small] $changes
}

# sizing

test small-1.1 {the second spec sizes and differs from the default in every rate and level} -body {
    lassign [run_borsamp size $small [file join $folder sizes.tcl]] status output
    set spec [::borsamp::read_spec $small]
    set default [default_spec]
    list $status {*}[lmap key {resolution osr fs swing vrefp vrefn input_min_width} {
        expr {[dict get $spec $key] != [dict get $default $key]}
    }]
} -result {0 1 1 1 1 1 1 1}

# hand calculation at 125 C: delta = 1.2 / 2^12 = 292.97 uV, delta^2/12 =
# 7.1526e-9 V2, a quarter of it 1.7881e-9 V2; 4kT = 4 * 1.380649e-23 * 398.15
# = 2.19882e-20 J; Cs = 2.19882e-20 / (128 * 1.7881e-9) = 0.09607 pF
test small-1.2 {Cs of the second spec within 1 % of the hand value, and under 0.2 pF} -body {
    set cs [dict get [::borsamp::read_sizes [file join $folder sizes.tcl]] cs]
    set hand 0.09607e-12
    list [within_pct [dict get $cs needed] $hand 1] [within_pct [dict get $cs low] $hand 1] \
        [expr {[dict get $cs low] >= [dict get $cs needed]}] [expr {[dict get $cs high] < 0.2e-12}]
} -result {1 1 1 1}

test small-1.3 {every drawn size of the second spec is at least the kit's least} -body {
    set sizes [::borsamp::read_sizes [file join $folder sizes.tcl]]
    set nfet [kit_generator_default sky130_fd_pr__nfet_01v8 wmin]
    set pfet [kit_generator_default sky130_fd_pr__pfet_01v8 wmin]
    set mim [kit_generator_default sky130_fd_pr__cap_mim_m3_1 wmin]
    set widths [lmap switch {input bottom_plate summing reference} {dict get $sizes switches $switch w}]
    list $widths [llength [lmap w $widths {expr {$w < $nfet ? $w : [continue]}}]] \
        [expr {[dict get $sizes switches reference wp] >= $pfet}] \
        [expr {[dict get $sizes cs side] >= $mim}] [expr {[dict get $sizes bootstrap side] >= $mim}]
} -result {{0.42 0.42 0.42 0.42} 0 1 1 1}

test small-1.4 {the sizer's least sizes are the kit generators' own} -body {
    list [expr {$::borsamp::kit_min_width == [kit_generator_default sky130_fd_pr__nfet_01v8 wmin]}] \
        [expr {$::borsamp::kit_min_width == [kit_generator_default sky130_fd_pr__pfet_01v8 wmin]}] \
        [expr {$::borsamp::mim_min_side == [kit_generator_default sky130_fd_pr__cap_mim_m3_1 wmin]}] \
        [expr {$::borsamp::mim_max_side == [kit_generator_default sky130_fd_pr__cap_mim_m3_1 wmax]}]
} -result {1 1 1 1}

# the floating-node bound with the committed constants: an input switch of
# 0.72 um moves the plates by 0.1985 V at ff_hot and 0.6 V, one of 0.73 um
# by 0.201 V

test small-2.1 {an input switch just inside the floating-node bound sizes} -body {
    set sizes [::borsamp::size [small_with {input_min_width 0.72}] $corners 50e-6]
    list [dict get $sizes switches input w] [format %.4f [dict get $sizes floating dv]] \
        [dict get $sizes floating key]
} -result {0.72 0.1985 input_min_width}

test small-2.2 {an input switch just past the floating-node bound is refused, naming input_min_width} -body {
    ::borsamp::size [small_with {input_min_width 0.73}] $corners 50e-6
} -returnCodes error -result {switch: half the channel charge of the 0.73 um input switch, whose width input_min_width sets, 0.43 fC, moves the floating plates by 0.201 V through 2.14 fF at ff_hot, input 0.6 V; the bound is 0.2 V}

test small-2.3 {the 4.2 um least width of the default spec is refused on the second spec} -body {
    lassign [run_borsamp size [write_spec_from $small [file join $folder wide.tcl] {input_min_width 4.2}] \
                 [file join $folder wide-sizes.tcl]] status output
    list $status [string match {switch: half the channel charge of the 4.20 um input switch, whose width input_min_width sets,*} $output] \
        [file exists [file join $folder wide-sizes.tcl]]
} -result {1 1 0}

# the reference pfet at vrefp 1.2 V: 0.1976 V over its fitted threshold at
# ss_cold, the least of the corners (0.2471 V at tt_cold)

test small-3.1 {the floor of the default spec is refused on the second spec, naming overdrive_floor} -body {
    ::borsamp::size [small_with {overdrive_floor 0.3}] $corners 50e-6
} -returnCodes error -result {switch: reference switch is under the 0.3 V overdrive_floor at ss_cold, reference 1.2 V, plate 1.2 V: pfet overdrive 0.1976 V}

test small-3.2 {overdrive floor just under and just over the reference pfet at ss_cold} -body {
    set inside [catch {::borsamp::size [small_with {overdrive_floor 0.197}] $corners 50e-6}]
    set past [catch {::borsamp::size [small_with {overdrive_floor 0.198}] $corners 50e-6} message]
    list $inside $past $message
} -result {0 1 {switch: reference switch is under the 0.198 V overdrive_floor at ss_cold, reference 1.2 V, plate 1.2 V: pfet overdrive 0.1976 V}}

cleanupTests
