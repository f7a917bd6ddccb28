source [file join [file dirname [info script]] .. helpers.tcl]
source [file join $root views plot.tcl]

set folder [file join $root build tests plot]
file delete -force $folder
file mkdir $folder
set first_colour #1f77b4

proc one_series {points {style line} args} {
    dict create title T xlabel x ylabel y series [list [dict create name a points $points style $style]] {*}$args
}

# attributes of every element of one tag, in order
proc elements {svg tag} {
    set found {}
    foreach {element body} [regexp -all -inline "<$tag\\s(\[^>\]*)>" $svg] {
        set attributes [dict create]
        foreach {pair key value} [regexp -all -inline {([\w-]+)="([^"]*)"} $body] {
            dict set attributes $key $value
        }
        lappend found $attributes
    }
    return $found
}

proc texts {svg class} {
    set found {}
    foreach {element text} [regexp -all -inline "<text class=\"$class\"\[^>\]*>(\[^<\]*)</text>" $svg] {
        lappend found $text
    }
    return $found
}

proc plot_box {svg} {
    foreach rect [elements $svg rect] {
        if {[dict exists $rect class] && [dict get $rect class] eq "box"} {
            dict with rect {
                return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
            }
        }
    }
    error "no plot box in the SVG"
}

# x y pairs of everything drawn in the first series' colour
proc series_points {svg} {
    set points {}
    foreach tag {polyline line circle} {
        foreach element [elements $svg $tag] {
            if {$::first_colour ni [dict values [dict filter $element key stroke fill]]} {
                continue
            }
            switch $tag {
                polyline {
                    lappend points {*}[split [dict get $element points] " ,"]
                }
                line {
                    lappend points {*}[dict values [dict filter $element key x1 y1 x2 y2]]
                }
                circle {
                    lappend points [dict get $element cx] [dict get $element cy]
                }
            }
        }
    }
    return $points
}

proc outside_box {svg} {
    lassign [plot_box $svg] x0 y0 x1 y1
    set outside {}
    foreach {x y} [series_points $svg] {
        if {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1} {
            lappend outside [list $x $y]
        }
    }
    return $outside
}

# refused arguments

test plot-1.1 {an empty series list is refused} -body {
    ::plot::lines {title T series {}}
} -returnCodes error -result {plot: no series to draw}

test plot-1.2 {a series with no points is refused} -body {
    ::plot::lines [one_series {}]
} -returnCodes error -result {plot: series 1 (a) has no points}

test plot-1.3 {a series with an odd number of point words is refused} -body {
    ::plot::lines [one_series {0 1 2}]
} -returnCodes error -result {plot: series 1 (a) has an odd number of point words (3)}

test plot-1.4 {a point word that is not a number is refused} -body {
    ::plot::lines [one_series {0 1 2 high}]
} -returnCodes error -result {plot: series 1 (a) y of point 2 is not a finite number: 'high'}

test plot-1.5 {NaN and Inf are refused as point words} -body {
    lmap word {NaN Inf -inf} {
        list [catch {::plot::lines [one_series [list 0 1 $word 2]]} message] $message
    }
} -result {{1 {plot: series 1 (a) x of point 2 is not a finite number: 'NaN'}} {1 {plot: series 1 (a) x of point 2 is not a finite number: 'Inf'}} {1 {plot: series 1 (a) x of point 2 is not a finite number: '-inf'}}}

test plot-1.6 {a yrange whose min equals its max is refused} -body {
    ::plot::lines [dict replace [one_series {0 1}] yrange {1 1}]
} -returnCodes error -result {plot: yrange {1 1} has its min not below its max}

test plot-1.7 {an xrange whose min is above its max is refused} -body {
    ::plot::lines [dict replace [one_series {0 1}] xrange {2 1}]
} -returnCodes error -result {plot: xrange {2 1} has its min not below its max}

test plot-1.8 {an unknown style is refused} -body {
    ::plot::lines [one_series {0 1 1 2} zigzag]
} -returnCodes error -match glob -result {plot: series 1 (a) has an unknown style 'zigzag'; *}

