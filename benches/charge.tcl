#!/usr/bin/env tclsh
# Sbox-4 macro charge bench

package require Tcl 8.6
package require fileutil

namespace eval charge {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell fisbox_sbox4
}

proc charge::progress {text} {
    puts stderr $text
    flush stderr
}

# Cycles after the warm-up, each with its input
proc charge::measured {} {
    set cycles [sizing_extracted::cycles]
    set list {}
    for {set cycle 1} {$cycle < [llength $cycles]} {incr cycle} {
        lappend list $cycle [lindex $cycles $cycle]
    }
    return $list
}

# Measurement names: the macro's charge and each output's highest level in
# every measured cycle
proc charge::names {} {
    set names {}
    foreach {cycle input} [measured] {
        lappend names q_sbox_$cycle
        foreach out $timing::outputs {
            lappend names ${out}_top_$cycle
        }
    }
    return $names
}

# Port and shift in ps of an arrival, or nothing for the ports together
proc charge::arrival {text} {
    if {$text eq "together"} {
        return {}
    }
    if {![regexp {^([^:]*):([^:]*)$} $text -> port shift]} {
        error "the arrival must be together or PORT:PS (X1:-100), not '$text'"
    }
    set names [lmap name $timing::ports {string toupper $name}]
    if {[string toupper $port] ni $names} {
        error "unknown port '$port' in the arrival '$text', expected one of [join $names {, }]"
    }
    if {![regexp {^[+-]?[0-9]+$} $shift]} {
        error "the shift in the arrival '$text' must be a whole number of ps, not '$shift'"
    }
    set shift [scan $shift %d]
    if {$shift == 0} {
        error "the arrival '$text' shifts nothing, give together"
    }

    # keep a moved pair's first edge after time zero
    set limit_ps [expr {round(1000 * $sizing_extracted::start)}]
    if {abs($shift) >= $limit_ps} {
        error "the shift in the arrival '$text' must be under $limit_ps ps either way"
    }
    return [list [string tolower $port] $shift]
}

# Description of an arrival for the report
proc charge::arrival_text {port shift} {
    set way [expr {$shift < 0 ? "early" : "late"}]
    return "the [string toupper $port] pair [expr {abs($shift)}] ps $way against the other ports"
}

# Index of the one line that matches a pattern
proc charge::single {lines pattern} {
    set found [lsearch -all -glob $lines $pattern]
    if {[llength $found] != 1} {
        error "the timing deck has [llength $found] lines '$pattern', expected one"
    }
    return [lindex $found 0]
}

# Source line with every time after the first point moved by a shift in ns
proc charge::shift_source {line shift} {
    if {![regexp {^(\S+\s+\S+\s+\S+)\s+PWL\((.*)\)$} $line -> head points]} {
        error "not a piecewise-linear source: $line"
    }
    set points [regexp -all -inline {\S+} $points]
    set moved [lrange $points 0 1]
    set last 0.0
    foreach {time level} [lrange $points 2 end] {
        if {![regexp {^([0-9.]+)n$} $time -> ns]} {
            error "not a time in ns: '$time' in $line"
        }
        set ns [expr {$ns + $shift}]
        if {$ns <= $last} {
            error "a shift of $shift ns leaves the times out of order in $line"
        }
        lappend moved [format %.4fn $ns] $level
        set last $ns
    }
    return "$head PWL([join $moved])"
}

# Instance line with the nets of some ports replaced, each checked first
proc charge::rewire {line ports changes} {
    set words [regexp -all -inline {\S+} $line]
    foreach {port from to} $changes {
        set index [expr {[lsearch -exact $ports $port] + 1}]
        if {!$index || [lindex $words $index] ne $from} {
            error "[lindex $words 0] has no $port on $from in the timing deck"
        }
        lset words $index $to
    }
    return [join $words]
}

