source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root benches convergence.tcl]

set folder [file join $root build tests convergence]
file delete -force $folder
file mkdir $folder

set limits [write_text [file join $folder limits.toml] [join {
    {[[corner]]}
    {name = "tt"}
    {[[spec]]}
    {name = "settling_uv"}
    {figure = "settle.settling_uv"}
    {max = 50}
    {[[spec]]}
    {name = "offset_mv"}
    {min = -1.0}
    {max = 1.0}
    {[[spec]]}
    {name = "sfdr_db"}
    {min = 75}
} \n]]

proc values {name lines} {
    write_text [file join $::folder $name] [join [list "row,where,value,unit,netlist" {*}$lines] \n]
}

proc pair_folder {name chosen tight} {
    set run [file join $::folder $name]
    file mkdir [file join $run chosen] [file join $run tight]
    write_text [file join $run chosen settle-tt.csv] "row,where,value,unit,netlist\nsettling_uv,tt,$chosen,uV,schematic\n"
    write_text [file join $run tight settle-tt.csv] "row,where,value,unit,netlist\nsettling_uv,tt max_step=0.5n,$tight,uV,schematic\n"
    return $run
}

proc run_script {arguments} {
    run_apart $::folder [list [info nameofexecutable] [file join $::root benches convergence.tcl] {*}$arguments]
}

# limits

test convergence-1.1 {the max of each row, and no entry for a row with only a min} -body {
    set read [::convergence::read_limits $limits]
    list [dict get $read settling_uv] [dict get $read offset_mv] [dict exists $read sfdr_db]
} -result {50.0 1.0 0}

test convergence-1.2 {a missing limits file} -body {
    ::convergence::read_limits [file join $folder none.toml]
} -returnCodes error -match glob -result {convergence: no file *none.toml}

test convergence-1.3 {a garbled max} -body {
    ::convergence::read_limits [write_text [file join $folder garbled.toml] "\[\[spec\]\]\nname = \"settling_uv\"\nmax = 5O\n"]
} -returnCodes error -result {convergence: max of settling_uv '5O' is not a finite number}

# a tenth of the limit

test convergence-2.1 {a move just under a tenth of 50 uV passes} -body {
    lindex [::convergence::judge settling_uv tt 1.0 5.99 50] end
} -result pass

test convergence-2.2 {a move just over a tenth of 50 uV fails} -body {
    lindex [::convergence::judge settling_uv tt 1.0 6.01 50] end
} -result FAIL

test convergence-2.3 {the same move downwards fails too} -body {
    lindex [::convergence::judge settling_uv tt 6.01 1.0 50] end
} -result FAIL

test convergence-2.4 {a move of exactly a tenth fails} -body {
    lindex [::convergence::judge pedestal_uv tt 0.0 20.0 200] end
} -result FAIL

test convergence-2.5 {a limit of zero is refused} -body {
    ::convergence::judge droop_uv tt 1.0 1.0 0
} -returnCodes error -result {convergence: the limit of droop_uv is 0, not above 0}

# values.csv

test convergence-3.1 {the value of a row at a corner, with parameters after the corner} -body {
    ::convergence::read_value [values good.csv {"settling_uv,ss_cold,2.5,uV,schematic" "settling_uv,tt max_step=0.5n,0.75,uV,schematic"}] settling_uv tt
} -result 0.75

test convergence-3.2 {a row missing at the corner} -body {
    ::convergence::read_value [values other.csv {"settling_uv,ss_cold,2.5,uV,schematic"}] settling_uv tt
} -returnCodes error -match glob -result {convergence: no value of settling_uv at tt in *other.csv}

test convergence-3.3 {a row given twice at the corner} -body {
    ::convergence::read_value [values twice.csv {"droop_uv,tt,1,uV,schematic" "droop_uv,tt,2,uV,schematic"}] droop_uv tt
} -returnCodes error -match glob -result {convergence: droop_uv at tt appears twice in *twice.csv}

test convergence-3.4 {a garbled value} -body {
    ::convergence::read_value [values nan.csv {"droop_uv,tt,nan,uV,schematic"}] droop_uv tt
} -returnCodes error -match glob -result {convergence: droop_uv at tt in *nan.csv 'nan' is not a finite number}

test convergence-3.5 {a file without signoff's header} -body {
    ::convergence::read_value [write_text [file join $folder bare.csv] "droop_uv,tt,1,uV,schematic\n"] droop_uv tt
} -returnCodes error -match glob -result {convergence: *bare.csv does not start with signoff's row,where,value header}

test convergence-3.6 {an empty file, as signoff leaves it when no value was measured} -body {
    ::convergence::read_value [write_text [file join $folder empty.csv] "row,where,value,unit,netlist\n"] droop_uv tt
} -returnCodes error -match glob -result {convergence: no value of droop_uv at tt in *empty.csv}

# the script

test convergence-4.1 {a pair within its bound prints its line and exits 0} -body {
    lassign [run_script [list $limits [pair_folder near 0.25 0.5] settle:settling_uv@tt]] status output errors
    list $status [regexp {^settling_uv +tt +chosen 0.25  tight 0.5  moved 0.25  bound 5  pass$} [string trim $output]] $errors
} -result {0 1 {}}

test convergence-4.2 {a pair past its bound exits 1 and says how many moved} -body {
    lassign [run_script [list $limits [pair_folder far 0.25 5.5] settle:settling_uv@tt]] status output errors
    list $status [string match *FAIL* $output] [string trim $errors]
} -result {1 1 {convergence: 1 of 1 figures moved by a tenth of their limit or more}}

test convergence-4.3 {a tight run that left no file fails} -body {
    set run [pair_folder lost 0.25 0.5]
    file delete [file join $run tight settle-tt.csv]
    lassign [run_script [list $limits $run settle:settling_uv@tt]] status output errors
    list $status [string match "convergence: no file *tight*settle-tt.csv" [string trim $errors]]
} -result {1 1}

test convergence-4.4 {a row without a max in the limits fails} -body {
    lassign [run_script [list $limits [pair_folder nomax 0.25 0.5] settle:sfdr_db@tt]] status output errors
    list $status [string match "convergence: no max for sfdr_db in *" [string trim $errors]]
} -result {1 1}

test convergence-4.5 {a pair of another form and no pair at all fail} -body {
    set run [pair_folder form 0.25 0.5]
    lassign [run_script [list $limits $run settle-settling_uv]] first
    lassign [run_script [list $limits $run ""]] second output errors
    list $first $second [string trim $errors]
} -result {1 1 {convergence: no pair was given}}

test convergence-4.6 {too few arguments fail with the usage} -body {
    lassign [run_script [list $limits]] status output errors
    list $status [string match "usage: *" [string trim $errors]]
} -result {1 1}

cleanupTests
