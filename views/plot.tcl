package require Tcl 8.6

namespace eval ::plot {
    variable colours {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b}
    variable styles {line marks both stems dashed}
    variable char_width 7
    variable least_width 160
    variable least_height 120
}

# checks

proc ::plot::number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
        || abs($number) == Inf} {
        error "plot: $what is not a finite number: '$value'"
    }
    return $number
}

proc ::plot::check_keys {dictionary allowed what} {
    if {[catch {dict size $dictionary}]} {
        error "plot: $what is not a dict"
    }
    foreach key [dict keys $dictionary] {
        if {$key ni $allowed} {
            error "plot: unknown key '$key' in $what; the keys are $allowed"
        }
    }
}

proc ::plot::size {spec key default least} {
    if {![dict exists $spec $key]} {
        return $default
    }
    set value [dict get $spec $key]
    if {![string is integer -strict $value] || $value < $least} {
        error "plot: $key must be a whole number of at least $least, not '$value'"
    }
    return $value
}

proc ::plot::given_range {spec key} {
    if {![dict exists $spec $key]} {
        return {}
    }
    set range [dict get $spec $key]
    if {[catch {llength $range} length] || $length != 2} {
        error "plot: $key must be {min max}, not '$range'"
    }
    lassign $range low high
    set low [number $low "$key min"]
    set high [number $high "$key max"]
    if {!($low < $high)} {
        error "plot: $key {$range} has its min not below its max"
    }
    return [list $low $high]
}

proc ::plot::escape {text} {
    string map {& &amp; < &lt; > &gt;} $text
}

# axes

# low and high are widened to whole steps when widen is set, else the ticks
# are the steps that fall inside them
proc ::plot::axis {low high widen {whole 0}} {
    set span [expr {double($high) - $low}]
    set exponent [expr {int(floor(log10($span))) - 1}]
    if {$whole && $exponent < 0} {
        set exponent 0
    }
    while 1 {
        foreach mantissa {1 2 5} {
            set step [expr {$mantissa * pow(10, $exponent)}]
            if {$widen} {
                set first [expr {entier(floor($low / $step + 1e-9))}]
                set last [expr {entier(ceil($high / $step - 1e-9))}]
            } else {
                set first [expr {entier(ceil($low / $step - 1e-9))}]
                set last [expr {entier(floor($high / $step + 1e-9))}]
            }
            if {$last - $first + 1 <= 8} {
                break
            }
        }
        if {$last - $first + 1 <= 8} {
            break
        }
        incr exponent
    }

    if {$widen} {
        set low [expr {$first * $step}]
        set high [expr {$last * $step}]
    }
    set ticks {}
    set labels {}
    for {set index $first} {$index <= $last} {incr index} {
        set value [expr {$index * $step}]
        lappend ticks $value
        lappend labels [label $value $step]
    }
    return [dict create low [expr {double($low)}] high [expr {double($high)}] \
                step $step ticks $ticks labels $labels]
}

proc ::plot::label {value step} {
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    if {$decimals <= 6 && abs($value) < 1e7} {
        return [format %.*f $decimals $value]
    }
    set digits [expr {int(floor(log10(max(abs($value), $step)) + 1e-9))
                      - int(floor(log10($step) + 1e-9)) + 1}]
    return [format %.*g [expr {min(15, max(1, $digits))}] $value]
}

# the data's span with a margin of 5 %, then widened to nice ticks
proc ::plot::data_axis {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low == $high} {
        set margin [expr {$low == 0 ? 1.0 : abs($low) * 0.05}]
    } else {
        set margin [expr {($high - $low) * 0.05}]
    }
    axis [expr {$low - $margin}] [expr {$high + $margin}] 1
}

# layout

