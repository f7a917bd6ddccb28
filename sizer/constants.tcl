# device constants per corner, fitted from ngspice operating points of
# reference devices 10 um wide

namespace eval ::borsamp {
    variable reference_width 10.0
    variable lengths {0.15 0.18}
    variable cox_lengths {0.15 0.18 0.25 0.35 0.5}
    variable vsb_grid {0.0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6}
    variable vgs_grid {0.0 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8}
    variable vds_probe 0.01
    variable fit_floor 0.3
    variable mim_sides {10.0 30.0}
    variable diffusion_length 0.29
}

proc ::borsamp::device_model {type} {
    return [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $type]
}

# one instance card with single-finger diffusion geometry, as the layout draws it
proc ::borsamp::device_card {name type drain gate source bulk length} {
    variable reference_width
    variable diffusion_length
    set w $reference_width
    set area [expr {$w * $diffusion_length}]
    set perimeter [expr {2 * ($w + $diffusion_length)}]
    format "x%s %s %s %s %s %s w=%g l=%g ad=%g as=%g pd=%g ps=%g" $name $drain $gate \
        $source $bulk [device_model $type] $w $length $area $area $perimeter $perimeter
}

proc ::borsamp::probe {name type what} {
    return "@m.x$name.m[device_model $type]\[$what\]"
}

# the pfet mirrors the nfet about vdd: its source sits vsb under the n-well
# at vdd and its gate vgs under the source
proc ::borsamp::constants_deck {corner} {
    variable lengths
    variable cox_lengths
    variable vsb_grid
    variable vgs_grid
    variable vds_probe

    set vdd [dict get $corner vdd]
    set cards [list "device constants at [dict get $corner name]" [model_header $corner]]
    set prints {}
    lappend cards "vdd vdd 0 $vdd"

    foreach type {n p} {
        set sign [expr {$type eq "n" ? 1 : -1}]
        set bulk [expr {$type eq "n" ? 0 : "vdd"}]
        set base [expr {$type eq "n" ? 0.0 : $vdd}]
        foreach vsb $vsb_grid si [lsearch -all $vsb_grid *] {
            set source "${type}s$si"
            lappend cards [format "v%s %s 0 %.4f" $source $source [expr {$base + $sign * $vsb}]]
            foreach vgs $vgs_grid gi [lsearch -all $vgs_grid *] {
                set gate "${type}g${si}_$gi"
                lappend cards [format "v%s %s 0 %.4f" $gate $gate [expr {$base + $sign * ($vsb + $vgs)}]]
                foreach length $lengths li [lsearch -all $lengths *] {
                    set name "${type}_${li}_${si}_$gi"
                    set drain "d$name"
                    lappend cards [format "v%s %s 0 %.4f" $drain $drain \
                                       [expr {$base + $sign * ($vsb + $vds_probe)}]]
                    lappend cards [device_card $name $type $drain $gate $source $bulk $length]
                    lappend prints "i(v$drain)" [probe $name $type vth]
                    if {$gi == 0} {
                        lappend prints [probe $name $type capbs]
                    }
                }
            }
        }
        foreach length $lengths li [lsearch -all $lengths *] {
            set name "${type}v_$li"
            lappend cards "vg$name g$name 0 dc $base ac 1" "vs$name s$name 0 $base" "vd$name d$name 0 $base"
            lappend cards [device_card $name $type d$name g$name s$name $bulk $length]
        }
        set on [format %.4f [expr {$base + $sign * [lindex $vgs_grid end]}]]
        lappend cards "v${type}gon ${type}gon 0 $on"
        foreach length $cox_lengths ci [lsearch -all $cox_lengths *] {
            set name "${type}c_$ci"
            lappend cards [device_card $name $type ${type}s0 ${type}gon ${type}s0 $bulk $length]
            lappend prints [probe $name $type cgg]
        }
    }

    variable mim_sides
    foreach side $mim_sides mi [lsearch -all $mim_sides *] {
        lappend cards "vmim$mi mim$mi 0 dc 0 ac 1" \
            "xmim$mi mim$mi 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }

    lappend cards .control op
    foreach name $prints {
        lappend cards "print $name"
    }
    lappend cards "ac lin 1 1meg 1meg"
    foreach side $mim_sides mi [lsearch -all $mim_sides *] {
        lappend cards "let cmim$mi = imag(-i(vmim$mi)) / (2 * pi * 1e6)" "print cmim$mi"
    }
    foreach type {n p} {
        foreach length $lengths li [lsearch -all $lengths *] {
            set name "${type}v_$li"
            lappend cards "let c$name = imag(i(vs$name)) / (2 * pi * 1e6)" "print c$name"
        }
    }
    lappend cards .endc .end
    return [join $cards \n]
}

# runs one deck in its own folder with one thread, and returns what it
# printed. init adds lines to the folder's .spiceinit. a line of stdout or
# stderr that reports an error fails the run even when ngspice exits with 0.
proc ::borsamp::run_ngspice {folder deck {init {}}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not on PATH"
    }
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [list "set ngbehavior=hsa" "set num_threads=1" {*}$init] \n]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > run.log 2> run.err} message]
    cd $here
    set channel [open [file join $folder run.log]]
    set output [read $channel]
    close $channel
    set channel [open [file join $folder run.err]]
    set errors [read $channel]
    close $channel
    if {$status} {
        error "ngspice: run in $folder failed: $message"
    }
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)|error:|not found|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|is not a valid|no such command|Undefined parameter|Too (few|many) parameters|measure .* failed}
    if {[regexp -line -- $pattern "$output\n$errors" line]} {
        error "ngspice: run in $folder: [string trim $line]"
    }
    return $output
}

