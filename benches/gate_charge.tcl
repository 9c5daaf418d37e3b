#!/usr/bin/env tclsh
# Gate charge bench

package require Tcl 8.6
package require fileutil

namespace eval gate_charge {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # corners of the specification, used when no sign-off header is given
    variable corners {
        tt {lib mos_tt vdd 1.2 temp 25}
        ss {lib mos_ss vdd 1.08 temp 125}
    }

    # clock and input timing in ns
    variable period 4.0
    variable high 2.0
    variable edge 0.06
    variable start 1.0
    variable lead 0.1
    variable late 0.2
    variable fall_delay 0.1
    variable step_ps 5

    # cyclic de Bruijn sequence of order 2 over the inputs AB = 0..3, so that
    # the 16 measured cycles hold every ordered pair of inputs exactly once
    variable sequence {0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3}
    variable warmup 2

    # arrivals: whether the A pair and the B pair rise late, and whether the
    # inputs fall after CLK, as behind an SABL gate, instead of with it
    variable arrivals {together {0 0 0} b_late {0 1 0} a_late {1 0 0} late_fall {0 0 1}}
}

proc gate_charge::progress {text} {
    puts stderr $text
    flush stderr
}

# Cycle values: the warm-up cycles end the sequence, so the first measured
# cycle follows the same input as in the cyclic sequence
proc gate_charge::cycles {} {
    variable sequence
    variable warmup
    return [concat [lrange $sequence end-[expr {$warmup - 1}] end] $sequence]
}

proc gate_charge::clock_rise {cycle} {
    variable start
    variable period
    return [expr {$start + $cycle * $period}]
}

# Rail value of one input in one cycle: bit 1 is A, bit 0 is B
proc gate_charge::rail_value {value rail} {
    set a [expr {($value >> 1) & 1}]
    set b [expr {$value & 1}]
    switch -- $rail {
        A {return $a}
        A_N {return [expr {!$a}]}
        B {return $b}
        B_N {return [expr {!$b}]}
    }
    error "unknown input rail '$rail'"
}

# Rise time of an input rail in a cycle, for one arrival
proc gate_charge::rail_rise {cycle rail arrival} {
    variable arrivals
    variable lead
    variable late
    lassign [dict get $arrivals $arrival] a_late b_late
    set delay [expr {[string index $rail 0] eq "A" ? $a_late : $b_late}]
    return [expr {[clock_rise $cycle] + $lead + $delay * $late}]
}

proc gate_charge::clock_fall {cycle} {
    variable high
    return [expr {[clock_rise $cycle] + $high}]
}

# Fall time of an input rail in a cycle, for one arrival
proc gate_charge::rail_fall {cycle arrival} {
    variable arrivals
    variable fall_delay
    set delayed [lindex [dict get $arrivals $arrival] 2]
    return [expr {[clock_fall $cycle] + $delayed * $fall_delay}]
}

# Piecewise-linear source of CLK or of one input rail
proc gate_charge::pwl {rail arrival vdd} {
    variable edge
    set points {0 0}
    set count [llength [cycles]]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        if {$rail eq "CLK"} {
            set rise [clock_rise $cycle]
            set fall [clock_fall $cycle]
        } elseif {[rail_value [lindex [cycles] $cycle] $rail]} {
            set rise [rail_rise $cycle $rail $arrival]
            set fall [rail_fall $cycle $arrival]
        } else {
            continue
        }
        lappend points [format %.4fn $rise] 0 [format %.4fn [expr {$rise + $edge}]] $vdd \
            [format %.4fn $fall] $vdd [format %.4fn [expr {$fall + $edge}]] 0
    }
    return "PWL([join $points])"
}

# Port order of a subcircuit in a netlist
proc gate_charge::ports {netlist cell} {
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "$netlist: no subcircuit $cell"
}

# Instance line with nets given by port name
proc gate_charge::instance {name cell ports nets} {
    set line "X$name"
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$cell: no net for port $port"
        }
        append line " " [dict get $nets $port]
    }
    return "$line $cell"
}

# Measured cycles, with the cycle index and the value before it
proc gate_charge::measured {} {
    variable warmup
    set values [cycles]
    set list {}
    for {set cycle $warmup} {$cycle < [llength $values]} {incr cycle} {
        lappend list $cycle [lindex $values [expr {$cycle - 1}]] [lindex $values $cycle]
    }
    return $list
}

