source [file join [file dirname [info script]] sizer_helpers.tcl]

# hand calculation with the printed constants: feedthrough 0.1 fF * 10 * 1.8 V
# / (1 pF + 1 fF) = 1.798 mV; channel 10 * 0.18 * 9 fF * (1.8 - 0.4) / 2 pF
# = 11.34 mV; gain error 16.2 fF / 2 pF = 0.81 %
test example-1.1 {worked example figures by hand} -body {
    set figures [::borsamp::example_figures]
    list [format %.3f [expr {[dict get $figures feedthrough] * 1e3}]] \
        [format %.2f [expr {[dict get $figures channel] * 1e3}]] \
        [format %.2f [expr {[dict get $figures gain] * 100}]]
} -result {1.798 11.34 0.81}

test example-1.2 {the feedthrough matches the printed 1.8 mV within its precision} -body {
    ::borsamp::agrees [expr {[dict get [::borsamp::example_figures] feedthrough] * 1e3}] 1.8 0.05
} -result 1

test example-1.3 {agreement: just inside and just outside the printed precision} -body {
    list [::borsamp::agrees 1.849 1.8 0.05] [::borsamp::agrees 1.851 1.8 0.05] \
        [::borsamp::agrees 1.751 1.8 0.05] [::borsamp::agrees 1.749 1.8 0.05]
} -result {1 0 1 0}

test example-1.4 {the report states each comparison} -body {
    set report [::borsamp::example_report]
    list [regexp -line {^\| overlap feedthrough.*\| 1\.798 mV \| 1\.8 mV \| yes \|$} $report] \
        [regexp -line {^\| channel charge.*\| 11\.340 mV \| 14\.6 mV \| no \|$} $report] \
        [regexp -line {^\| gain error.*\| 0\.810 % \| 1\.6 % \| no \|$} $report] \
        [regexp {threshold is left out} $report] [regexp {factor 1/2} $report]
} -result {1 1 1 1 1}

test example-1.5 {the committed report equals a fresh one} -body {
    expr {[string trimright [read_file [file join $root doc worked_example.md]]] eq [::borsamp::example_report]}
} -result 1

cleanupTests