# every 'name = number' line that ngspice printed
proc ::borsamp::printed_values {output} {
    set values [dict create]
    foreach {line name value} [regexp -line -all -inline {^(\S+) = (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "ngspice: '$line' is not a number"
        }
        dict set values $name $value
    }
    return $values
}

proc ::borsamp::value_of {values name} {
    if {![dict exists $values $name]} {
        error "constants: ngspice printed no $name"
    }
    return [dict get $values $name]
}

proc ::borsamp::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2} {
        error "fit: $n points are too few for a line"
    }
    set mx [expr {[::tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[::tcl::mathop::+ {*}$ys] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    if {$sxx == 0} {
        error "fit: every x is equal"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]
    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {$residual + ($y - $intercept - $slope * $x) ** 2}]
    }
    return [list $slope $intercept $residual]
}

# triode conductance g = beta (vgs - vth(vsb)) with one beta for every
# source level, then vth(vsb) = vt0 + gamma (sqrt(phi + vsb) - sqrt(phi))
# with phi from a grid search. points are {vsb vgs conductance vth_op}.
# the fit weighs relative error, because on-resistance is judged in percent,
# and uses the points at least fit_floor above the fitted threshold, starting
# from the model's own threshold and repeating until that set stops changing.
proc ::borsamp::fit_square_law {points width length} {
    variable fit_floor
    set chosen [lmap point $points {
        lassign $point vsb vgs g vth
        expr {$vgs - $vth >= $fit_floor}
    }]
    for {set round 0} {$round < 20} {incr round} {
        set constants [fit_chosen $points $chosen $width $length]
        set next [lmap point $points {
            lassign $point vsb vgs
            expr {$vgs - [threshold $constants $vsb] >= $fit_floor}
        }]
        if {$next eq $chosen} {
            break
        }
        set chosen $next
    }
    if {$next ne $chosen} {
        error "fit: the points above the floor did not settle in 20 rounds"
    }

    set beta [expr {[dict get $constants kp] * $width / $length}]
    set worst 0.0
    foreach point $points use $chosen {
        if {!$use} {
            continue
        }
        lassign $point vsb vgs g
        set model [expr {$beta * ($vgs - [threshold $constants $vsb])}]
        set worst [expr {max($worst, abs($model - $g) / $g * 100)}]
    }
    dict set constants fit_error_pct $worst
    return $constants
}

proc ::borsamp::fit_chosen {points chosen width length} {
    set groups [dict create]
    foreach point $points use $chosen {
        if {$use} {
            lassign $point vsb vgs g
            dict lappend groups $vsb [list $vgs $g [expr {1.0 / ($g * $g)}]]
        }
    }
    set sxy 0.0
    set sxx 0.0
    set means {}
    dict for {vsb triples} $groups {
        if {[llength $triples] < 3} {
            error "fit: only [llength $triples] points above the floor at vsb $vsb"
        }
        set sw 0.0
        set swx 0.0
        set swy 0.0
        foreach triple $triples {
            lassign $triple x y w
            set sw [expr {$sw + $w}]
            set swx [expr {$swx + $w * $x}]
            set swy [expr {$swy + $w * $y}]
        }
        set mx [expr {$swx / $sw}]
        set my [expr {$swy / $sw}]
        foreach triple $triples {
            lassign $triple x y w
            set sxy [expr {$sxy + $w * ($x - $mx) * ($y - $my)}]
            set sxx [expr {$sxx + $w * ($x - $mx) ** 2}]
        }
        lappend means $vsb $mx $my
    }
    if {[dict size $groups] < 3} {
        error "fit: only [dict size $groups] source levels have points above the floor"
    }
    set beta [expr {$sxy / $sxx}]
    if {$beta <= 0} {
        error "fit: conductance does not rise with the gate"
    }
    set vsbs {}
    set vths {}
    foreach {vsb mx my} $means {
        lappend vsbs $vsb
        lappend vths [expr {$mx - $my / $beta}]
    }

    set best {}
    for {set step 0} {$step <= 230} {incr step} {
        set phi [expr {0.05 + 0.005 * $step}]
        set xs [lmap vsb $vsbs {expr {sqrt($phi + $vsb) - sqrt($phi)}}]
        lassign [line_fit $xs $vths] gamma vt0 residual
        if {$best eq "" || $residual < [lindex $best 3]} {
            set best [list $phi $gamma $vt0 $residual]
        }
    }
    lassign $best phi gamma vt0
    return [dict create kp [expr {$beta * $length / $width}] vt0 $vt0 gamma $gamma phi $phi]
}