test plot-1.9 {a bin whose high is below its low is refused} -body {
    ::plot::bars {bins {{0 1 2} {1 0.5 3}}}
} -returnCodes error -match glob -result {plot: bin 2 does not increase*}

test plot-1.10 {a bin that starts inside the one before it is refused} -body {
    ::plot::bars {bins {{0 1 2} {0.5 2 3}}}
} -returnCodes error -result {plot: bin 2 starts at 0.5, not where bin 1 ends (1.0)}

test plot-1.11 {a negative count is refused} -body {
    ::plot::bars {bins {{0 1 2} {1 2 -1}}}
} -returnCodes error -match glob -result {plot: bin 2 has a negative count *}

test plot-1.12 {a histogram of no values is refused} -body {
    ::plot::histogram {} 4
} -returnCodes error -result {plot: no values for a histogram}

test plot-1.13 {a histogram of fewer than one bin is refused} -body {
    ::plot::histogram {1 2 3} 0
} -returnCodes error -match glob -result {plot: a histogram needs a whole number of bins *}

# lines

test plot-2.1 {a point just above a given yrange is drawn to the top of the box and no further} -body {
    lmap style {line stems both dashed} {
        set svg [::plot::lines [one_series {0 0.2 1 0.5 2 1.01 3 0.5 4 0.2} $style xrange {0 4} yrange {0 1}]]
        set top [lindex [plot_box $svg] 1]
        set touching [llength [lsearch -all -exact -real [lmap {x y} [series_points $svg] {set y}] $top]]
        list $style [outside_box $svg] [expr {$touching > 0}]
    }
} -result {{line {} 1} {stems {} 1} {both {} 1} {dashed {} 1}}

test plot-2.2 {the same point just inside the yrange is drawn where it lies} -body {
    lmap style {line stems both} {
        set svg [::plot::lines [one_series {0 0.2 1 0.5 2 0.99 3 0.5 4 0.2} $style xrange {0 4} yrange {0 1}]]
        lassign [plot_box $svg] x0 y0 x1 y1
        set x [format %.1f [expr {($x0 + $x1) / 2.0}]]
        set y [format %.1f [expr {$y1 - 0.99 * ($y1 - $y0)}]]
        set found 0
        foreach {px py} [series_points $svg] {
            if {$px == $x && $py == $y} {
                set found 1
            }
        }
        list $style [outside_box $svg] $found [expr {$y > $y0}]
    }
} -result {{line {} 1 1} {stems {} 1 1} {both {} 1 1}}

test plot-2.3 {data from 0.5 to 1.3 get ticks from 0.4 to 1.4 in steps of 0.2} -body {
    texts [::plot::lines [one_series {0 0.5 1 1.3}]] ytick
} -result {0.4 0.6 0.8 1.0 1.2 1.4}

test plot-2.4 {ticks are 4 to 8 steps of 1, 2 or 5 and the axis ends on the outer ticks} -body {
    set findings {}
    foreach range {{0.5 1.3} {-118 -3} {2e-9 7.3e-9} {0 1000} {17 18}} {
        lassign $range low high
        set svg [::plot::lines [one_series [list 0 $low 1 $high]]]
        set ticks [texts $svg ytick]
        set step [expr {[lindex $ticks 1] - [lindex $ticks 0]}]
        set mantissa [expr {$step / 10 ** floor(log10($step) + 1e-9)}]
        if {[llength $ticks] < 4 || [llength $ticks] > 8} {
            lappend findings "$range: [llength $ticks] ticks"
        }
        if {min(abs($mantissa - 1), abs($mantissa - 2), abs($mantissa - 5)) > 1e-6} {
            lappend findings "$range: step $step"
        }
        foreach previous [lrange $ticks 0 end-1] next [lrange $ticks 1 end] {
            if {abs($next - $previous - $step) > 1e-6 * $step} {
                lappend findings "$range: uneven ticks $ticks"
            }
        }
        if {[lindex $ticks 0] > $low || [lindex $ticks end] < $high} {
            lappend findings "$range: ticks $ticks do not cover the data"
        }
        lassign [plot_box $svg] x0 y0 x1 y1
        set marks [lmap element [elements $svg line] {
            if {[dict get $element x2] != $x0 || [dict get $element y1] != [dict get $element y2]} continue
            dict get $element y1
        }]
        if {[lindex $marks 0] != $y1 || [lindex $marks end] != $y0} {
            lappend findings "$range: end ticks at $marks, box from $y1 to $y0"
        }
    }
    set findings
} -result {}