# Move one X pair by a shift in ps. Its driver gets an A pair, a B rail and
# a clock buffer input of its own, all moved by the shift, because the
# driver fires on its clock and a moved A pair alone would not move the
# port. Stand-in ANDs keep four CLK pins on each buffer, so that both
# buffers are as fast as the shared one was.
proc charge::move_pair {lines helpers port shift} {
    set gate $timing::gate
    set driver $timing::driver
    set gate_ports [lindex [dict get $helpers $gate] 1]
    set driver_ports [lindex [dict get $helpers $driver] 1]
    set ns [expr {$shift / 1000.0}]

    # move the pair's A sources
    foreach rail [list $port ${port}_n] {
        set index [single $lines "VIN_$rail *"]
        lset lines $index [shift_source [lindex $lines $index] $ns]
    }

    # clock the pair's driver from its own moved sources and buffer
    set index [single $lines "Xdrive_$port *"]
    lset lines $index [rewire [lindex $lines $index] $gate_ports \
        [list B rz rz_$port CLK clk_drive clk_drive_$port]]
    set clock [lindex $lines [single $lines "VCLK clk 0 *"]]
    set rz [lindex $lines [single $lines "VRZ rz 0 *"]]
    set own [list \
        [shift_source [string map [list "VCLK clk " "VCLK_$port clk_$port "] $clock] $ns] \
        [shift_source [string map [list "VRZ rz " "VRZ_$port rz_$port "] $rz] $ns] \
        [gate_charge::instance clkd_$port $driver $driver_ports \
            [dict create X clk_drive_$port A clk_$port VDD vdd VSS 0]]]
    set lines [linsert $lines [expr {[single $lines "Xclkd *"] + 1}] {*}$own]

    # keep four CLK pins on each buffer
    set stand_ins {}
    foreach other $timing::ports {
        set clock [expr {$other eq $port ? "clk_drive" : "clk_drive_$port"}]
        lappend stand_ins [gate_charge::instance stand_$other $gate $gate_ports \
            [dict create Q stand_$other Q_N stand_${other}_n A 0 A_N 0 B 0 B_N 0 CLK $clock VDD vdd VSS 0]]
    }
    return [linsert $lines [single $lines "Xsbox *"] {*}$stand_ins]
}

# Deck of the timing bench with the macro on a supply of its own and the
# timing measurements replaced by the cycle integrals, one X pair moved
# where the arrival asks for it
proc charge::deck {header vdd netlist macro_ports helpers {arrival together}} {
    variable cell
    set moved [arrival $arrival]
    set lines [split [timing::deck $header $vdd $netlist $macro_ports $helpers] \n]
    lset lines 0 "* $cell charge"

    # move the macro's VDD pin to its own source
    set index [lsearch -all -glob $lines "Xsbox *"]
    set supply [lsearch -all -exact $lines "VDD vdd 0 $vdd"]
    set tran [lsearch -all -glob $lines "tran *"]
    if {[llength $index] != 1 || [llength $supply] != 1 || [llength $tran] != 1} {
        error "the timing deck has no single macro instance, VDD source and transient"
    }
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    set pin [expr {[lsearch -exact [lmap port $macro_ports {string toupper $port}] VDD] + 1}]
    if {[lindex $words $pin] ne "vdd"} {
        error "the macro's VDD pin is not on vdd in the timing deck"
    }
    lset lines $index [join [lreplace $words $pin $pin vsbox]]
    set lines [linsert $lines [expr {$supply + 1}] "VSBOX vsbox 0 $vdd"]
    if {[llength $moved]} {
        set lines [move_pair $lines $helpers {*}$moved]
    }

    # integrate each cycle from CLK rise to CLK rise, and take each
    # output's expected rail at its highest while CLK is high
    set lines [lrange $lines 0 [lsearch -glob $lines "tran *"]]
    foreach {cycle input} [measured] {
        set from [format %.4fn [sizing_extracted::clock_rise $cycle]]
        set to [format %.4fn [sizing_extracted::clock_rise [expr {$cycle + 1}]]]
        set fall [format %.4fn [sizing_extracted::clock_fall $cycle]]
        lappend lines "meas tran q_sbox_$cycle integ i(VSBOX) from=$from to=$to"
        foreach out $timing::outputs {
            set right [lindex [timing::rails $out $input] 0]
            lappend lines "meas tran ${out}_top_$cycle max v($right) from=$from to=$fall"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Measurements of the ngspice log, after refusing a failed run
proc charge::read_log {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y} $line]
                || [regexp {Timestep too small|simulation\(s\) aborted|interrupted due to error} $line]} {
            error "ngspice failed: [string trim $line]"
        }
    }
    return [sizing_extracted::measurements $text [names] "ngspice log"]
}

# Charge of every measured cycle in C, as the input before it, its input and
# the charge that the macro's source delivered
proc charge::cycle_charges {values} {
    set cycles [sizing_extracted::cycles]
    set charges {}
    foreach {cycle input} [measured] {
        set before [lindex $cycles [expr {$cycle - 1}]]
        lappend charges [list $before $input [expr {-[dict get $values q_sbox_$cycle]}]]
    }
    return $charges
}

