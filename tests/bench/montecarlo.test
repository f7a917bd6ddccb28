source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches post montecarlo.tcl]

set folder [file join $root build tests montecarlo]
file delete -force $folder
file mkdir $folder
set corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

# a run folder with one post.log a sample, the same values at every corner
# unless a corner is given its own
proc write_run {name values {own {}}} {
    set run [file join $::folder $name]
    foreach corner $::corners {
        set list [expr {[dict exists $own $corner] ? [dict get $own $corner] : $values}]
        set number 1
        foreach value $list {
            set sample [file join $run spec offset ${corner}_sample_$number]
            file mkdir $sample
            write_text [file join $sample post.log] "offset_mv = $value\ngain = 1.04\n"
            incr number
        }
    }
    return $run
}

# a sign-off run's values.csv with mean - 3 sigma and mean + 3 sigma at tt
proc write_signoff {name low high {count 40}} {
    set run [file join $::folder $name]
    file mkdir [file join $run spec]
    write_text [file join $run spec values.csv] [join [list "row,where,value,unit,netlist" \
        "offset_mv,\"tt, 3sigma of $count samples\",$low,mV,layout" \
        "offset_mv,\"tt, 3sigma of $count samples\",$high,mV,layout"] \n]
    return $run
}

proc rounded {figures} {
    dict map {key value} $figures {
        if {[string is integer $value]} {
            set value
        } else {
            format %.6f $value
        }
    }
}

set signoff [write_signoff signoff -0.06 0.06]

# known answers: mean 0, sigma sqrt((0.01 + 0.09 + 0.04) / 2) = 0.264575
test montecarlo-1.1 {mean, sigma, spread and the largest sample of a corner} -body {
    rounded [::montecarlo::corner_figures {0.1 -0.3 0.2}]
} -result {count 3 mean 0.000000 sigma 0.264575 spread 0.793725 largest -0.300000}

test montecarlo-1.2 {the largest sample by magnitude, the positive one first} -body {
    dict get [::montecarlo::corner_figures {0.3 -0.1 -0.2}] largest
} -result 0.3

test montecarlo-1.3 {the largest sample by magnitude, the negative one last} -body {
    dict get [::montecarlo::corner_figures {0.1 0.2 -0.25}] largest
} -result -0.25

# the standard tables give chi2(0.025, 39) = 23.654 and chi2(0.975, 39) =
# 58.120, so sqrt(23.654 / 39) = 0.7788 and sqrt(58.120 / 39) = 1.2208
test montecarlo-1.4 {the 95 % band of a sigma from 40 samples against the tables} -body {
    lmap value [::montecarlo::sigma_band 40 0.95] {format %.4f $value}
} -result {0.7788 1.2208}

test montecarlo-1.5 {the sign-off run's sigma from its mean - 3 sigma and mean + 3 sigma} -body {
    rounded [::montecarlo::signoff_figures $signoff tt]
} -result {count 40 mean 0.000000 sigma 0.020000}

test montecarlo-1.6 {a run of three samples a corner gives a table and the comparison} -body {
    set text [::montecarlo::report [write_run small {0.01 -0.03 0.02}] $signoff]
    list [regexp -all -line {^\| (tt|tt_cold|tt_hot|ss_cold|ss_hot|ff_cold|ff_hot) \| 3 \|} $text] \
        [regexp -line -inline {^Past the limit: .*$} $text]
} -result {7 {{Past the limit: none.}}}

# limit: two samples +-a give mean 0 and sigma a sqrt(2), so |mean| + 3
# sigma is 3 sqrt(2) a, sigma is a third of it and the largest sample a
# third of it over sqrt(2)
proc spread_of {target} {
    set a [expr {$target / (3.0 * sqrt(2.0))}]
    list $a [expr {-$a}]
}

test montecarlo-2.1 {|mean| + 3 sigma of 0.9999 mV at one corner is met} -body {
    set text [::montecarlo::report [write_run inside {0.01 -0.01} [dict create ss_hot [spread_of 0.9999]]] $signoff]
    list [regexp -inline -line {^\| ss_hot .*$} $text] [regexp -inline -line {^Past the limit: .*$} $text]
} -result {{{| ss_hot | 2 | 0.00000 | 0.33330 | 0.99990 | 0.23568 | met |}} {{Past the limit: none.}}}

test montecarlo-2.2 {|mean| + 3 sigma of 1.0001 mV at one corner is missed and named} -body {
    set text [::montecarlo::report [write_run past {0.01 -0.01} [dict create ss_hot [spread_of 1.0001]]] $signoff]
    list [regexp -inline -line {^\| ss_hot .*$} $text] [regexp -inline -line {^Past the limit: .*$} $text]
} -result {{{| ss_hot | 2 | 0.00000 | 0.33337 | 1.00010 | 0.23573 | missed |}} {{Past the limit: ss_hot.}}}

test montecarlo-2.3 {a negative mean past -1 mV is missed too} -body {
    set text [::montecarlo::report [write_run negative {0.01 -0.01} [dict create tt_hot {-0.95 -0.97}]] $signoff]
    regexp -inline -line {^Past the limit: .*$} $text
} -result {{Past the limit: tt_hot.}}

