#!/usr/bin/env tclsh
# the long Monte Carlo of the offset bench, from the run folder of
#   signoff sim signoff/sampler.toml offset --samples N --seed S --out RUN
# and the sign-off run whose 40 samples it is set beside:
#   tclsh benches/post/montecarlo.tcl RUN SIGNOFF_RUN COMMAND TREE [OUT]

package require Tcl 8.6
package require math::statistics

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root sizer]
package require borsamp

namespace eval ::montecarlo {
    variable limits [file join $::root signoff sampler.limits.toml]
    variable decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable confidence 0.95
}

# offset_mv of every sample folder, keyed by corner. a sample without
# exactly one readable figure makes the run unusable
proc ::montecarlo::read_samples {run} {
    variable decimal
    set folder [file join $run spec offset]
    if {![file isdirectory $folder]} {
        error "montecarlo: $run has no spec/offset folder"
    }
    set samples {}
    foreach path [lsort -dictionary [glob -nocomplain -type d -directory $folder *_sample_*]] {
        if {![regexp {^(.+)_sample_([0-9]+)$} [file tail $path] -> corner number]} {
            error "montecarlo: [file tail $path] is not a sample folder"
        }
        set log [file join $path post.log]
        if {![file readable $log]} {
            error "montecarlo: sample $number at $corner has no post.log"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        set values [regexp -all -inline -line {^offset_mv = (\S+)$} $text]
        if {[llength $values] != 2 || ![regexp $decimal [lindex $values 1]]} {
            error "montecarlo: sample $number at $corner does not print one offset_mv"
        }
        dict lappend samples $corner [lindex $values 1]
    }
    if {[dict size $samples] == 0} {
        error "montecarlo: no sample folders in $folder"
    }
    return $samples
}

# mean, sigma, |mean| + 3 sigma and the sample of the largest magnitude
proc ::montecarlo::corner_figures {values} {
    if {[llength $values] < 2} {
        error "montecarlo: a corner needs two samples or more, not [llength $values]"
    }
    set mean [::math::statistics::mean $values]
    set sigma [::math::statistics::stdev $values]
    set largest [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($largest)} {
            set largest $value
        }
    }
    dict create count [llength $values] mean $mean sigma $sigma \
        spread [expr {abs($mean) + 3 * $sigma}] largest $largest
}