test plot-2.5 {the legend names two series in the order given} -body {
    set spec [one_series {0 1 1 2}]
    dict lappend spec series {name {zeta & co} points {0 2 1 1} style marks}
    texts [::plot::lines $spec] legend
} -result {a {zeta &amp; co}}

test plot-2.6 {a spectrum of 2049 stems stays under 200 kB and inside the box} -body {
    set points {}
    for {set index 0} {$index < 2049} {incr index} {
        lappend points [expr {$index / 4096.0}] [expr {-110 + 10 * sin($index) + ($index == 300 ? 105 : 0)}]
    }
    set svg [::plot::lines [one_series $points stems xrange {0 0.5} yrange {-120 -10}]]
    list [expr {[string length $svg] < 200000}] [outside_box $svg]
} -result {1 {}}

# histogram

test plot-3.1 {known values fall into known bins} -body {
    ::plot::histogram {0 1 2 3 4 5 6 7 8 9 10} 5
} -result {{0.0 2.0 2} {2.0 4.0 2} {4.0 6.0 2} {6.0 8.0 2} {8.0 10.0 3}}

test plot-3.2 {the values in reversed order give the same bins} -body {
    set values {0.3 1.7 0.9 2.2 3.1 0.05 2.9 1.1 0.65}
    expr {[::plot::histogram $values 4] eq [::plot::histogram [lreverse $values] 4]}
} -result 1

test plot-3.3 {the greatest value lands in the last bin} -body {
    set bins [::plot::histogram {0.1 0.2 0.3 0.7} 3]
    list [llength $bins] [lrange [lindex $bins end] 1 2] [tcl::mathop::+ {*}[lmap bin $bins {lindex $bin 2}]]
} -result {3 {0.7 1} 4}

test plot-3.4 {equal values give one narrow bin centred on them, which can be drawn} -body {
    lassign [lindex [::plot::histogram {2.5 2.5 2.5} 4] 0] low high count
    set svg [::plot::bars [dict create bins [::plot::histogram {2.5 2.5 2.5} 4]]]
    list [llength [::plot::histogram {2.5 2.5 2.5} 4]] [expr {$low < 2.5 && 2.5 < $high}] \
        [expr {abs(($low + $high) / 2 - 2.5) < 1e-12}] $count \
        [::plot::histogram {0} 3] [string match <svg* $svg]
} -result {1 1 1 3 {{-0.5 0.5 1}} 1}

test plot-3.5 {the count axis runs in whole numbers from 0 to above the largest count} -body {
    texts [::plot::bars {bins {{0 1 1} {1 2 3} {2 3 2}}}] ytick
} -result {0 1 2 3 4}

# SVG

test plot-4.1 {the charts parse as XML} -body {
    if {[auto_execok python3] eq ""} {
        error "python3 is not on PATH; the XML check needs it"
    }
    set spec [dict create title {gain <tt> & ss} xlabel {vin (V)} ylabel {vout (V)} series {
        {name {a < b} points {0.5 0.49 1.3 1.27} style both}
        {name {c & d} points {0.5 0.5 1.3 1.3} style dashed}
    }]
    set results {}
    foreach {name svg} [list lines.svg [::plot::lines $spec] \
                            bars.svg [::plot::bars [dict create title {n > 0} bins [::plot::histogram {1 2 2 3} 3]]]] {
        set path [write_text [file join $folder $name] $svg]
        lappend results [catch {exec python3 -c "import xml.dom.minidom,sys; xml.dom.minidom.parse(sys.argv\[1\])" $path 2>@1} output]
    }
    set results
} -result {0 0}

cleanupTests