test montecarlo-2.4 {the worst corner is named, the larger spread second} -body {
    set text [::montecarlo::report [write_run worst_second {0.01 -0.01} [dict create ff_cold {0.1 -0.1}]] $signoff]
    regexp -inline -line {^Worst .*$} $text
} -result {{Worst |mean| + 3 sigma: 0.42426 mV at ff_cold, against -1.0 to 1.0 mV.}}

test montecarlo-2.5 {the worst corner is named, the larger spread first} -body {
    set text [::montecarlo::report [write_run worst_first {0.01 -0.01} [dict create tt {0.1 -0.1}]] $signoff]
    regexp -inline -line {^Worst .*$} $text
} -result {{Worst |mean| + 3 sigma: 0.42426 mV at tt, against -1.0 to 1.0 mV.}}

# the sign-off sigma is 0.02 mV; the long run's tt sigma is 0.01 sqrt(2)
# times the factor, so the ratio lands just inside and just past each edge
proc band_case {name ratio} {
    set sigma [expr {0.02 / $ratio}]
    set a [expr {$sigma / sqrt(2.0)}]
    set text [::montecarlo::report [write_run $name {0.01 -0.01} [dict create tt [list $a [expr {-$a}]]]] $::signoff]
    lindex [regexp -inline -line {: (inside|outside)\.$} $text] 1
}

test montecarlo-3.1 {a ratio just inside each edge of the band} -body {
    list [band_case low_inside 0.7790] [band_case high_inside 1.2206]
} -result {inside inside}

test montecarlo-3.2 {a ratio just past each edge of the band} -body {
    list [band_case low_outside 0.7786] [band_case high_outside 1.2210]
} -result {outside outside}

# unusable input
test montecarlo-4.1 {a corner without samples fails} -body {
    set run [write_run no_corner {0.01 -0.01}]
    file delete -force {*}[glob -directory [file join $run spec offset] ff_hot_sample_*]
    ::montecarlo::report $run $signoff
} -returnCodes error -result "montecarlo: [file join $folder no_corner] has no samples at ff_hot"

test montecarlo-4.2 {corners with different sample counts fail} -body {
    ::montecarlo::report [write_run uneven {0.01 -0.01} [dict create tt {0.01 -0.01 0.0}]] $signoff
} -returnCodes error -result "montecarlo: the corners of [file join $folder uneven] hold different sample counts (2, 3)"

test montecarlo-4.3 {a garbled figure fails} -body {
    set run [write_run garbled {0.01 -0.01}]
    write_text [file join $run spec offset tt_sample_2 post.log] "offset_mv = 0.01mV\n"
    ::montecarlo::report $run $signoff
} -returnCodes error -result {montecarlo: sample 2 at tt does not print one offset_mv}

test montecarlo-4.4 {a sample without its post.log fails} -body {
    set run [write_run no_log {0.01 -0.01}]
    file delete [file join $run spec offset ss_cold_sample_1 post.log]
    ::montecarlo::report $run $signoff
} -returnCodes error -result {montecarlo: sample 1 at ss_cold has no post.log}

test montecarlo-4.5 {a sample that prints offset_mv twice fails} -body {
    set run [write_run twice {0.01 -0.01}]
    write_text [file join $run spec offset tt_sample_1 post.log] "offset_mv = 0.01\noffset_mv = 0.02\n"
    ::montecarlo::report $run $signoff
} -returnCodes error -result {montecarlo: sample 1 at tt does not print one offset_mv}

test montecarlo-4.6 {a run without an offset folder fails} -body {
    file mkdir [file join $folder empty]
    ::montecarlo::report [file join $folder empty] $signoff
} -returnCodes error -result "montecarlo: [file join $folder empty] has no spec/offset folder"

test montecarlo-4.7 {a sign-off run without its values fails} -body {
    file mkdir [file join $folder bare]
    ::montecarlo::report [write_run bare_run {0.01 -0.01}] [file join $folder bare]
} -returnCodes error -result "montecarlo: cannot read [file join $folder bare spec values.csv]"

test montecarlo-4.8 {a sign-off run with one bound at tt fails} -body {
    set run [write_signoff one_bound -0.06 0.06]
    write_text [file join $run spec values.csv] "row,where,value,unit,netlist\noffset_mv,\"tt, 3sigma of 40 samples\",0.06,mV,layout\n"
    ::montecarlo::report [write_run one_bound_run {0.01 -0.01}] $run
} -returnCodes error -result {montecarlo: * has no offset bounds at tt} -match glob

test montecarlo-4.9 {the command line without a sign-off run prints its usage and fails} -body {
    file mkdir [file join $folder command]
    lrange [run_apart [file join $folder command] [list [info nameofexecutable] benches/post/montecarlo.tcl build]] 0 0
} -result 1

test montecarlo-4.10 {a corner of one sample fails} -body {
    ::montecarlo::report [write_run single {0.01}] $signoff
} -returnCodes error -result {montecarlo: a corner needs two samples or more, not 1}

cleanupTests
