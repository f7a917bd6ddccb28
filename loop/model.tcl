# the ideal second-order 1-bit loop in discrete time: two delaying
# integrators, a resonator feedback from the second to the first, a sign
# quantizer and a DAC of +-1

package require Tcl 8.6

namespace eval ::loop {
    variable keys {a1 a2 g}
}

proc ::loop::fail {message} {
    error "loop: $message"
}

proc ::loop::check_number {what value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$what '$value' is not a number"
    }
    return $value
}

# the coefficients of a loop, from a dict or from the loop variable of a file
# such as design/loop.tcl
proc ::loop::coefficients {loop} {
    variable keys
    if {[catch {dict size $loop}]} {
        fail "the loop '$loop' is not a list of names and values"
    }
    foreach key $keys {
        if {![dict exists $loop $key]} {
            fail "the loop has no $key"
        }
        check_number $key [dict get $loop $key]
    }
    foreach key {a1 a2} {
        if {!([dict get $loop $key] > 0)} {
            fail "$key is [dict get $loop $key], not above 0"
        }
    }
    if {[dict get $loop g] < 0} {
        fail "g is [dict get $loop g], below 0"
    }
    return [dict filter $loop key {*}$keys]
}

proc ::loop::read_loop {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set interpreter [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$interpreter eval $text} message]} {
        interp delete $interpreter
        fail "$path cannot be read: $message"
    }
    if {![$interpreter eval {info exists loop}]} {
        interp delete $interpreter
        fail "$path sets no loop"
    }
    set loop [$interpreter eval {set loop}]
    interp delete $interpreter
    return $loop
}

# zero of the noise transfer function: with both integrators delaying, the
# resonator puts them at 1 +- j sqrt(a2 g), at an angle atan(sqrt(a2 g))
proc ::loop::resonator_for {a2 angle} {
    expr {tan($angle) ** 2 / $a2}
}

proc ::loop::zero_angle {a2 g} {
    expr {atan(sqrt($a2 * $g))}
}

# seeded gaussian draws, Box-Muller on Tcl's own generator
proc ::loop::gaussian {} {
    set first [expr {rand()}]
    while {$first == 0} {
        set first [expr {rand()}]
    }
    expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * rand())}
}

# one record of the loop. options:
#   points, bin, phase (radians at the first kept sample), amplitude (of
#   the full scale), startup (cycles dropped before the record), noise (rms
#   of white noise at the input, of the full scale) and seed, gain (the
#   first integrator's dc gain in dB, infinite when empty), settling (the
#   fraction of each update that the first integrator misses), quantizer
#   (sign, or linear with quantizer_gain and quantizer_noise rms)
proc ::loop::simulate {loop args} {
    if {[llength $args] % 2} {
        fail "the options '$args' are not names and values"
    }
    set options [dict merge {
        points 4096 bin 7 phase 0.0 amplitude 0.5 startup 16 noise 0.0 seed 1
        gain "" settling 0.0 quantizer sign quantizer_gain 1.0 quantizer_noise 0.0
    } $args]
    dict for {key value} $args {
        if {$key ni {points bin phase amplitude startup noise seed gain settling quantizer quantizer_gain quantizer_noise}} {
            fail "unknown option $key"
        }
    }
    dict with options {}
    set coefficients [coefficients $loop]
    dict with coefficients {}
    foreach key {points bin startup seed} {
        if {![string is entier -strict [set $key]] || [set $key] < 0} {
            fail "$key '[set $key]' is not a whole number"
        }
    }
    if {$points < 1 || $bin < 1} {
        fail "a record needs points and a bin above 0"
    }
    foreach key {phase amplitude noise settling quantizer_gain quantizer_noise} {
        check_number $key [set $key]
    }
    if {$quantizer ni {sign linear}} {
        fail "quantizer '$quantizer' is neither sign nor linear"
    }

    # leaky first integrator: charge conservation at the summing node with
    # the OTA's gain A gives x1 <- p x1 + b (a1 (u - v) - g x2),
    # b = 1 / (1 + (1 + a1)/A)
    set pole 1.0
    set scale 1.0
    if {$gain ne ""} {
        set dc [expr {10.0 ** ([check_number gain $gain] / 20.0)}]
        set pole [expr {(1.0 + 1.0 / $dc) / (1.0 + (1.0 + $a1) / $dc)}]
        set scale [expr {1.0 / (1.0 + (1.0 + $a1) / $dc)}]
    }
    set scale [expr {$scale * (1.0 - $settling)}]

    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $bin / $points}]
    set start [expr {$phase - $omega * $startup}]
    set x1 0.0
    set x2 0.0
    set outputs {}
    set peak1 0.0
    set peak2 0.0
    set step1 0.0
    set total [expr {$startup + $points}]
    for {set n 0} {$n < $total} {incr n} {
        set u [expr {$amplitude * sin($start + $omega * $n)}]
        if {$noise > 0} {
            set u [expr {$u + $noise * [gaussian]}]
        }
        if {$quantizer eq "sign"} {
            set v [expr {$x2 >= 0.0 ? 1.0 : -1.0}]
        } else {
            set v [expr {$quantizer_gain * $x2 + $quantizer_noise * [gaussian]}]
        }
        set update [expr {$scale * ($a1 * ($u - $v) - $g * $x2)}]
        set next1 [expr {$pole * $x1 + $update}]
        set x2 [expr {$x2 + $a2 * ($x1 - $v)}]
        if {$n >= $startup} {
            lappend outputs $v
            set peak1 [expr {max($peak1, abs($x1))}]
            set peak2 [expr {max($peak2, abs($x2))}]
            set step1 [expr {max($step1, abs($next1 - $x1))}]
        }
        set x1 $next1
    }
    return [dict create outputs $outputs peak1 $peak1 peak2 $peak2 step1 $step1]
}

# the linear loop, the quantizer replaced by a gain k and added noise e:
#   V D(z) = k a1 a2 U + ((z - 1)^2 + a2 g) E
#   D(z) = (z - 1)^2 + a2 g + k a2 (z - 1) + k a1 a2
# returns |NTF| and |STF| at an angle of the unit circle
proc ::loop::transfer {loop gain angle} {
    set coefficients [coefficients $loop]
    dict with coefficients {}
    set re [expr {cos($angle) - 1.0}]
    set im [expr {sin($angle)}]
    set square_re [expr {$re * $re - $im * $im + $a2 * $g}]
    set square_im [expr {2.0 * $re * $im}]
    set d_re [expr {$square_re + $gain * $a2 * $re + $gain * $a1 * $a2}]
    set d_im [expr {$square_im + $gain * $a2 * $im}]
    set d [expr {hypot($d_re, $d_im)}]
    return [list [expr {hypot($square_re, $square_im) / $d}] [expr {$gain * $a1 * $a2 / $d}]]
}
