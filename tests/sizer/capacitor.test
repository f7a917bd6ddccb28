source [file join [file dirname [info script]] sizer_helpers.tcl]

set spec [default_spec]

# hand calculation at 125 C: delta = 1.6 / 2^14 = 97.66 uV, delta^2/12 =
# 7.947e-10 V2, a quarter of it 1.987e-10 V2; 4kT = 4 * 1.380649e-23 * 398.15
# = 2.1988e-20 J; Cs = 2.1988e-20 / (64 * 1.987e-10) = 1.729 pF
test capacitor-1.1 {kT/C capacitor by hand at 125 C} -body {
    format %.4g [expr {[::borsamp::capacitor_needed $spec 125] * 1e12}]
} -result 1.729

test capacitor-1.2 {twice the oversampling halves the capacitor} -body {
    format %.4f [expr {[::borsamp::capacitor_needed $spec 125] \
                           / [::borsamp::capacitor_needed [dict replace $spec osr 128] 125]}]
} -result 2.0000

set low {ca 1.78e-15 dw 0.055}
set nominal {ca 2.0e-15 dw 0.15}

# side = sqrt(Cs / (4 ca)) - dw at the low density; 1.729 pF needs
# sqrt(1.729e-12 / 7.12e-15) - 0.055 = 15.53 um
test capacitor-2.1 {the low-capacitance corner sets the side, found last} -body {
    set cs [::borsamp::size_capacitor $spec {a 125 b 125} [dict create a $nominal b $low]]
    list [dict get $cs corner] [format %.2f [dict get $cs side]]
} -result {b 15.53}

test capacitor-2.2 {the low-capacitance corner sets the side, found first} -body {
    set cs [::borsamp::size_capacitor $spec {b 125 a 125} [dict create b $low a $nominal]]
    list [dict get $cs corner] [format %.2f [dict get $cs side]]
} -result {b 15.53}

test capacitor-2.3 {the hottest corner sets the noise, in both orders} -body {
    set mims [dict create a $nominal b $nominal]
    list [format %.4g [dict get [::borsamp::size_capacitor $spec {a 125 b -40} $mims] needed]] \
        [format %.4g [dict get [::borsamp::size_capacitor $spec {a -40 b 125} $mims] needed]]
} -result {1.729e-12 1.729e-12}

test capacitor-2.4 {the capacitor at every corner is at least the kT/C value} -body {
    set cs [::borsamp::size_capacitor $spec {a 125 b 125} [dict create a $nominal b $low]]
    expr {[dict get $cs low] >= [dict get $cs needed]}
} -result 1

# the pair may take 15000 um2: 8 units of side 43.30 um at most. with
# ca 2 fF/um2 and no edge term that is 8e-15 * 1875 = 15 pF per side; the
# thermal share is scaled so that Cs is 0.2 % over or under that
proc share_for {spec target} {
    expr {[dict get $spec thermal_share] * [::borsamp::capacitor_needed $spec 125] / $target}
}

test capacitor-3.1 {mim area just under the limit passes} -body {
    set changed [dict replace $spec thermal_share [share_for $spec [expr {15e-12 * 0.998}]]]
    set cs [::borsamp::size_capacitor $changed {a 125} {a {ca 2e-15 dw 0.0}}]
    expr {2 * 4 * [dict get $cs side] ** 2 <= 15000}
} -result 1

test capacitor-3.2 {mim area just over the limit is refused, naming the resolution} -body {
    set changed [dict replace $spec thermal_share [share_for $spec [expr {15e-12 * 1.002}]]]
    ::borsamp::size_capacitor $changed {a 125} {a {ca 2e-15 dw 0.0}}
} -returnCodes error -match glob -result {capacitor: resolution 14 bit needs Cs of 15 pF per side, * um2 of mim for the pair, over the 15000 um2*}

test capacitor-3.3 {a 16-bit resolution with this supply is refused} -body {
    ::borsamp::size_capacitor [dict replace $spec resolution 16] {a 125} [dict create a $low]
} -returnCodes error -match glob -result {capacitor: resolution 16 bit needs Cs of 27.7 pF*cannot reach it}

test capacitor-3.4 {a corner with no mim density is an error} -body {
    ::borsamp::size_capacitor $spec {a 125} {a {ca 0 dw 0.1}}
} -returnCodes error -result {capacitor: corner a has mim density 0}

# with ca 2 fF/um2 and no edge term a unit of 2 um side is 8 fF, 32 fF for
# the four units; the thermal share is scaled so that Cs needs 0.99 or 1.01
# times that, so the side just under 2 um is raised and just over is kept
test capacitor-4.1 {a unit under the kit's least mim side is raised to it, one just over is kept} -body {
    lmap scale {0.99 1.01} {
        set changed [dict replace $spec thermal_share [share_for $spec [expr {32e-15 * $scale}]]]
        set cs [::borsamp::size_capacitor $changed {a 125} {a {ca 2e-15 dw 0.0}}]
        list [format %.2f [dict get $cs side]] [dict get $cs at_least]
    }
} -result {{2.00 1} {2.01 0}}

# resolution 15 needs 4 * 1.729 = 6.917 pF per side: at the low density of
# 1.78 fF/um2 a unit of sqrt(6.917 pF / (4 * 1.78 fF)) - 0.055 = 31.11 um
# side, past the 30 um that the kit's mim generator draws
test capacitor-5.1 {a unit past the kit's largest mim side is refused, naming resolution} -body {
    ::borsamp::size_capacitor [dict replace $spec resolution 15] {a 125} [dict create a $low]
} -returnCodes error -match glob -result {capacitor: resolution 15 bit needs*}

cleanupTests