# Deck of one arrival: the gate under test, a gate input as the load of each
# output rail, and one integral of each counted source a cycle
proc gate_charge::deck {cell ports header arrival vdd} {
    variable period
    variable step_ps
    set lines [list "* gate charge of $cell, $arrival" $header ""]

    # supplies of the gate and of its load
    lappend lines "VDD vdd 0 $vdd" "VLOAD vload 0 $vdd"

    # ideal clock and input rails, with the load's clock apart
    lappend lines "VCLK clk 0 [pwl CLK $arrival $vdd]"
    lappend lines "VCLKL clkl 0 [pwl CLK $arrival $vdd]"
    foreach rail {A A_N B B_N} {
        lappend lines "V$rail in_[string tolower $rail] 0 [pwl $rail $arrival $vdd]"
    }

    # the load is the A pair of a second gate whose B pair is set, so each
    # output rail sees one gate input
    lappend lines "VLB lb 0 [pwl CLK $arrival $vdd]"
    lappend lines [instance dut $cell $ports {Q q Q_N q_n A in_a A_N in_a_n B in_b B_N in_b_n CLK clk VDD vdd VSS 0}]
    lappend lines [instance load $cell $ports {Q lq Q_N lq_n A q A_N q_n B lb B_N 0 CLK clkl VDD vload VSS 0}]
    lappend lines ""

    # integrate the supply over each cycle and each source while its rail is high
    set stop [expr {[clock_rise [llength [cycles]]]}]
    lappend lines ".control" "set num_threads=1" "tran ${step_ps}p ${stop}n 0 ${step_ps}p"
    foreach {cycle before value} [measured] {
        set from [clock_rise $cycle]
        set to [expr {$from + $period}]
        lappend lines [format "meas tran q_vdd_%d integ i(VDD) from=%.4fn to=%.4fn" $cycle $from $to]
        lappend lines [format "meas tran q_clk_%d integ i(VCLK) from=%.4fn to=%.4fn" $cycle $from [clock_fall $cycle]]
        foreach rail {A A_N B B_N} {
            if {[rail_value $value $rail]} {
                lappend lines [format "meas tran q_%s_%d integ i(V%s) from=%.4fn to=%.4fn" \
                    [string tolower $rail] $cycle $rail [rail_rise $cycle $rail $arrival] [rail_fall $cycle $arrival]]
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Header of models and conditions for a corner, when no sign-off header is given
proc gate_charge::header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', expected one of [join [dict keys $corners] {, }]"
    }
    dict with corners $corner {}
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    return [join [list "* $corner" \
        ".lib [file join $models cornerMOSlv.lib] $lib" \
        ".temp $temp" ".param vdd=$vdd"] \n]
}

# Read the measurements of one log; every expected one must be a number
proc gate_charge::read_log {text arrival} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(q_\w+)\s+=\s+(\S+)} $line -> name value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$arrival: measurement $name is not a number: '$value'"
            }
            dict set values $name $value
        }
    }
    set charges {}
    foreach {cycle before value} [measured] {
        set names [list q_vdd_$cycle q_clk_$cycle]
        foreach rail {A A_N B B_N} {
            if {[rail_value $value $rail]} {
                lappend names q_[string tolower $rail]_$cycle
            }
        }
        set total 0.0
        foreach name $names {
            if {![dict exists $values $name]} {
                error "$arrival: no measurement $name in the ngspice output"
            }
            # a source delivers charge as negative current through itself
            set total [expr {$total - [dict get $values $name]}]
        }
        lappend charges [list $before $value $total]
    }
    return $charges
}

# Spread of a list of cycle charges, (max - min) / max in percent
proc gate_charge::spread_pct {charges} {
    set totals [lmap item $charges {lindex $item 2}]
    if {[llength $totals] == 0} {
        error "no cycle charges"
    }
    set high [tcl::mathfunc::max {*}$totals]
    set low [tcl::mathfunc::min {*}$totals]
    if {$high <= 0} {
        error "the largest cycle charge is not positive: $high"
    }
    return [expr {100.0 * ($high - $low) / $high}]
}

# Largest change of a cycle's charge with the input before it, over the
# largest cycle charge, in percent
proc gate_charge::memory_pct {charges} {
    set groups {}
    foreach item $charges {
        lassign $item before value total
        dict lappend groups $value $total
    }
    set high [tcl::mathfunc::max {*}[lmap item $charges {lindex $item 2}]]
    set worst 0.0
    dict for {value totals} $groups {
        set worst [expr {max($worst, [tcl::mathfunc::max {*}$totals] - [tcl::mathfunc::min {*}$totals])}]
    }
    return [expr {100.0 * $worst / $high}]
}

proc gate_charge::mean_fc {charges} {
    set sum 0.0
    foreach item $charges {
        set sum [expr {$sum + [lindex $item 2]}]
    }
    return [expr {1e15 * $sum / [llength $charges]}]
}

# Figures from the charges of every arrival
proc gate_charge::figures {by_arrival} {
    foreach arrival [dict keys $gate_charge::arrivals] {
        if {![dict exists $by_arrival $arrival]} {
            error "no cycle charges for arrival $arrival"
        }
        dict set figures ned_${arrival}_pct [spread_pct [dict get $by_arrival $arrival]]
    }
    dict set figures ned_pct [expr {max([dict get $figures ned_together_pct], [dict get $figures ned_b_late_pct])}]
    dict set figures memory_pct [memory_pct [dict get $by_arrival together]]
    dict set figures mean_fc [mean_fc [dict get $by_arrival together]]
    return $figures
}

# Write the run folders, one an arrival
proc gate_charge::prepare {dir cell netlist header vdd} {
    set ports [gate_charge::ports $netlist $cell]
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set runs {}
    foreach arrival [dict keys $gate_charge::arrivals] {
        set run [file join $dir $arrival]
        file mkdir $run
        fileutil::writeFile [file join $run .spiceinit] "[string trimright $init]\nset num_threads=1\n"
        set text [deck $cell $ports "$header\n.include [file normalize $netlist]" $arrival $vdd]
        fileutil::writeFile [file join $run charge.cir] $text\n
        lappend runs $arrival $run
    }
    return $runs
}