proc ::plot::box {width height title yaxis legend_width xaxis} {
    variable char_width
    set longest 1
    foreach text [dict get $yaxis labels] {
        set longest [expr {max($longest, [string length $text])}]
    }
    set left [expr {34 + $char_width * $longest}]

    set right 20
    set last [string length [lindex [dict get $xaxis labels] end]]
    set right [expr {max($right, ($char_width * $last + 1) / 2 + 4)}]
    if {$legend_width > 0} {
        set right [expr {$legend_width + 10}]
    }
    set top [expr {$title eq "" ? 14 : 36}]
    set bottom 46

    set box [dict create x0 $left y0 $top x1 [expr {$width - $right}] y1 [expr {$height - $bottom}]]
    if {[dict get $box x1] - $left < 40 || [dict get $box y1] - $top < 40} {
        error "plot: a chart of $width by $height leaves no room for the plot inside its labels"
    }
    return $box
}

# u and v run from 0 to 1 across the box
proc ::plot::pixel {box u v} {
    dict with box {}
    set u [expr {min(1.0, max(0.0, $u))}]
    set v [expr {min(1.0, max(0.0, $v))}]
    list [format %.1f [expr {$x0 + $u * ($x1 - $x0)}]] [format %.1f [expr {$y1 - $v * ($y1 - $y0)}]]
}

proc ::plot::fraction {value axis} {
    set low [dict get $axis low]
    set high [dict get $axis high]
    expr {min(1e6, max(-1e6, ($value - $low) / ($high - $low)))}
}

# the part of a segment inside the unit box, with whether each end was
# moved onto an edge, or nothing if the segment misses the box
proc ::plot::clip {u0 v0 u1 v1} {
    set start 0.0
    set end 1.0
    set du [expr {$u1 - $u0}]
    set dv [expr {$v1 - $v0}]
    foreach {p q} [list [expr {-$du}] $u0 $du [expr {1.0 - $u0}] [expr {-$dv}] $v0 $dv [expr {1.0 - $v0}]] {
        if {$p == 0} {
            if {$q < 0} {
                return {}
            }
            continue
        }
        set t [expr {double($q) / $p}]
        if {$p < 0} {
            if {$t > $end} {
                return {}
            }
            set start [expr {max($start, $t)}]
        } else {
            if {$t < $start} {
                return {}
            }
            set end [expr {min($end, $t)}]
        }
    }
    list [expr {$u0 + $start * $du}] [expr {$v0 + $start * $dv}] \
        [expr {$u0 + $end * $du}] [expr {$v0 + $end * $dv}] \
        [expr {$start > 0}] [expr {$end < 1}]
}

# drawing

proc ::plot::polyline {points colour dashed} {
    set dash ""
    if {$dashed} {
        set dash { stroke-dasharray="6 4"}
    }
    set pairs [lmap {x y} $points {string cat $x , $y}]
    return "<polyline points=\"[join $pairs " "]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"$dash/>"
}

proc ::plot::line_element {x1 y1 x2 y2 colour {extra ""}} {
    format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="%s"%s/>} $x1 $y1 $x2 $y2 $colour $extra
}

proc ::plot::circle {x y colour} {
    format {<circle cx="%.1f" cy="%.1f" r="2.5" fill="%s"/>} $x $y $colour
}

proc ::plot::trace {box xaxis yaxis points colour dashed} {
    set uv {}
    foreach {x y} $points {
        lappend uv [fraction $x $xaxis] [fraction $y $yaxis]
    }
    set elements {}
    set run {}
    foreach {u0 v0} [lrange $uv 0 end-2] {u1 v1} [lrange $uv 2 end] {
        set visible [clip $u0 $v0 $u1 $v1]
        if {$visible eq ""} {
            if {[llength $run] >= 4} {
                lappend elements [polyline $run $colour $dashed]
            }
            set run {}
            continue
        }
        lassign $visible a b c d entered left
        if {$entered || $run eq ""} {
            if {[llength $run] >= 4} {
                lappend elements [polyline $run $colour $dashed]
            }
            set run [pixel $box $a $b]
        }
        set next [pixel $box $c $d]
        if {$next ne [lrange $run end-1 end]} {
            lappend run {*}$next
        }
        if {$left} {
            if {[llength $run] >= 4} {
                lappend elements [polyline $run $colour $dashed]
            }
            set run {}
        }
    }
    if {[llength $run] >= 4} {
        lappend elements [polyline $run $colour $dashed]
    }
    return $elements
}

