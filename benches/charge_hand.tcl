#!/usr/bin/env tclsh
# Macro charge by hand

package require Tcl 8.6
package require fileutil

namespace eval charge_hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # each Y rail of the bench drives the A pin of an AND, and the _N rail A_N
    variable load_pins {true A complement A_N}
}

# Inverters of a netlist as a dict of output net and input net: a PMOS to
# VDD and an NMOS to VSS on the same gate, in any number of fingers
proc charge_hand::inverters {netlist} {
    set pulls {}
    foreach item [dict get $netlist devices] {
        dict with item {}
        set supply [expr {$type eq "p" ? "VDD" : "VSS"}]
        foreach {end other} [list $drain $source $source $drain] {
            if {$other eq $supply && $end ne $supply} {
                dict set pulls [list $end $gate] $type 1
            }
        }
    }
    set inverters {}
    dict for {key types} $pulls {
        lassign $key output input
        if {![dict exists $types p] || ![dict exists $types n]} {
            continue
        }
        if {[dict exists $inverters $output]} {
            error "two inverters drive $output"
        }
        dict set inverters $output $input
    }
    return $inverters
}

# Nodes of the macro that switch in every cycle: the clock buffer's stages
# from the CLK pin, the rail pair and sense nodes of every gate output, and
# the DPDN outputs that each equaliser joins with its follower width in um
proc charge_hand::structure {netlist} {
    set inverters [inverters $netlist]

    # follow the clock buffer from CLK
    set clock {}
    set from CLK
    while {1} {
        set next [dict keys [dict filter $inverters value $from]]
        if {[llength $next] != 1} {
            break
        }
        lappend clock [lindex $next 0]
        set from [lindex $next 0]
    }
    if {![llength $clock]} {
        error "no inverter on CLK"
    }

    # rails by lower-case name, each with its exact name and sense node
    set rails {}
    dict for {output input} $inverters {
        if {$output ni $clock} {
            dict set rails [string tolower $output] [list $output $input]
        }
    }
    foreach {out cell a b} $sizing_extracted::sbox {
        foreach rail [list $out ${out}_n] {
            if {![dict exists $rails $rail]} {
                error "no inverter drives the rail [string toupper $rail]"
            }
        }
    }

    # DPDN outputs and the followers that join them to the sense nodes
    set senses [lmap {rail pair} $rails {lindex $pair 1}]
    set bottoms {}
    foreach item [dict get $netlist devices] {
        dict with item {}
        if {$type eq "n" && $gate eq "VDD"} {
            lappend bottoms [list $drain $source]
        }
    }
    if {[llength $bottoms] != [llength $sizing_extracted::sbox] / 4} {
        error "expected [expr {[llength $sizing_extracted::sbox] / 4}] equalisers, found [llength $bottoms]"
    }
    set dpdn {}
    foreach bottom $bottoms {
        set width 0.0
        foreach item [dict get $netlist devices] {
            dict with item {}
            if {$type eq "n" && (($drain in $senses && $source in $bottom) || ($source in $senses && $drain in $bottom))} {
                set width [expr {$width + $w * 1e6}]
            }
        }
        if {$width == 0} {
            error "no NMOS joins a sense node to [join $bottom { and }]"
        }
        lappend dpdn $bottom $width
    }
    return [dict create clock $clock rails $rails dpdn $dpdn]
}

# Parts of one input's cycle charge, each {group node fF V fC}: every node
# that the cycle raises, with the capacitance and the level it reaches
proc charge_hand::estimate {netlist structure load measurements vdd input} {
    variable load_pins
    set per_um [dict get $measurements per_um]
    set parts {}

    # clock buffer stages, each rising once
    foreach node [dict get $structure clock] {
        lappend parts [list clock $node [node_ff $netlist $per_um $node] $vdd]
    }

    # the rising rail of every gate, with the AND's pin on a Y rail, and the
    # sense node that fell for it and is precharged again
    set values [sizing_extracted::sbox_values $input]
    foreach {out cell a b} $sizing_extracted::sbox {
        set rail [expr {[dict get $values $out] ? $out : "${out}_n"}]
        lassign [dict get $structure rails $rail] node sense
        set capacitance [node_ff $netlist $per_um $node]
        if {$out in $timing::outputs} {
            set pin [dict get $load_pins [expr {[dict get $values $out] ? "true" : "complement"}]]
            set capacitance [expr {$capacitance + [node_ff $load $per_um $pin]}]
        }
        lappend parts [list rail $node $capacitance $vdd] [list sense $sense [node_ff $netlist $per_um $sense] $vdd]
    }

    # both DPDN outputs of every gate, back to the follower level
    foreach {bottom width} [dict get $structure dpdn] {
        set capacitance 0.0
        foreach node $bottom {
            set capacitance [expr {$capacitance + [node_ff $netlist $per_um $node]}]
        }
        set level [gate_charge_hand::level [dict get $measurements levels] [expr {$capacitance / $width}]]
        foreach node $bottom {
            lappend parts [list dpdn $node [node_ff $netlist $per_um $node] $level]
        }
    }
    return [lmap part $parts {
        lassign $part group node capacitance level
        list $group $node $capacitance $level [expr {$capacitance * $level}]
    }]
}

