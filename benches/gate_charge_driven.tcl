#!/usr/bin/env tclsh
# Gate charge with driving gates

package require Tcl 8.6
package require fileutil
source [file join [file dirname [file normalize [info script]]] gate_charge.tcl]

namespace eval gate_charge_driven {
    variable root $gate_charge::root

    # each input pair comes from an AND whose B pair is set, so Q follows A
    variable driver fisbox_and2_1
    variable buffer sg13g2_buf_1

    # supplies integrated in every cycle, by run
    variable supplies {
        with {VDD VDA VDB VCB}
        without {VDA VDB VCB}
    }
}

proc gate_charge_driven::stdcells {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# Deck of the driven gate, or of its drivers alone
proc gate_charge_driven::deck {cell ports driver_ports header vdd run} {
    variable driver
    variable buffer
    variable supplies
    set lines [list "* gate charge of $cell driven by gates, $run" $header ""]

    # one supply for each driver and for the clock buffer
    lappend lines "VDA vda 0 $vdd" "VDB vdb 0 $vdd" "VCB vcb 0 $vdd"
    if {$run eq "with"} {
        lappend lines "VDD vdd 0 $vdd" "VLOAD vload 0 $vdd"
    }

    # ideal clock and data for the drivers, the buffer and the load
    set clock [gate_charge::pwl CLK together $vdd]
    lappend lines "VCLK clk_ideal 0 $clock" "VSET b_set 0 $clock"
    foreach rail {A A_N B B_N} {
        lappend lines "V$rail in_[string tolower $rail] 0 [gate_charge::pwl $rail together $vdd]"
    }

    # drivers of the A and B pairs and the kit buffer on CLK
    lappend lines [gate_charge::instance driver_a $driver $driver_ports \
        {Q a A in_a A_N in_a_n B b_set B_N 0 Q_N a_n CLK clk_ideal VDD vda VSS 0}]
    lappend lines [gate_charge::instance driver_b $driver $driver_ports \
        {Q b A in_b A_N in_b_n B b_set B_N 0 Q_N b_n CLK clk_ideal VDD vdb VSS 0}]
    lappend lines "Xclock clk clk_ideal vcb 0 $buffer"

    # gate under test and its load, as in the bench
    if {$run eq "with"} {
        lappend lines [gate_charge::instance dut $cell $ports {Q q Q_N q_n A a A_N a_n B b B_N b_n CLK clk VDD vdd VSS 0}]
        lappend lines [gate_charge::instance load $cell $ports {Q lq Q_N lq_n A q A_N q_n B b_set B_N 0 CLK clk_ideal VDD vload VSS 0}]
    }
    lappend lines ""

    # integrate every supply over every measured cycle
    set stop [gate_charge::clock_rise [llength [gate_charge::cycles]]]
    lappend lines ".control" "set num_threads=1" "tran $gate_charge::step_ps\p ${stop}n 0 $gate_charge::step_ps\p"
    foreach {cycle before value} [gate_charge::measured] {
        set from [gate_charge::clock_rise $cycle]
        set to [expr {$from + $gate_charge::period}]
        foreach supply [dict get $supplies $run] {
            lappend lines [format "meas tran q_%s_%d integ i(%s) from=%.4fn to=%.4fn" \
                [string tolower $supply] $cycle $supply $from $to]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Write the two run folders
proc gate_charge_driven::prepare {dir cell netlist driver_netlist header vdd} {
    variable driver
    set ports [gate_charge::ports $netlist $cell]
    set driver_ports [gate_charge::ports $driver_netlist $driver]
    set includes [list [file normalize $netlist]]
    if {[file normalize $driver_netlist] ni $includes} {
        lappend includes [file normalize $driver_netlist]
    }
    lappend includes [stdcells]
    set models $header
    foreach include $includes {
        if {![file isfile $include]} {
            error "no netlist $include"
        }
        append models "\n.include $include"
    }
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set runs {}
    foreach run {with without} {
        set folder [file join $dir $run]
        file mkdir $folder
        fileutil::writeFile [file join $folder .spiceinit] "[string trimright $init]\nset num_threads=1\n"
        fileutil::writeFile [file join $folder charge.cir] [deck $cell $ports $driver_ports $models $vdd $run]\n
        lappend runs $run $folder
    }
    return $runs
}

# Read the supply integrals of one run, by cycle and supply
proc gate_charge_driven::read_log {text run} {
    variable supplies
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(q_\w+)\s+=\s+(\S+)} $line -> name value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$run: measurement $name is not a number: '$value'"
            }
            dict set values $name $value
        }
    }
    set charges {}
    foreach {cycle before value} [gate_charge::measured] {
        foreach supply [dict get $supplies $run] {
            set name q_[string tolower $supply]_$cycle
            if {![dict exists $values $name]} {
                error "$run: no measurement $name in the ngspice output"
            }
            dict set charges $cycle $supply [expr {-[dict get $values $name]}]
        }
    }
    return $charges
}

# Charge of each cycle: the gate's own supply plus what it adds to the
# supplies of its drivers and of the clock buffer
proc gate_charge_driven::cycle_charges {with without} {
    set charges {}
    foreach {cycle before value} [gate_charge::measured] {
        set parts [dict create VDD [dict get $with $cycle VDD]]
        foreach supply {VDA VDB VCB} {
            dict set parts $supply [expr {[dict get $with $cycle $supply] - [dict get $without $cycle $supply]}]
        }
        set total 0.0
        dict for {supply charge} $parts {
            set total [expr {$total + $charge}]
        }
        lappend charges [list $before $value $total $parts]
    }
    return $charges
}

# Mean of each supply's share and of the whole, in fC
proc gate_charge_driven::figures {charges} {
    set figures {}
    foreach supply {VDD VDA VDB VCB} {
        set sum 0.0
        foreach item $charges {
            set sum [expr {$sum + [dict get [lindex $item 3] $supply]}]
        }
        dict set figures [string tolower $supply]_fc [expr {1e15 * $sum / [llength $charges]}]
    }
    dict set figures mean_fc [gate_charge::mean_fc $charges]
    return $figures
}

proc gate_charge_driven::main {argv} {
    variable driver
    set options [gate_charge::comparison_options $argv gate_charge_driven.tcl driven]
    dict with options {}

    set header [gate_charge::header $corner]
    set vdd [dict get $gate_charge::corners $corner vdd]
    set driver_netlist [file join [file dirname $netlist] $driver.spice]
    gate_charge::progress "driven gate charge of $cell at $corner from $netlist"
    set runs [prepare $dir $cell $netlist $driver_netlist $header $vdd]

    # run one simulation at a time, one thread each
    foreach {run folder} $runs {
        gate_charge::simulate [list $run $folder]
    }
    set with [read_log [fileutil::cat [file join [dict get $runs with] charge.log]] with]
    set without [read_log [fileutil::cat [file join [dict get $runs without] charge.log]] without]
    set charges [cycle_charges $with $without]

    # print each cycle, then the figures
    foreach item $charges {
        lassign $item before value total
        gate_charge::progress [format "driven %d%d to %d%d: %.3f fC" \
            [expr {$before >> 1}] [expr {$before & 1}] [expr {$value >> 1}] [expr {$value & 1}] [expr {$total * 1e15}]]
    }
    dict for {name value} [figures $charges] {
        puts [format "%s = %.4f" $name $value]
    }
}

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gate_charge_driven::main $argv} message]} {
        puts stderr "gate_charge_driven: $message"
        exit 1
    }
}