proc ::plot::marks {box xaxis yaxis points colour} {
    set elements {}
    foreach {x y} $points {
        set u [fraction $x $xaxis]
        set v [fraction $y $yaxis]
        if {$u >= 0 && $u <= 1 && $v >= 0 && $v <= 1} {
            lappend elements [circle {*}[pixel $box $u $v] $colour]
        }
    }
    return $elements
}

proc ::plot::stems {box xaxis yaxis points colour} {
    set elements {}
    foreach {x y} $points {
        set u [fraction $x $xaxis]
        set v [fraction $y $yaxis]
        if {$u >= 0 && $u <= 1 && $v > 0} {
            lassign [pixel $box $u $v] px py
            lappend elements [line_element $px [dict get $box y1] $px $py $colour]
        }
    }
    return $elements
}

proc ::plot::legend {box series} {
    variable colours
    set elements {}
    set x [expr {[dict get $box x1] + 12}]
    set y [expr {[dict get $box y0] + 10}]
    set index 0
    foreach item $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        incr index
        set style [dict get $item style]
        set middle [expr {$x + 11}]
        if {$style eq "stems"} {
            lappend elements [line_element $middle [expr {$y + 6}] $middle [expr {$y - 6}] $colour]
        } elseif {$style ne "marks"} {
            set dash ""
            if {$style eq "dashed"} {
                set dash { stroke-dasharray="6 4"}
            }
            lappend elements [line_element $x $y [expr {$x + 22}] $y $colour " stroke-width=\"1.5\"$dash"]
        }
        if {$style in {marks both}} {
            lappend elements [circle $middle $y $colour]
        }
        lappend elements [format {<text class="legend" x="%.1f" y="%.1f">%s</text>} \
                              [expr {$x + 28}] [expr {$y + 4}] [escape [dict get $item name]]]
        incr y 18
    }
    return $elements
}

