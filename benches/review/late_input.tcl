#!/usr/bin/env tclsh
# Late input bench

package require Tcl 8.6
package require fileutil

source [file join [file dirname [file normalize [info script]]] review.tcl]

namespace eval late_input {
    variable cells {fisbox_and2_1 fisbox_xor2_1}

    # lateness of the late pair in ns at each corner
    variable skews {ss {0.25 0.5} tt {0.5}}

    # clock timing in ns, the early pair rising with CLK
    variable period 4.0
    variable high 2.0
    variable edge 0.06
    variable start 1.0
    variable step_ps 5

    # input values AB, the first one a warm-up cycle
    variable values {3 0 1 2 3}
}

proc late_input::clock_rise {cycle} {
    variable start
    variable period
    return [expr {$start + $cycle * $period}]
}

# Rail of a pair that is high for input value AB
proc late_input::rail {pair value} {
    set bit [expr {$pair eq "A" ? ($value >> 1) & 1 : $value & 1}]
    return [expr {$bit ? $pair : "${pair}_N"}]
}

# Deck of one gate with one pair late: the gate, a gate input on each output
# rail, and per cycle the late-rail-to-output delay and both output peaks
proc late_input::deck {cell description ports netlist header vdd pair skew} {
    variable high
    variable edge
    variable period
    variable step_ps
    variable values

    set lines [list "* late input of $cell, $pair late by $skew ns" $header ".include [file normalize $netlist]" ""]
    lappend lines "VDD vdd 0 $vdd" "VLOAD vload 0 $vdd"

    # Drive CLK and each input rail in the cycles where it is high
    set clock {}
    set pulses {A {} A_N {} B {} B_N {}}
    for {set cycle 0} {$cycle < [llength $values]} {incr cycle} {
        set rise [clock_rise $cycle]
        set fall [expr {$rise + $high}]
        lappend clock $rise $fall
        foreach each {A B} {
            set delay [expr {$each eq $pair ? $skew : 0.0}]
            dict lappend pulses [rail $each [lindex $values $cycle]] [expr {$rise + $delay}] $fall
        }
    }
    lappend lines "VCLK clk 0 [review::pwl $clock $vdd $edge]"
    foreach name {A A_N B B_N} {
        lappend lines "V$name in_[string tolower $name] 0 [review::pwl [dict get $pulses $name] $vdd $edge]"
    }

    # Load each output rail with the A pair of a second gate
    lappend lines [gate_charge::instance dut $cell $ports {Q q Q_N q_n A in_a A_N in_a_n B in_b B_N in_b_n CLK clk VDD vdd VSS 0}]
    lappend lines [gate_charge::instance load $cell $ports {Q lq Q_N lq_n A q A_N q_n B clk B_N 0 CLK clk VDD vload VSS 0}]
    lappend lines ""

    set stop [clock_rise [llength $values]]
    lappend lines ".control" "set num_threads=1" "tran ${step_ps}p ${stop}n 0 ${step_ps}p"
    set half [format %.4f [expr {$vdd / 2.0}]]
    for {set cycle 1} {$cycle < [llength $values]} {incr cycle} {
        set value [lindex $values $cycle]
        set right [review::right_rail $description $value]
        set wrong [expr {$right eq "Q" ? "Q_N" : "Q"}]
        set late [string tolower [rail $pair $value]]
        set from [clock_rise $cycle]
        set to [expr {$from + $period}]
        lappend lines [format "meas tran d_%d trig v(in_%s) val=%s rise=1 td=%.4fn targ v(%s) val=%s rise=1 td=%.4fn" \
            $cycle $late $half $from [string tolower $right] $half $from]
        lappend lines [format "meas tran hi_%d max v(%s) from=%.4fn to=%.4fn" $cycle [string tolower $right] $from $to]
        lappend lines [format "meas tran lo_%d max v(%s) from=%.4fn to=%.4fn" $cycle [string tolower $wrong] $from $to]
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Cases of one log: the input, the rails, the delay in ps or "failed", the
# right rail's peak and the losing rail's peak in V
proc late_input::read_log {text description context} {
    variable values
    set names {}
    for {set cycle 1} {$cycle < [llength $values]} {incr cycle} {
        lappend names d_$cycle hi_$cycle lo_$cycle
    }
    set measured [review::measurements $text $names $context]
    set cases {}
    for {set cycle 1} {$cycle < [llength $values]} {incr cycle} {
        set value [lindex $values $cycle]
        set right [review::right_rail $description $value]
        set wrong [expr {$right eq "Q" ? "Q_N" : "Q"}]
        set delay [dict get $measured d_$cycle]
        if {$delay ne "failed"} {
            set delay [expr {$delay * 1e12}]
        }
        lappend cases [dict create value $value right $right wrong $wrong delay_ps $delay \
            high [review::number $measured hi_$cycle $context] low [review::number $measured lo_$cycle $context]]
    }
    return $cases
}

# Faults of one case, empty when the right rail rises after the late rail
# and the other rail stays low
proc late_input::faults {case vdd} {
    set faults {}
    dict with case {}
    if {$high < $review::high_fraction * $vdd} {
        lappend faults [format "%s does not rise (peak %.3f V)" $right $high]
    } elseif {$delay_ps eq "failed"} {
        lappend faults "$right rises but its delay from the late rail could not be measured"
    } elseif {$delay_ps <= 0} {
        lappend faults [format "%s rises %.1f ps before the late rail" $right [expr {-$delay_ps}]]
    }
    if {$low >= $review::low_fraction * $vdd} {
        lappend faults [format "%s rises to %.3f V" $wrong $low]
    }
    return $faults
}

proc late_input::main {argv} {
    variable cells
    variable skews

    set corners [dict keys $skews]
    set extracted [file join $review::root build extracted]
    set schematic [file join $review::root spice]
    set dir [file join $review::root build review late_input]
    set chosen {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -corner {set argv [lassign $argv corners]}
            -extracted {set argv [lassign $argv extracted]}
            -schematic {set argv [lassign $argv schematic]}
            -dir {set argv [lassign $argv dir]}
            default {
                if {[string match -* $word]} {
                    error "usage: late_input.tcl ?-corner tt|ss? ?-extracted DIR? ?-schematic DIR? ?-dir DIR? ?CELL ...?"
                }
                lappend chosen $word
            }
        }
    }
    if {[llength $chosen]} {
        set cells $chosen
    }
    foreach corner $corners {
        if {![dict exists $skews $corner]} {
            error "unknown corner '$corner', expected one of [join [dict keys $skews] {, }]"
        }
    }

    # Check every netlist before the first run
    set netlists {}
    foreach cell $cells {
        dict set netlists $cell extracted [review::require [file join $extracted $cell.spice]]
        dict set netlists $cell schematic [review::require [file join $schematic $cell.spice]]
    }
    review::progress "late input bench on [review::commit]"

    # Copy the netlists first, so that every run reads the same ones while
    # the gates may be extracted again beside the bench.
    file delete -force $dir
    foreach cell $cells {
        foreach kind {extracted schematic} {
            set copy [file join $dir netlists $kind $cell.spice]
            file mkdir [file dirname $copy]
            file copy [dict get $netlists $cell $kind] $copy
            dict set netlists $cell $kind $copy
        }
    }

    # Write a deck for each gate, netlist, corner, pair and lateness
    set runs {}
    set plan {}
    foreach cell $cells {
        set description [views::read_cell [file join $review::root cells $cell.tcl]]
        dict for {kind netlist} [dict get $netlists $cell] {
            set ports [gate_charge::ports $netlist $cell]
            foreach corner $corners {
                set header [gate_charge::header $corner]
                set vdd [dict get $gate_charge::corners $corner vdd]
                foreach skew [dict get $skews $corner] {
                    foreach pair {A B} {
                        set name $cell/$kind/$corner/${pair}_late_$skew
                        set folder [review::folder [file join $dir $name]]
                        fileutil::writeFile [file join $folder deck.cir] \
                            [deck $cell $description $ports $netlist $header $vdd $pair $skew]\n
                        lappend runs $name $folder
                        lappend plan [dict create name $name cell $cell kind $kind corner $corner \
                            pair $pair skew $skew vdd $vdd folder $folder description $description]
                    }
                }
            }
        }
    }
    review::simulate $runs

    # Check every case and keep the worst of each netlist
    set worst {}
    set failures {}
    foreach run $plan {
        dict with run {}
        foreach case [read_log [review::log $folder] $description $name] {
            set value [dict get $case value]
            set label [format "%s AB=%d%d" $name [expr {$value >> 1}] [expr {$value & 1}]]
            set delay [dict get $case delay_ps]
            set low [dict get $case low]
            review::progress [format "%s: %s %s ps, %s peak %.4f V" $label [dict get $case right] \
                [expr {[string is double -strict $delay] ? [format %.1f $delay] : $delay}] [dict get $case wrong] $low]
            foreach fault [faults $case $vdd] {
                lappend failures "$label: $fault"
            }
            if {[string is double -strict $delay] && (![dict exists $worst $kind delay] || $delay > [dict get $worst $kind delay])} {
                dict set worst $kind delay $delay
                dict set worst $kind delay_case $label
            }
            if {![dict exists $worst $kind low] || $low > [dict get $worst $kind low]} {
                dict set worst $kind low $low
                dict set worst $kind low_case $label
            }
        }
    }

    # Print the figures, then the failed checks
    foreach kind {extracted schematic} {
        if {[dict exists $worst $kind delay]} {
            review::progress "worst $kind delay: [dict get $worst $kind delay_case]"
            puts [format "delay_%s_ps = %.1f" $kind [dict get $worst $kind delay]]
        }
        if {[dict exists $worst $kind low]} {
            review::progress "highest $kind losing rail: [dict get $worst $kind low_case]"
            puts [format "losing_%s_v = %.4f" $kind [dict get $worst $kind low]]
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] failed cases:\n[join $failures \n]"
    }
}

# Run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {late_input::main $argv} message]} {
        puts stderr "late_input: $message"
        exit 1
    }
}