proc ::borsamp::threshold {device vsb} {
    dict with device {
        return [expr {$vt0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
    }
}

proc ::borsamp::fit_constants {corner values} {
    variable reference_width
    variable lengths
    variable cox_lengths
    variable vsb_grid
    variable vgs_grid
    variable vds_probe
    variable mim_sides

    set w $reference_width
    set result [dict create corner [dict get $corner name] process [dict get $corner process] \
                    temp [dict get $corner temp] vdd [dict get $corner vdd] \
                    res [dict get $corner res] cap [dict get $corner cap]]
    foreach type {n p} {
        set device [dict create]
        foreach length $lengths li [lsearch -all $lengths *] {
            set points {}
            foreach vsb $vsb_grid si [lsearch -all $vsb_grid *] {
                foreach vgs $vgs_grid gi [lsearch -all $vgs_grid *] {
                    set name "${type}_${li}_${si}_$gi"
                    set current [value_of $values "i(vd$name)"]
                    set vth [expr {abs([value_of $values [probe $name $type vth]])}]
                    lappend points [list $vsb $vgs [expr {abs($current) / $vds_probe}] $vth]
                }
            }
            set fitted [fit_square_law $points $w $length]

            # the model's own threshold at full gate drive, for the channel charge
            set last [expr {[llength $vgs_grid] - 1}]
            dict set fitted vth [concat {*}[lmap vsb $vsb_grid si [lsearch -all $vsb_grid *] {
                list $vsb [expr {abs([value_of $values [probe "${type}_${li}_${si}_$last" $type vth]])}]
            }]]

            dict set fitted cov [expr {abs([value_of $values "c${type}v_$li"]) / $w}]
            set junction {}
            foreach vsb $vsb_grid si [lsearch -all $vsb_grid *] {
                lappend junction $vsb [expr {[value_of $values [probe "${type}_${li}_${si}_0" $type capbs]] / $w}]
            }
            dict set fitted cj $junction
            dict set device $length $fitted
        }

        set cgg [lmap ci [lsearch -all $cox_lengths *] {value_of $values [probe "${type}c_$ci" $type cgg]}]
        dict set device cox [expr {[lindex [line_fit $cox_lengths $cgg] 0] / $w}]
        dict set result ${type}fet $device
    }

    set roots [lmap mi [lsearch -all $mim_sides *] {expr {sqrt([value_of $values cmim$mi])}}]
    lassign $roots r1 r2
    lassign $mim_sides s1 s2
    set root_ca [expr {($r2 - $r1) / ($s2 - $s1)}]
    dict set result mim [dict create ca [expr {$root_ca ** 2}] dw [expr {$r1 / $root_ca - $s1}]]
    return $result
}

proc ::borsamp::format_constants {constants} {
    set lines [list "# generated by bin/borsamp constants from ngspice operating points of the kit's" \
                   "# models; make constants remakes it. units: A/V2, V, V^0.5, F/um2, F/um, um." \
                   "# cj and vth are tables of source-bulk voltage and value" \
                   "" "set constants \{"]
    foreach key {corner process temp vdd res cap} {
        lappend lines "    $key [dict get $constants $key]"
    }
    foreach type {nfet pfet} {
        set device [dict get $constants $type]
        lappend lines "    $type \{"
        lappend lines [format "        cox %.6g" [dict get $device cox]]
        dict for {length fitted} $device {
            if {$length eq "cox"} {
                continue
            }
            lappend lines "        $length \{"
            foreach key {kp vt0 gamma phi cov fit_error_pct} {
                lappend lines [format "            %s %.6g" $key [dict get $fitted $key]]
            }
            foreach key {cj vth} {
                set table [join [lmap {vsb value} [dict get $fitted $key] {format "%.1f %.6g" $vsb $value}] " "]
                lappend lines "            $key \{$table\}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    set mim [dict get $constants mim]
    lappend lines [format "    mim \{ca %.6g dw %.6g\}" [dict get $mim ca] [dict get $mim dw]]
    lappend lines "\}"
    return [join $lines \n]
}

proc ::borsamp::make_constants {corner run_folder out_folder} {
    set deck [constants_deck $corner]
    set output [run_ngspice $run_folder $deck]
    set constants [fit_constants $corner [printed_values $output]]
    file mkdir $out_folder
    set path [file join $out_folder [dict get $corner name].tcl]
    set channel [open $path w]
    puts $channel [format_constants $constants]
    close $channel
    return $path
}

# the value that a generated Tcl file sets under name, sourced in a safe
# interpreter
proc ::borsamp::read_variable {path name} {
    set interp [interp create -safe]
    set status [catch {$interp invokehidden source $path} message]
    if {!$status} {
        set status [catch {$interp eval [list set $name]} message]
    }
    interp delete $interp
    if {$status} {
        error $message
    }
    return $message
}

proc ::borsamp::read_constants {path} {
    if {![file readable $path]} {
        error "constants: cannot read $path (run make constants)"
    }
    if {[catch {read_variable $path constants} constants]} {
        error "constants: $path cannot be read"
    }
    return $constants
}