# Wire and device capacitance of one node in fF
proc charge_hand::node_ff {netlist per_um node} {
    return [tcl::mathop::+ {*}[gate_charge_hand::node_capacitance $netlist $per_um $node]]
}

# Sum of the parts in fC, in all and by group
proc charge_hand::sums {parts} {
    set sums [dict create clock_fc 0.0 rail_fc 0.0 sense_fc 0.0 dpdn_fc 0.0]
    set total 0.0
    foreach part $parts {
        lassign $part group node capacitance level charge
        dict set sums ${group}_fc [expr {[dict get $sums ${group}_fc] + $charge}]
        set total [expr {$total + $charge}]
    }
    return [dict merge [dict create hand_fc $total] $sums]
}

# Run a script with the bench's input list cut to the warm-up and one input
proc charge_hand::with_input {input script} {
    set saved $sizing_extracted::inputs
    set sizing_extracted::inputs [list $input]
    catch {uplevel 1 $script} result options
    set sizing_extracted::inputs $saved
    return -options $options $result
}

# Write both run folders: the charge bench cut to one input, and the
# measurement of device charge per um
proc charge_hand::prepare {dir corner netlist input} {
    set header [gate_charge::header $corner]
    set vdd [dict get $gate_charge::corners $corner vdd]
    set ports [timing::macro_ports $netlist]
    set helpers [timing::helpers]
    set bench [file join $dir bench]
    file mkdir $bench
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    fileutil::writeFile [file join $bench .spiceinit] "[string trimright $init]\nset num_threads=1\n"
    with_input $input {
        fileutil::writeFile [file join $bench charge.cir] [charge::deck $header $vdd $netlist $ports $helpers]
    }
    set parsed [gate_charge_hand::read_netlist $netlist fisbox_sbox4]
    gate_charge_hand::prepare [file join $dir devices] $parsed $header $vdd
    return [list bench $bench devices [file join $dir devices]]
}

# Hand parts and the simulated cycle of one input, from prepared folders
# whose runs are done
proc charge_hand::compare {dir corner netlist input} {
    set vdd [dict get $gate_charge::corners $corner vdd]
    set parsed [gate_charge_hand::read_netlist $netlist fisbox_sbox4]
    set load_netlist [lindex [dict get [timing::helpers] $timing::gate] 0]
    set load [gate_charge_hand::read_netlist $load_netlist $timing::gate]
    set measurements [gate_charge_hand::read_measurements [fileutil::cat [file join $dir devices charge.log]] $vdd]
    set parts [estimate $parsed [structure $parsed] $load $measurements $vdd $input]
    set log [file join $dir bench charge.log]
    with_input $input {
        if {[catch {charge::figures [charge::read_log [fileutil::cat $log]]} figures]} {
            error "$figures, see $log"
        }
    }
    set figures [dict merge [sums $parts] [dict create bench_fc [dict get $figures mean_fc]]]
    dict set figures ratio [expr {[dict get $figures bench_fc] / [dict get $figures hand_fc]}]
    return [list $figures $parts]
}

proc charge_hand::main {argv} {
    variable root
    set usage "usage: charge_hand.tcl ?-corner tt|ss? ?-input N? ?-netlist FILE? ?-dir DIR?"
    set corner tt
    set input 0
    set netlist [file join $root build extracted fisbox_sbox4.spice]
    set dir ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {-corner -input -netlist -dir} || ![llength $argv]} {
            error $usage
        }
        set argv [lassign $argv value]
        set [string range $word 1 end] $value
    }
    if {$input ni $sizing_extracted::inputs} {
        error "unknown input '$input', expected one of 0 to 15"
    }
    if {$dir eq ""} {
        set dir [file join $root build charge_hand $corner]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    # simulate the cycle and the device charges
    gate_charge::progress "input $input of fisbox_sbox4 at $corner from $netlist in $dir"
    file delete -force $dir
    gate_charge::simulate [prepare $dir $corner $netlist $input]
    lassign [compare $dir $corner $netlist $input] figures parts

    # print every node, then the figures
    foreach part $parts {
        lassign $part group node capacitance level charge
        gate_charge::progress [format "%-6s %-12s %7.3f fF x %.3f V = %7.3f fC" $group $node $capacitance $level $charge]
    }
    puts "corner = $corner"
    puts "input = $input"
    dict for {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
}

source [file join $charge_hand::root benches charge.tcl]
source [file join $charge_hand::root benches gate_charge_hand.tcl]

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {charge_hand::main $argv} message]} {
        puts stderr "charge_hand: $message"
        exit 1
    }
}