# background, grid, box, ticks and labels around the body
proc ::plot::document {width height box xaxis yaxis title xlabel ylabel body} {
    dict with box {}
    set lines [list [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" font-family="sans-serif" font-size="12">} $width $height $width $height]]
    lappend lines [format {<rect width="%d" height="%d" fill="white"/>} $width $height]

    set xticks {}
    foreach value [dict get $xaxis ticks] {
        lappend xticks [lindex [pixel $box [fraction $value $xaxis] 0] 0]
    }
    set yticks {}
    foreach value [dict get $yaxis ticks] {
        lappend yticks [lindex [pixel $box 0 [fraction $value $yaxis]] 1]
    }

    # grid
    foreach x $xticks {
        if {$x > $x0 && $x < $x1} {
            lappend lines [line_element $x $y0 $x $y1 #e0e0e0]
        }
    }
    foreach y $yticks {
        if {$y > $y0 && $y < $y1} {
            lappend lines [line_element $x0 $y $x1 $y #e0e0e0]
        }
    }

    lappend lines {*}$body
    lappend lines [format {<rect class="box" x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="none" stroke="black"/>} \
                       $x0 $y0 [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

    # ticks and their labels
    foreach x $xticks text [dict get $xaxis labels] {
        lappend lines [line_element $x $y1 $x [expr {$y1 + 5}] black]
        lappend lines [format {<text class="xtick" x="%.1f" y="%.1f" text-anchor="middle">%s</text>} \
                           $x [expr {$y1 + 18}] $text]
    }
    foreach y $yticks text [dict get $yaxis labels] {
        lappend lines [line_element [expr {$x0 - 5}] $y $x0 $y black]
        lappend lines [format {<text class="ytick" x="%.1f" y="%.1f" text-anchor="end">%s</text>} \
                           [expr {$x0 - 8}] [expr {$y + 4}] $text]
    }

    # titles
    if {$title ne ""} {
        lappend lines [format {<text x="%.1f" y="22.0" text-anchor="middle" font-size="14">%s</text>} \
                           [expr {$width / 2.0}] [escape $title]]
    }
    if {$xlabel ne ""} {
        lappend lines [format {<text x="%.1f" y="%.1f" text-anchor="middle">%s</text>} \
                           [expr {($x0 + $x1) / 2.0}] [expr {$y1 + 38}] [escape $xlabel]]
    }
    if {$ylabel ne ""} {
        set middle [expr {($y0 + $y1) / 2.0}]
        lappend lines [format {<text x="16.0" y="%.1f" text-anchor="middle" transform="rotate(-90 16.0 %.1f)">%s</text>} \
                           $middle $middle [escape $ylabel]]
    }
    lappend lines </svg>
    return "[join $lines \n]\n"
}

# charts

proc ::plot::lines {spec} {
    variable colours
    variable styles
    variable char_width
    variable least_width
    variable least_height

    check_keys $spec {title xlabel ylabel series xrange yrange width height} spec
    set width [size $spec width 640 $least_width]
    set height [size $spec height 360 $least_height]
    set xrange [given_range $spec xrange]
    set yrange [given_range $spec yrange]
    foreach key {title xlabel ylabel} {
        set $key ""
        if {[dict exists $spec $key]} {
            set $key [dict get $spec $key]
        }
    }

    # series
    if {![dict exists $spec series] || [catch {llength [dict get $spec series]} count] || $count == 0} {
        error "plot: no series to draw"
    }
    set series {}
    set xs {}
    set ys {}
    set number 0
    foreach item [dict get $spec series] {
        incr number
        check_keys $item {name points style} "series $number"
        if {![dict exists $item name]} {
            error "plot: series $number has no name"
        }
        set what "series $number ([dict get $item name])"
        set style line
        if {[dict exists $item style]} {
            set style [dict get $item style]
        }
        if {$style ni $styles} {
            error "plot: $what has an unknown style '$style'; the styles are $styles"
        }
        set words {}
        if {[dict exists $item points]} {
            set words [dict get $item points]
        }
        if {[llength $words] == 0} {
            error "plot: $what has no points"
        }
        if {[llength $words] % 2} {
            error "plot: $what has an odd number of point words ([llength $words])"
        }
        set points {}
        set index 0
        foreach {x y} $words {
            lappend points [number $x "$what x of point [incr index]"] [number $y "$what y of point $index"]
            lappend xs [lindex $points end-1]
            lappend ys [lindex $points end]
        }
        # a lone point draws nothing as a line, so it is marked instead
        if {[llength $points] == 2 && $style in {line dashed}} {
            set style marks
        }
        lappend series [dict create name [dict get $item name] points $points style $style]
    }

    # axes
    if {$xrange eq ""} {
        set xaxis [data_axis $xs]
    } else {
        set xaxis [axis {*}$xrange 0]
    }
    if {$yrange eq ""} {
        set yaxis [data_axis $ys]
    } else {
        set yaxis [axis {*}$yrange 0]
    }
    set legend_width 0
    if {[llength $series] > 1} {
        set longest 0
        foreach item $series {
            set longest [expr {max($longest, [string length [dict get $item name]])}]
        }
        set legend_width [expr {40 + $char_width * $longest}]
    }
    set box [box $width $height $title $yaxis $legend_width $xaxis]

    set body {}
    set index 0
    foreach item $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        incr index
        set points [dict get $item points]
        switch -- [dict get $item style] {
            line {
                lappend body {*}[trace $box $xaxis $yaxis $points $colour 0]
            }
            dashed {
                lappend body {*}[trace $box $xaxis $yaxis $points $colour 1]
            }
            marks {
                lappend body {*}[marks $box $xaxis $yaxis $points $colour]
            }
            both {
                lappend body {*}[trace $box $xaxis $yaxis $points $colour 0]
                lappend body {*}[marks $box $xaxis $yaxis $points $colour]
            }
            stems {
                lappend body {*}[stems $box $xaxis $yaxis $points $colour]
            }
        }
    }
    if {[llength $series] > 1} {
        lappend body {*}[legend $box $series]
    }
    document $width $height $box $xaxis $yaxis $title $xlabel $ylabel $body
}

proc ::plot::check_bins {bins} {
    if {[llength $bins] == 0} {
        error "plot: no bins to draw"
    }
    set checked {}
    set number 0
    foreach bin $bins {
        incr number
        if {[catch {llength $bin} length] || $length != 3} {
            error "plot: bin $number must be {low high count}, not '$bin'"
        }
        lassign $bin low high count
        set low [number $low "low of bin $number"]
        set high [number $high "high of bin $number"]
        set count [number $count "count of bin $number"]
        if {!($low < $high)} {
            error "plot: bin $number does not increase, its low $low is not below its high $high"
        }
        if {$count < 0} {
            error "plot: bin $number has a negative count $count"
        }
        if {$checked ne ""} {
            set previous [lindex $checked end 1]
            set tolerance [expr {1e-9 * max(abs($previous), $high - $low)}]
            if {abs($low - $previous) > $tolerance} {
                error "plot: bin $number starts at $low, not where bin [expr {$number - 1}] ends ($previous)"
            }
        }
        lappend checked [list $low $high $count]
    }
    return $checked
}

proc ::plot::bars {spec} {
    variable colours
    variable least_width
    variable least_height

    check_keys $spec {title xlabel ylabel bins width height} spec
    set width [size $spec width 640 $least_width]
    set height [size $spec height 360 $least_height]
    foreach key {title xlabel ylabel} {
        set $key ""
        if {[dict exists $spec $key]} {
            set $key [dict get $spec $key]
        }
    }
    if {![dict exists $spec bins]} {
        error "plot: no bins to draw"
    }
    set bins [check_bins [dict get $spec bins]]

    set largest 0
    foreach bin $bins {
        set largest [expr {max($largest, [lindex $bin 2])}]
    }
    set xaxis [axis [lindex $bins 0 0] [lindex $bins end 1] 0]
    # headroom of 5 % keeps the tallest bar off the top of the box
    set yaxis [axis 0 [expr {$largest > 0 ? $largest * 1.05 : 1}] 1 1]
    set box [box $width $height $title $yaxis 0 $xaxis]

    set body {}
    set colour [lindex $colours 0]
    foreach bin $bins {
        lassign $bin low high count
        if {$count == 0} {
            continue
        }
        lassign [pixel $box [fraction $low $xaxis] [fraction $count $yaxis]] left top
        set right [lindex [pixel $box [fraction $high $xaxis] 0] 0]
        lappend body [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="%s" stroke="white" stroke-width="0.5"/>} \
                          $left $top [expr {$right - $left}] [expr {[dict get $box y1] - $top}] $colour]
    }
    document $width $height $box $xaxis $yaxis $title $xlabel $ylabel $body
}

# histogram

proc ::plot::histogram {values count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "plot: a histogram needs a whole number of bins of at least 1, not '$count'"
    }
    if {[llength $values] == 0} {
        error "plot: no values for a histogram"
    }
    set index 0
    set numbers [lmap value $values {number $value "histogram value [incr index]"}]
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]

    # equal values get one narrow bin around them
    if {$low == $high} {
        set half [expr {$low == 0 ? 0.5 : abs($low) * 0.01}]
        return [list [list [expr {$low - $half}] [expr {$low + $half}] [llength $numbers]]]
    }

    set step [expr {($high - $low) / $count}]
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$low + $index * $step}]
    }
    lappend edges $high
    set counts [lrepeat $count 0]

    # the quotient can land one bin off by rounding, so the edges decide.
    # the greatest value is kept in the last bin
    foreach value $numbers {
        set bin [expr {min($count - 1, int(($value - $low) / $step))}]
        while {$bin < $count - 1 && $value >= [lindex $edges $bin+1]} {
            incr bin
        }
        while {$bin > 0 && $value < [lindex $edges $bin]} {
            incr bin -1
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }

    set bins {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bins [list [lindex $edges $index] [lindex $edges $index+1] [lindex $counts $index]]
    }
    return $bins
}
