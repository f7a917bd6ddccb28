#!/usr/bin/env tclsh
# types out the sampler's netlist from the sizes:
#   tclsh cells/netlist.tcl [SIZES [OUT]]   (design/sizes.tcl, cells/sampler.spice)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require borsamp

namespace eval ::netlist {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable nfet_lvt sky130_fd_pr__nfet_01v8_lvt
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable ports {inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd vss}
}

proc ::netlist::mos {name type drain gate source bulk w l} {
    variable nfet
    variable pfet
    variable nfet_lvt
    set model [dict get [dict create n $nfet p $pfet nlvt $nfet_lvt] $type]
    return "$name $drain $gate $source $bulk $model w=$w l=$l"
}

# upper plate (capm) first, as the kit's model has it
proc ::netlist::mim {name upper lower side} {
    variable mim
    return "$name $upper $lower $mim w=$side l=$side"
}

proc ::netlist::clkbuf {buffer l} {
    set n1 [dict get $buffer first n]
    set p1 [dict get $buffer first p]
    set n2 [dict get $buffer last n]
    set p2 [dict get $buffer last p]
    return [list ".subckt clkbuf in out outb vdd vss" \
                [mos XN1 n outb in vss vss $n1 $l] \
                [mos XP1 p outb in vdd vdd $p1 $l] \
                [mos XN2 n out outb vss vss $n2 $l] \
                [mos XP2 p out outb vdd vdd $p2 $l] \
                ".ends clkbuf"]
}

# the upper plate (top) charges to vdd while clk is low and rides on the input
# while it is high. the pass, precharge and tie pfets sit in a well tied to
# top, which is the highest node of the cell while the switch is on. each
# device takes its length from the sizes, as the sizer's cell names it.
proc ::netlist::bootswitch {input bootstrap} {
    set l [dict get $input l]
    set w [dict get $bootstrap devices]
    if {![dict exists $bootstrap lengths]} {
        error "the bootstrap record has no lengths; make size types them out"
    }
    if {![dict exists $bootstrap lvt]} {
        error "the bootstrap record has no lvt list; make size types it out"
    }
    set lengths [dict get $bootstrap lengths]
    set lvt [dict get $bootstrap lvt]
    set device {{name} {
        upvar 1 w w lengths lengths
        if {![dict exists $w $name] || ![dict exists $lengths $name]} {
            error "the bootstrap record has no width or length for $name"
        }
        list [dict get $w $name] [dict get $lengths $name]
    }}
    set kind {{type name} {
        upvar 1 lvt lvt
        if {$name ni $lvt} {
            return $type
        }
        if {$type ne "n"} {
            error "$name is listed as lvt, which only an nfet can be here"
        }
        return nlvt
    }}
    return [list ".subckt bootswitch in out clk clkb vdd vss" \
                [mos XS n in gate out vss [dict get $input w] $l] \
                [mim XC top bottom [dict get $bootstrap side]] \
                [mos XB [apply $kind n bottom] bottom gate in vss {*}[apply $device bottom]] \
                [mos XPC [apply $kind p precharge] top gate vdd top {*}[apply $device precharge]] \
                [mos XPS [apply $kind p pass] top pgate gate top {*}[apply $device pass]] \
                [mos XT [apply $kind p tie] pgate gate top top {*}[apply $device tie]] \
                [mos XF [apply $kind n follow] pgate clk bottom vss {*}[apply $device follow]] \
                [mos XR [apply $kind n relay] pgate gate bottom vss {*}[apply $device relay]] \
                [mos XL [apply $kind p lift] pgate clk vdd vdd {*}[apply $device lift]] \
                [mos XG [apply $kind n guard] gate vdd guard vss {*}[apply $device guard]] \
                [mos XD [apply $kind n discharge] guard clkb vss vss {*}[apply $device discharge]] \
                [mos XBG [apply $kind n ground] bottom clkb vss vss {*}[apply $device ground]] \
                ".ends bootswitch"]
}

proc ::netlist::refswitch {reference} {
    set l [dict get $reference l]
    return [list ".subckt refswitch plate reference en enb vdd vss" \
                [mos XN n plate en reference vss [dict get $reference w] $l] \
                [mos XP p plate enb reference vdd [dict get $reference wp] $l] \
                ".ends refswitch"]
}

# the dummy units around the array have both plates on vss
proc ::netlist::caparray {cs} {
    set lines [list ".subckt caparray islandp platep islandn platen vss"]
    foreach side {p n} {
        for {set unit 1} {$unit <= [dict get $cs units]} {incr unit} {
            lappend lines [mim X[string toupper $side]$unit island$side plate$side [dict get $cs side]]
        }
    }
    lappend lines ".ends caparray"
    return $lines
}

# the bottom-plate switch to vcms on the early sampling phase and the
# summing switch on the early transfer phase, both on one island
proc ::netlist::islandswitch {switches} {
    set bottom [dict get $switches bottom_plate]
    set summing [dict get $switches summing]
    return [list ".subckt islandswitch island common sum early transfer vss" \
                [mos XB n island early common vss [dict get $bottom w] [dict get $bottom l]] \
                [mos XS n island transfer sum vss [dict get $summing w] [dict get $summing l]] \
                ".ends islandswitch"]
}

proc ::netlist::sampler {} {
    variable ports
    return [list ".subckt sampler $ports" \
                "XK1 p1 s1 s1b vdd vss clkbuf" \
                "XK1E p1e s1e s1eb vdd vss clkbuf" \
                "XK2E p2e s2e s2eb vdd vss clkbuf" \
                "XK2P p2dp s2p s2pb vdd vss clkbuf" \
                "XK2N p2dn s2n s2nb vdd vss clkbuf" \
                "XIP inp platep s1 s1b vdd vss bootswitch" \
                "XIN inn platen s1 s1b vdd vss bootswitch" \
                "XRPP platep vrefp s2p s2pb vdd vss refswitch" \
                "XRNN platen vrefn s2p s2pb vdd vss refswitch" \
                "XRPN platep vrefn s2n s2nb vdd vss refswitch" \
                "XRNP platen vrefp s2n s2nb vdd vss refswitch" \
                "XCS islandp platep islandn platen vss caparray" \
                "XWP islandp vcms sump s1e s2e vss islandswitch" \
                "XWN islandn vcms sumn s1e s2e vss islandswitch" \
                ".ends sampler"]
}

proc ::netlist::text {sizes sizes_name} {
    set switches [dict get $sizes switches]
    set input [dict get $switches input]
    set blocks [list \
        [list "* sampler: differential bottom-plate sampler with bootstrapped input switches" \
             "* generated by cells/netlist.tcl from $sizes_name; make cells remakes it"] \
        [clkbuf [dict get $sizes buffer] [dict get $input l]] \
        [bootswitch $input [dict get $sizes bootstrap]] \
        [refswitch [dict get $switches reference]] \
        [caparray [dict get $sizes cs]] \
        [islandswitch $switches] \
        [sampler]]
    return [join [lmap block $blocks {join $block \n}] \n\n]
}

proc ::netlist::write {root sizes_path out_path} {
    set sizes [::borsamp::read_sizes $sizes_path]
    ::borsamp::write_generated $out_path [text $sizes [::borsamp::project_name $root $sizes_path]]
}

if {[info script] eq $::argv0} {
    set sizes_path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root design sizes.tcl]}]
    set out_path [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root cells sampler.spice]}]
    if {[catch {::netlist::write $root $sizes_path $out_path} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
