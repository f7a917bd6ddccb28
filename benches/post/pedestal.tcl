package require Tcl 8.6
source [file join [file dirname [info script]] record.tcl]

namespace eval ::pedestal {}

proc ::pedestal::read_record {path} {
    ::record::read_record pedestal $path cycle
}

# cycles sorted by vin and cut into levels wherever vin moves more than 1e-9 V
# from the first vin of the level. every level must hold as many cycles at
# d = +1 as at d = -1, so the DAC term is taken out of the fit.
proc ::pedestal::levels {cycles} {
    ::record::check_record pedestal [dict create reference 1 cycle $cycles] cycle
    if {[llength $cycles] == 0} {
        error "pedestal: no cycles"
    }
    set levels {}
    set level {}
    set anchor ""
    foreach cycle [lsort -real -index 0 $cycles] {
        set vin [lindex $cycle 0]
        if {$anchor ne "" && $vin - $anchor > 1e-9} {
            lappend levels $level
            set level {}
            set anchor ""
        }
        if {$anchor eq ""} {
            set anchor $vin
        }
        lappend level $cycle
    }
    lappend levels $level

    foreach level $levels {
        set plus 0
        set minus 0
        foreach cycle $level {
            if {[lindex $cycle 1] == 1} {
                incr plus
            } else {
                incr minus
            }
        }
        if {$plus != $minus} {
            error [format "pedestal: the codes at vin = %.10g V do not balance, %d at d = +1 and %d at d = -1" \
                [lindex $level 0 0] $plus $minus]
        }
    }
    return $levels
}

# gaussian elimination with partial pivoting. the equations are first scaled
# to a unit diagonal, so the pivot test reads the same in any units.
proc ::pedestal::solve {matrix vector} {
    if {[llength $matrix] != 3 || [llength $vector] != 3} {
        error "pedestal: the normal equations are not 3 by 3"
    }
    foreach value [concat {*}$matrix $vector] {
        if {![string is double -strict $value]} {
            error "pedestal: '$value' in the normal equations is not a number"
        }
    }
    foreach row $matrix {
        if {[llength $row] != 3} {
            error "pedestal: the normal equations are not 3 by 3"
        }
    }

    set scales {}
    for {set index 0} {$index < 3} {incr index} {
        set diagonal [lindex $matrix $index $index]
        if {!($diagonal > 0)} {
            error "pedestal: the fit is singular, column $index of the normal equations is zero"
        }
        lappend scales [expr {sqrt($diagonal)}]
    }
    set rows {}
    for {set row 0} {$row < 3} {incr row} {
        set scale [lindex $scales $row]
        set line {}
        for {set column 0} {$column < 3} {incr column} {
            lappend line [expr {[lindex $matrix $row $column] / ($scale * [lindex $scales $column])}]
        }
        lappend line [expr {[lindex $vector $row] / $scale}]
        lappend rows $line
    }

    # elimination
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-10} {
            error "pedestal: the fit of output to vin, d and a constant is singular or ill-conditioned"
        }
        set swapped [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swapped
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set index $column} {$index < 4} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] - $factor * [lindex $rows $column $index]}]
            }
        }
    }

    # back substitution
    set solution {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row 3]
        for {set column [expr {$row + 1}]} {$column < 3} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

# least squares of output = a vin + b d + c
proc ::pedestal::fit {cycles} {
    ::record::check_record pedestal [dict create reference 1 cycle $cycles] cycle
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    foreach cycle $cycles {
        lassign $cycle vin code output
        set terms [list $vin $code 1.0]
        for {set row 0} {$row < 3} {incr row} {
            set term [lindex $terms $row]
            lset vector $row [expr {[lindex $vector $row] + $term * $output}]
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $term * [lindex $terms $column]}]
            }
        }
    }
    lassign [solve $matrix $vector] a b c
    return [dict create a $a b $b c $c]
}

proc ::pedestal::figures {record} {
    ::record::check_record pedestal $record cycle
    set cycles [dict get $record cycle]
    set levels [levels $cycles]
    if {[llength $levels] < 2} {
        error [format "pedestal: every cycle is at one vin level, %.10g V, so the gain is undecided" \
            [lindex $cycles 0 0]]
    }

    set fit [fit $cycles]
    dict with fit {}
    if {$a == 0} {
        error "pedestal: the fitted gain is 0, so the pedestal is undecided"
    }
    set largest 0.0
    foreach cycle $cycles {
        lassign $cycle vin code output
        set largest [expr {max($largest, abs($output - ($a * $vin + $b * $code + $c)))}]
    }
    return [dict create pedestal_uv [expr {$largest / abs($a) * 1e6}] gain $a dac_v [expr {-$b / $a}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::record::main pedestal ::pedestal::read_record ::pedestal::figures {pedestal_uv gain dac_v}
}
