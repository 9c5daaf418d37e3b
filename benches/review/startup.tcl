#!/usr/bin/env tclsh
# Start-up bench

package require Tcl 8.6
package require fileutil

source [file join [file dirname [file normalize [info script]]] review.tcl]

namespace eval startup {
    # the chain: each gate's cell and the sources of its A and B pairs, a
    # name standing for a primary input pair and g1 to g3 for a gate's output
    variable chain {
        g1 {cell fisbox_and2_1 A a1 B b1}
        g2 {cell fisbox_xor2_1 A g1 B b2}
        g3 {cell fisbox_and2_1 A a3 B g2}
    }

    # primary input pairs, bit 0 of the cycle's value first
    variable inputs {a1 b1 b2 a3}

    # VDD ramp, first precharge and clock in ns
    variable ramp 1.0
    variable first_fall 2.0
    variable first_rise 4.0
    variable period 4.0
    variable high 2.0
    variable edge 0.06
    variable lead 0.1
    variable step_ps 5
}

proc startup::clock_rise {cycle} {
    variable first_rise
    variable period
    return [expr {$first_rise + $cycle * $period}]
}

proc startup::clock_fall {cycle} {
    variable high
    return [expr {[clock_rise $cycle] + $high}]
}

# Value of each pair in one cycle, primary inputs from the bits of the value
# and each gate's output from the description's function
proc startup::pairs {descriptions value} {
    variable chain
    variable inputs
    set pairs {}
    foreach input $inputs {
        dict set pairs $input [expr {$value & 1}]
        set value [expr {$value >> 1}]
    }
    dict for {gate wiring} $chain {
        set input [expr {([dict get $pairs [dict get $wiring A]] << 1) | [dict get $pairs [dict get $wiring B]]}]
        set right [review::right_rail [dict get $descriptions [dict get $wiring cell]] $input]
        dict set pairs $gate [expr {$right eq "Q"}]
    }
    return $pairs
}