# Number of runs at once: FISBOX_WORKERS, else the number of cores
proc gate_charge::workers {} {
    if {[info exists ::env(FISBOX_WORKERS)]} {
        set count $::env(FISBOX_WORKERS)
    } elseif {[catch {exec nproc} count]} {
        error "cannot count the cores ($count), set FISBOX_WORKERS"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "FISBOX_WORKERS must be a positive whole number, not '$count'"
    }
    return $count
}

# Run shell scripts given as name and script, at most workers at once, each
# started as soon as one ends; returns the failed ones as "name (message)"
proc gate_charge::pool {jobs} {
    variable running 0
    variable failures {}
    set limit [workers]
    set queue $jobs
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $limit} {
            set queue [lassign $queue name script]
            progress "starting $name"
            set channel [open [list | env PDK=ihp-sg13g2 sh -c $script] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list gate_charge::collect $channel $name]
            incr running
        }
        vwait gate_charge::running
    }
    return $failures
}

# End one job of the pool when its output closes
proc gate_charge::collect {channel name} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name ($message)"
    }
    progress "finished $name"
    incr running -1
}

# Run ngspice on DECK.cir in every folder, one thread each
proc gate_charge::simulate {runs {deck charge}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set jobs {}
    foreach {name run} $runs {
        lappend jobs $name "cd '$run' && exec ngspice -b $deck.cir > $deck.log 2>&1"
    }
    set failed [pool $jobs]
    if {[llength $failed]} {
        error "ngspice failed for [join $failed {, }]"
    }
}

# Options of the bench and of its comparisons: corner, netlist, dir and cell
proc gate_charge::options {argv usage} {
    set options {corner "" netlist "" dir "" cell ""}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -corner - -netlist - -dir {
                if {![llength $argv]} {
                    error "usage: $usage"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 1 end] $value
            }
            default {
                if {[dict get $options cell] ne "" || [string match -* $word]} {
                    error "usage: $usage"
                }
                dict set options cell $word
            }
        }
    }
    if {[dict get $options cell] eq ""} {
        error "usage: $usage"
    }
    return $options
}

# Options of a comparison script, with ss, the extracted netlist and a run
# folder under build/gctest as defaults
proc gate_charge::comparison_options {argv script kind} {
    variable root
    set options [options $argv "$script ?-corner C? ?-netlist F? ?-dir D? CELL"]
    dict with options {
        if {$corner eq ""} {
            set corner ss
        }
        if {$netlist eq ""} {
            set netlist [file join $root build extracted $cell.spice]
        }
        if {$dir eq ""} {
            set dir [file join $root build gctest $kind $cell $corner]
        }
    }
    return $options
}

proc gate_charge::main {argv} {
    set options [options $argv "gate_charge.tcl ?-corner tt|ss? ?-netlist F? ?-dir D? CELL"]
    dict with options {}

    # take the corner, netlist and folder from the sign-off run where it gives them
    if {[info exists ::env(SIGNOFF_HEADER)] && $corner eq ""} {
        set corner $::env(SIGNOFF_CORNER)
        set header [fileutil::cat $::env(SIGNOFF_HEADER)]
        set vdd $::env(SIGNOFF_VDD)
        set netlist $::env(SIGNOFF_NETLIST)
        set dir $::env(SIGNOFF_DIR)
        if {![dict exists $gate_charge::corners $corner]} {
            error "unknown corner '$corner', expected one of [join [dict keys $gate_charge::corners] {, }]"
        }
    } else {
        if {$corner eq ""} {
            error "give -corner tt or ss when the bench runs outside the sign-off"
        }
        set header [header $corner]
        set vdd [dict get $gate_charge::corners $corner vdd]
        if {$netlist eq ""} {
            set netlist [file join $gate_charge::root build extracted $cell.spice]
        }
        if {$dir eq ""} {
            set dir [file join $gate_charge::root build gate_charge $cell $corner]
        }
    }
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }

    progress "gate charge of $cell at $corner from $netlist"
    set runs [prepare $dir $cell $netlist $header $vdd]
    simulate $runs
    set by_arrival {}
    foreach {arrival run} $runs {
        dict set by_arrival $arrival [read_log [fileutil::cat [file join $run charge.log]] $arrival]
    }

    # print each cycle, then the figures
    dict for {arrival charges} $by_arrival {
        foreach item $charges {
            lassign $item before value total
            progress [format "%s %d%d to %d%d: %.3f fC" $arrival \
                [expr {$before >> 1}] [expr {$before & 1}] [expr {$value >> 1}] [expr {$value & 1}] [expr {$total * 1e15}]]
        }
    }
    dict for {name value} [figures $by_arrival] {
        puts [format "%s = %.4f" $name $value]
    }
}

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gate_charge::main $argv} message]} {
        puts stderr "gate_charge: $message"
        exit 1
    }
}