# the sign-off run's mean and sigma at one corner, from its mean - 3 sigma
# and mean + 3 sigma in spec/values.csv
proc ::montecarlo::signoff_figures {run corner} {
    set path [file join $run spec values.csv]
    if {![file readable $path]} {
        error "montecarlo: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set bounds {}
    set count 0
    foreach line $lines {
        if {[regexp {^offset_mv,"([^,]+), 3sigma of ([0-9]+) samples",([^,]+),} $line -> where samples value]
                && $where eq $corner} {
            lappend bounds $value
            set count $samples
        }
    }
    if {[llength $bounds] != 2 || ![string is double -strict [lindex $bounds 0]]
            || ![string is double -strict [lindex $bounds 1]]} {
        error "montecarlo: $path has no offset bounds at $corner"
    }
    lassign [lsort -real $bounds] low high
    dict create count $count mean [expr {($low + $high) / 2.0}] sigma [expr {($high - $low) / 6.0}]
}

# the chi-square quantile of probability p with degrees of freedom, by
# bisection on tcllib's distribution
proc ::montecarlo::chisquare_quantile {degrees p} {
    set low 0.0
    set high [expr {$degrees + 20.0 * sqrt(2.0 * $degrees) + 20.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::math::statistics::cdf-chisquare $degrees $middle] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# the band that a sigma from count samples falls in around the true sigma
# with the given confidence: sigma_n / sigma within sqrt(chi2 / (n - 1))
proc ::montecarlo::sigma_band {count confidence} {
    set degrees [expr {$count - 1}]
    set tail [expr {(1.0 - $confidence) / 2.0}]
    list [expr {sqrt([chisquare_quantile $degrees $tail] / $degrees)}] \
        [expr {sqrt([chisquare_quantile $degrees [expr {1.0 - $tail}]] / $degrees)}]
}

# the least and greatest seed of the run's decks
proc ::montecarlo::seeds {run} {
    set seeds {}
    foreach deck [glob -nocomplain -directory [file join $run spec offset] */run.sp] {
        set channel [open $deck]
        set text [read $channel]
        close $channel
        if {![regexp -line {^\.option seed=([0-9]+)} $text -> seed]} {
            error "montecarlo: $deck sets no seed"
        }
        lappend seeds $seed
    }
    if {[llength $seeds] == 0} {
        error "montecarlo: $run holds no decks"
    }
    set seeds [lsort -integer $seeds]
    list [lindex $seeds 0] [lindex $seeds end]
}

# the page: what made it, then the table and the comparison
proc ::montecarlo::page {run signoff_run command tree} {
    set body [report $run $signoff_run]
    lassign [seeds $run] first last
    set ended [clock format [file mtime [file join $run spec values.csv]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    join [list "# Long Monte Carlo of the offset" "" \
              "Generated by benches/post/montecarlo.tcl (make mc-long) from the run of `$command` in $run on the tree $tree, which ended $ended, on the extracted sampler, with seeds $first to $last. The 40-sample figures are those of the sign-off run in $signoff_run." "" \
              $body] \n
}

proc ::montecarlo::report {run signoff_run} {
    variable limits
    variable confidence
    set samples [read_samples $run]
    set low [::borsamp::read_limit $limits offset_mv min]
    set high [::borsamp::read_limit $limits offset_mv max]
    set corners [lmap corner [::borsamp::read_corners $limits] {dict get $corner name}]
    foreach corner $corners {
        if {![dict exists $samples $corner]} {
            error "montecarlo: $run has no samples at $corner"
        }
    }
    set counts [lsort -unique [lmap corner $corners {llength [dict get $samples $corner]}]]
    if {[llength $counts] != 1} {
        error "montecarlo: the corners of $run hold different sample counts ([join $counts {, }])"
    }

    # table
    set lines [list "| corner | samples | mean, mV | sigma, mV | \\|mean\\| + 3 sigma, mV | largest sample, mV | status |" \
                   "|---|---|---|---|---|---|---|"]
    set worst {}
    set missed {}
    foreach corner $corners {
        set figures [corner_figures [dict get $samples $corner]]
        dict with figures {
            set status [expr {$mean - 3 * $sigma >= $low && $mean + 3 * $sigma <= $high ? "met" : "missed"}]
            lappend lines [format "| %s | %d | %.5f | %.5f | %.5f | %.5f | %s |" \
                               $corner $count $mean $sigma $spread $largest $status]
            if {$worst eq "" || $spread > [lindex $worst 1]} {
                set worst [list $corner $spread]
            }
            if {$status eq "missed"} {
                lappend missed $corner
            }
        }
    }
    lappend lines "" [format "Worst |mean| + 3 sigma: %.5f mV at %s, against %s to %s mV." \
                          [lindex $worst 1] [lindex $worst 0] $low $high]
    lappend lines [expr {[llength $missed] ? "Past the limit: [join $missed {, }]." : "Past the limit: none."}]

    # the sign-off run's sigma at tt against the long run's
    set long [corner_figures [dict get $samples tt]]
    set short [signoff_figures $signoff_run tt]
    lassign [sigma_band [dict get $short count] $confidence] band_low band_high
    set ratio [expr {[dict get $short sigma] / [dict get $long sigma]}]
    set inside [expr {$ratio >= $band_low && $ratio <= $band_high}]
    lappend lines "" [format "At tt the sign-off run's %d samples give sigma %.5f mV and the long run's %d give %.5f mV, a ratio of %.4f." \
                          [dict get $short count] [dict get $short sigma] [dict get $long count] [dict get $long sigma] $ratio]
    lappend lines [format "A sigma from %d samples lies within %.4f to %.4f of the true one with %.0f %% probability (chi-square with %d degrees of freedom), the long run's sigma taken as the true one: %s." \
                       [dict get $short count] $band_low $band_high [expr {100 * $confidence}] \
                       [expr {[dict get $short count] - 1}] [expr {$inside ? "inside" : "outside"}]]
    join $lines \n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "montecarlo: usage: tclsh benches/post/montecarlo.tcl RUN SIGNOFF_RUN COMMAND TREE \[OUT\]"
        exit 1
    }
    lassign $argv run signoff_run command tree out
    if {[catch {::montecarlo::page $run $signoff_run $command $tree} text]} {
        puts stderr $text
        exit 1
    }
    if {$out ne "" && [catch {::borsamp::write_generated $out $text} message]} {
        puts stderr "montecarlo: cannot write $out: $message"
        exit 1
    }
    puts $text
}