# Deck of the chain with CLK low or high while VDD ramps
proc startup::deck {descriptions netlists header vdd clock cycles} {
    variable chain
    variable inputs
    variable ramp
    variable first_fall
    variable edge
    variable lead
    variable step_ps

    set lines [list "* start-up of three gates, CLK $clock at power-up" $header]
    foreach netlist [lsort -unique [dict values $netlists]] {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines ""

    # Ramp both supplies from zero
    set supply [format "PWL(0 0 %.4fn %s)" $ramp $vdd]
    lappend lines "VDD vdd 0 $supply" "VLOAD vload 0 $supply"

    # Hold CLK low, or let it follow VDD and fall for the first precharge
    set points [list 0 0]
    if {$clock eq "high"} {
        lappend points [format %.4fn $ramp] $vdd [format %.4fn $first_fall] $vdd \
            [format %.4fn [expr {$first_fall + $edge}]] 0
    }
    set pulses {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend pulses [clock_rise $cycle] [clock_fall $cycle]
    }
    foreach {rise fall} $pulses {
        lappend points [format %.4fn $rise] 0 [format %.4fn [expr {$rise + $edge}]] $vdd \
            [format %.4fn $fall] $vdd [format %.4fn [expr {$fall + $edge}]] 0
    }
    lappend lines "VCLK clk 0 PWL([join $points])"

    # Raise the primary input rails after CLK
    foreach input $inputs {
        set true {}
        set false {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set rise [expr {[clock_rise $cycle] + $lead}]
            if {[dict get [pairs $descriptions $cycle] $input]} {
                lappend true $rise [clock_fall $cycle]
            } else {
                lappend false $rise [clock_fall $cycle]
            }
        }
        lappend lines "V$input $input 0 [review::pwl $true $vdd $edge]"
        lappend lines "V${input}_n ${input}_n 0 [review::pwl $false $vdd $edge]"
    }

    # Chain the gates and load the last one with a gate input
    dict for {gate wiring} $chain {
        set cell [dict get $wiring cell]
        set ports [gate_charge::ports [dict get $netlists $cell] $cell]
        set a [dict get $wiring A]
        set b [dict get $wiring B]
        lappend lines [gate_charge::instance $gate $cell $ports \
            [list Q $gate Q_N ${gate}_n A $a A_N ${a}_n B $b B_N ${b}_n CLK clk VDD vdd VSS 0]]
    }
    set last [lindex [dict keys $chain] end]
    set cell [dict get $chain $last cell]
    set ports [gate_charge::ports [dict get $netlists $cell] $cell]
    lappend lines [gate_charge::instance load $cell $ports \
        [list Q lq Q_N lq_n A $last A_N ${last}_n B clk B_N 0 CLK clk VDD vload VSS 0]]
    lappend lines ""

    # Measure the outputs before the first evaluation and in every cycle
    lappend lines ".control" "set num_threads=1" \
        [format "tran %dp %.4fn 0 %dp" $step_ps [clock_rise $cycles] $step_ps]
    dict for {gate wiring} $chain {
        foreach rail [list $gate ${gate}_n] {
            lappend lines [format "meas tran up_%s max v(%s) from=0 to=%.4fn" $rail $rail [clock_rise 0]]
            lappend lines [format "meas tran fall_%s find v(%s) at=%.4fn" $rail $rail $first_fall]
            lappend lines [format "meas tran start_%s find v(%s) at=%.4fn" $rail $rail [clock_rise 0]]
        }
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set pairs [pairs $descriptions $cycle]
        dict for {gate wiring} $chain {
            set right [expr {[dict get $pairs $gate] ? $gate : "${gate}_n"}]
            set wrong [expr {[dict get $pairs $gate] ? "${gate}_n" : $gate}]
            lappend lines [format "meas tran r_%s_%d find v(%s) at=%.4fn" $gate $cycle $right [clock_fall $cycle]]
            lappend lines [format "meas tran w_%s_%d max v(%s) from=%.4fn to=%.4fn" $gate $cycle $wrong \
                [clock_rise $cycle] [clock_rise [expr {$cycle + 1}]]]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Output levels before the first evaluation and the faults of one run.
# While VDD ramps, both rails of a gate float up together, so a rail is only
# refused there once it reaches half the supply. By the first evaluation
# every rail must be low.
proc startup::check {text descriptions vdd cycles context} {
    variable chain
    set names {}
    dict for {gate wiring} $chain {
        foreach rail [list $gate ${gate}_n] {
            lappend names up_$rail fall_$rail start_$rail
        }
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            lappend names r_${gate}_$cycle w_${gate}_$cycle
        }
    }
    set measured [review::measurements $text $names $context]

    set faults {}
    set levels {peak 0.0 fall 0.0 start 0.0}
    dict for {gate wiring} $chain {
        foreach rail [list $gate ${gate}_n] {
            foreach {level name} {peak up fall fall start start} {
                dict set levels $level [expr {max([dict get $levels $level], [review::number $measured ${name}_$rail $context])}]
            }
            set peak [review::number $measured up_$rail $context]
            if {$peak >= 0.5 * $vdd} {
                lappend faults [format "%s: %s reaches %.3f V before the first evaluation" $context $rail $peak]
            }
            set start [review::number $measured start_$rail $context]
            if {$start >= $review::low_fraction * $vdd} {
                lappend faults [format "%s: %s is at %.3f V when the first evaluation begins" $context $rail $start]
            }
        }
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set pairs [startup::pairs $descriptions $cycle]
        dict for {gate wiring} $chain {
            set right [expr {[dict get $pairs $gate] ? "Q" : "Q_N"}]
            set wrong [expr {[dict get $pairs $gate] ? "Q_N" : "Q"}]
            set level [review::number $measured r_${gate}_$cycle $context]
            if {$level < $review::high_fraction * $vdd} {
                lappend faults [format "%s: cycle %d, %s of %s is stuck at %.3f V" $context $cycle $right $gate $level]
            }
            set level [review::number $measured w_${gate}_$cycle $context]
            if {$level >= $review::low_fraction * $vdd} {
                lappend faults [format "%s: cycle %d, %s of %s rises to %.3f V" $context $cycle $wrong $gate $level]
            }
        }
    }
    return [list $levels $faults]
}

proc startup::main {argv} {
    variable chain
    set corner ss
    set clocks {low high}
    set cycles 16
    set folder [file join $review::root build extracted]
    set dir [file join $review::root build review startup]
    set usage "usage: startup.tcl ?-corner tt|ss? ?-clk low|high? ?-cycles N? ?-netlists DIR? ?-dir DIR?"
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -corner {set argv [lassign $argv corner]}
            -clk {set argv [lassign $argv clocks]}
            -cycles {set argv [lassign $argv cycles]}
            -netlists {set argv [lassign $argv folder]}
            -dir {set argv [lassign $argv dir]}
            default {error $usage}
        }
    }
    if {![dict exists $gate_charge::corners $corner]} {
        error "unknown corner '$corner', expected one of [join [dict keys $gate_charge::corners] {, }]"
    }
    foreach clock $clocks {
        if {$clock ni {low high}} {
            error "CLK at power-up must be low or high, not '$clock'"
        }
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles > 16} {
        error "the cycle count must be a whole number from 1 to 16, not '$cycles'"
    }

    # Copy every netlist first, so that all runs read the same ones
    set netlists {}
    set descriptions {}
    foreach cell [lsort -unique [lmap {gate wiring} $chain {dict get $wiring cell}]] {
        dict set netlists $cell [review::require [file join $folder $cell.spice]]
        dict set descriptions $cell [views::read_cell [file join $review::root cells $cell.tcl]]
    }
    review::progress "start-up bench at $corner on [review::commit]"
    file delete -force $dir
    dict for {cell netlist} $netlists {
        set copy [file join $dir netlists $cell.spice]
        file mkdir [file dirname $copy]
        file copy $netlist $copy
        dict set netlists $cell $copy
    }

    # Run once with CLK low and once with CLK high at power-up
    set header [gate_charge::header $corner]
    set vdd [dict get $gate_charge::corners $corner vdd]
    set runs {}
    foreach clock $clocks {
        set run [review::folder [file join $dir clk_$clock]]
        fileutil::writeFile [file join $run deck.cir] [deck $descriptions $netlists $header $vdd $clock $cycles]\n
        lappend runs clk_$clock $run
    }
    review::simulate $runs

    set failures {}
    foreach {name run} $runs {
        lassign [check [review::log $run] $descriptions $vdd $cycles $name] levels faults
        review::progress [format "%s: highest output %.4f V during power-up, %.4f V at the first CLK fall, %.4f V at the first evaluation, %d faults" \
            $name {*}[dict values $levels] [llength $faults]]
        dict for {level value} $levels {
            puts [format "%s_%s_v = %.4f" $name $level $value]
        }
        lappend failures {*}$faults
    }
    if {[llength $failures]} {
        error "[llength $failures] failed checks:\n[join $failures \n]"
    }
    review::progress "every evaluation of $cycles cycles gives the right rail"
}

# Run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