# Standard deviation of the cycle charges over their mean, in percent,
# taking the inputs as the whole population
proc charge::deviation_pct {charges} {
    set totals [lmap item $charges {lindex $item 2}]
    if {![llength $totals]} {
        error "no cycle charges"
    }
    set mean [expr {[tcl::mathop::+ {*}$totals] / double([llength $totals])}]
    if {$mean <= 0} {
        error "the mean cycle charge is not positive: $mean"
    }
    set sum 0.0
    foreach total $totals {
        set sum [expr {$sum + ($total - $mean) ** 2}]
    }
    return [expr {100.0 * sqrt($sum / [llength $totals]) / $mean}]
}

# Outputs whose expected rail stayed under half of VDD, one line each
proc charge::silent {values vdd} {
    set lines {}
    foreach {cycle input} [measured] {
        foreach out $timing::outputs {
            if {[dict get $values ${out}_top_$cycle] < $vdd / 2.0} {
                set right [string toupper [lindex [timing::rails $out $input] 0]]
                lappend lines "cycle $cycle (input $input): $right did not rise"
            }
        }
    }
    return $lines
}

# Figures of a run, all from the cycle integrals
proc charge::figures {values} {
    set charges [cycle_charges $values]
    set figures [dict create ned_pct [gate_charge::spread_pct $charges] \
        nsd_pct [deviation_pct $charges] mean_fc [gate_charge::mean_fc $charges]]
    foreach item $charges {
        lassign $item before input total
        dict set figures inputs $input [expr {$total * 1e15}]
    }
    return $figures
}

# Conditions of the run, as comment lines of the report
proc charge::conditions {corner vdd temp netlist} {
    variable cell
    return [join [list \
        "# $cell from [timing::relative $netlist] at $corner, VDD $vdd V, $temp C" \
        "# the timing bench's circuit, inputs and $sizing_extracted::step_ps ps step, the macro's VDD pin on a source of its own" \
        "# a cycle's charge is what that source delivers from one CLK rise to the next" \
        "# ned_pct is (max - min) / max and nsd_pct the standard deviation over the mean of the 16 cycles"] \n]
}

proc charge::main {argv} {
    variable root
    variable cell
    set usage "usage: charge.tcl ?-corner tt|ss? ?-netlist FILE? ?-extracted DIR? ?-arrival together|PORT:PS? ?-dir DIR?"
    set corner ""
    set netlist ""
    set extracted ""
    set arrival together
    set dir ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {-corner -netlist -extracted -arrival -dir} || ![llength $argv]} {
            error $usage
        }
        set argv [lassign $argv value]
        set [string range $word 1 end] $value
    }
    set moved [arrival $arrival]
    if {$extracted ne ""} {
        set timing::extracted $extracted
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    set setup [timing::run_setup $corner $netlist $dir charge]
    dict with setup {}
    set ports [timing::macro_ports $netlist]
    set helpers [timing::helpers]

    # one run folder with the kit's set-up and one thread
    file mkdir $dir
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    fileutil::writeFile [file join $dir .spiceinit] "[string trimright $init]\nset num_threads=1\n"
    set log [file join $dir charge.log]
    file delete $log
    fileutil::writeFile [file join $dir charge.cir] [deck $header $vdd $netlist $ports $helpers $arrival]

    # simulate and read the integrals
    if {[llength $moved]} {
        progress "$cell at $corner, [arrival_text {*}$moved], from $netlist in $dir"
    } else {
        progress "$cell at $corner from $netlist in $dir"
    }
    set start [clock seconds]
    if {[catch {gate_charge::simulate [list charge $dir] charge} message]} {
        error "$message, see $log"
    }
    progress "ngspice took [expr {[clock seconds] - $start}] s"
    if {[catch {read_log [fileutil::cat $log]} values]} {
        error "$values, see $log"
    }
    if {[catch {figures $values} figures]} {
        error "$figures, see $log"
    }

    # report
    puts [conditions $corner $vdd $temp $netlist]
    if {[llength $moved]} {
        puts "# [arrival_text {*}$moved], its driver clocked from a buffer and sources of its own"
    }
    foreach name {ned_pct nsd_pct mean_fc} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }

    # An output that did not rise moves the charge, which the figures judge,
    # so it is listed and does not fail the run.
    set silent [silent $values $vdd]
    if {[llength $silent]} {
        puts "# [llength $silent] outputs did not rise"
        foreach line $silent {
            puts "# $line"
        }
    } else {
        puts "# every output rose in every cycle"
    }
    dict for {input fc} [dict get $figures inputs] {
        puts [format "charge_input%d_fc = %.3f" $input $fc]
    }
}

source [file join $charge::root benches timing.tcl]

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {charge::main $argv} message]} {
        puts stderr "charge: $message"
        exit 1
    }
}
