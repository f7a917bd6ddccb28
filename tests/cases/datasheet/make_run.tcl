# types out tests/cases/datasheet/run from a whole sign-off run of the
# extracted sampler, keeping only what views/datasheet.tcl reads:
#   tclsh tests/cases/datasheet/make_run.tcl [RUN]
package require Tcl 8.6
package require json
package require json::write

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set source [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff sampler]}]]
set fixture [file join $here run]

lappend auto_path [file join $root sizer]
package require borsamp
source [file join $root views run.tcl]
source [file join $root benches post stress.tcl]

proc read_text {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc copy {from to} {
    if {![file readable $from]} {
        error "make_run: $from is missing"
    }
    file mkdir [file dirname $to]
    file copy $from $to
}

if {![file isdirectory $source]} {
    puts stderr "make_run: there is no run in $source"
    exit 1
}
file delete -force $fixture
file mkdir $fixture

# report
set report [::json::json2dict [read_text [file join $source report.json]]]
foreach key {version verdict not_run inputs} {
    if {![dict exists $report $key]} {
        puts stderr "make_run: the report of $source has no $key"
        exit 1
    }
}

# build products are left out of the inputs because the tests run on a tree
# that may not have been built
set inputs [dict filter [dict get $report inputs] script {path hash} {
    expr {![string match build/* $path]}
}]
set fields [list \
    version [json::write string [dict get $report version]] \
    verdict [json::write string [dict get $report verdict]] \
    not_run [json::write array {*}[lmap check [dict get $report not_run] {json::write string $check}]] \
    inputs [json::write object {*}[dict map {path hash} $inputs {json::write string $hash}]]]
write_text [file join $fixture report.json] "[json::write object {*}$fields]\n"

# records copied as they are
copy [file join $source spec fft tt fft.record] [file join $fixture spec fft tt fft.record]
set samples [glob -nocomplain -type d -directory [file join $source spec offset] tt_sample_*]
foreach folder $samples {
    copy [file join $folder offset.record] [file join $fixture spec offset [file tail $folder] offset.record]
}
foreach corner {ss_cold ff_hot} {
    copy [file join $source spec pedestal $corner drive.record] [file join $fixture spec pedestal $corner drive.record]
}
copy [file join $source netlists sampler.spice] [file join $fixture netlists sampler.spice]

# stress records

# the real records run to megabytes, so each corner gets a small one typed
# out by the stress cases' procs. that script is sourced from the project
# root because it also types its own cases out again, unchanged, into
# tests/cases/stress
set working [pwd]
cd $root
source [file join $root tests cases stress make_cases.tcl]
cd $working

set devices {
    "XN nfet vdd gn vss vss"
    "XP pfet vss gp vdd bp"
}
set nets {vss vdd gn gp bp}

# the pfet's well dips below its source by 0.13 V, 0.11 V and 0.05 V
set dips {ss_cold {1.67 2} ff_cold {1.69 0} ff_hot {1.75 2}}
set stress [dict create]
dict for {corner dip} $dips {
    lassign $dip low plateau
    set still [dict create vss [wave 0 0 {} 0] vdd [wave 1.8 1.8 {} 0] gn [wave 0 0 {} 0] \
        gp [wave 0 0 {} 0] bp [wave 1.8 1.8 {} 0]]
    set stressed [dict merge $still [dict create gn [wave 0 1.9 {250} 2] bp [wave 1.8 $low {250} $plateau]]]
    set path [file join $fixture spec stress $corner stress.record]
    file mkdir [file dirname $path]
    write_record $path $devices $nets [list high_plus $still high_minus $stressed low_plus $still low_minus $stressed]

    set text [read_text $path]
    set text [string map [list "corner = tt\n" "corner = $corner\n" \
        "# typed out by tests/cases/stress/make_cases.tcl" \
        "# typed out by tests/cases/datasheet/make_run.tcl with the procs of tests/cases/stress/make_cases.tcl"] $text]
    write_text $path $text
    set figures [::stress::post::figures [::stress::post::read_record $path]]
    if {[dict get $figures corner] ne $corner} {
        error "make_run: the stress record at $corner names corner [dict get $figures corner]"
    }
    dict set stress $corner [dict get $figures outside_ns]
}

# values

# the pedestal figures are cut to the five digits the datasheet prints, so
# that a test can find them in the page as written here
set lines [split [string trim [read_text [file join $source spec values.csv]]] \n]
set kept [list [lindex $lines 0]]
set pedestal {}
foreach line [lrange $lines 1 end] {
    set cells [split $line ,]
    lassign $cells row corner
    if {$row eq "pedestal_uv"} {
        set value [format %.5g [lindex $cells 2]]
        lset cells 2 $value
        lappend pedestal $corner $value
    } elseif {$row eq "stress_ns"} {
        if {![dict exists $stress $corner]} {
            error "make_run: the run has stress_ns at $corner, which has no record here"
        }
        lset cells 2 [dict get $stress $corner]
    }
    lappend kept [join $cells ,]
}
write_text [file join $fixture spec values.csv] "[join $kept \n]\n"

# table

# the worst of a max row over its corners, with the least and the greatest
proc spread {figures} {
    set sorted [lsort -real -stride 2 -index 1 $figures]
    list [lindex $sorted end-1] [lindex $sorted end] [lindex $sorted 1]
}

proc table_line {line figures status} {
    lassign [spread $figures] corner greatest least
    set cells [split [string trim $line |] |]
    lset cells 2 " [format %.5g $greatest] "
    lset cells 4 " $corner "
    lset cells 5 " [format %.5g $least] "
    lset cells 6 " [format %.5g $greatest] "
    if {$status ne ""} {
        lset cells 7 " $status "
    }
    return "|[join $cells |]|"
}

set stress_worst [lindex [spread $stress] 1]
set table {}
foreach line [split [string trim [read_text [file join $source spec table.md]]] \n] {
    if {[string match "| Input-dependent pedestal*" $line]} {
        set line [table_line $line $pedestal ""]
    } elseif {[string match "| Longest time a device spends outside*" $line]} {
        set line [table_line $line $stress [expr {$stress_worst > 0 ? "missed" : "met"}]]
    }
    lappend table $line
}
write_text [file join $fixture spec table.md] "[join $table \n]\n"

write_text [file join $fixture generated.txt] \
"This folder is generated by tests/cases/datasheet/make_run.tcl from a whole
sign-off run of the extracted sampler (make signoff). It holds only the files
that views/datasheet.tcl reads. The run's stress records are replaced by small
ones typed out with the procs of tests/cases/stress/make_cases.tcl, and the
stress and pedestal figures of values.csv and table.md are set to match.
"

# cross-check

# the datasheet's own reading of the rows and of the stress records must
# accept what was written
set argv0 make_run
source [file join $root views datasheet.tcl]
set values [::run::read_values make_run [file join $fixture spec values.csv]]
set rows [::datasheet::spec_rows $root $fixture $values]
::datasheet::stress $fixture [lsearch -inline -index 1 $rows stress_ns]
::datasheet::drive $fixture $::datasheet::drive_corners
puts "wrote $fixture ([llength $samples] offset samples, stress_ns $stress)"
