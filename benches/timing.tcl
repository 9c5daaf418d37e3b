#!/usr/bin/env tclsh
# Sbox-4 macro timing bench

package require Tcl 8.6
package require fileutil

namespace eval timing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell fisbox_sbox4
    variable gate fisbox_and2_1
    variable driver fisbox_clkbuf_4

    # netlists of the port drivers and loads, from signoff extract
    variable extracted [file join $root build extracted]

    variable outputs {y0 y1 y2 y3}
    variable ports {x0 x1 x2 x3}
}

proc timing::progress {text} {
    puts stderr $text
    flush stderr
}

# Pins of the macro, every one of them required
proc timing::pins {} {
    variable outputs
    variable ports
    set pins {}
    foreach net [concat $outputs $ports] {
        lappend pins [string toupper $net] [string toupper $net]_N
    }
    return [concat $pins CLK VDD VSS]
}

# Port order of the macro in a netlist, after checking that it can be read
# and holds every pin
proc timing::macro_ports {netlist} {
    variable cell
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    if {[catch {fileutil::cat $netlist} message]} {
        error "cannot read the netlist $netlist: $message"
    }
    if {[catch {gate_charge::ports $netlist $cell} ports]} {
        error "the netlist $netlist holds no subcircuit $cell"
    }
    set upper [lmap port $ports {string toupper $port}]
    set missing {}
    foreach pin [pins] {
        if {$pin ni $upper} {
            lappend missing $pin
        }
    }
    if {[llength $missing]} {
        error "the netlist $netlist: $cell has no pin [join $missing {, }]"
    }
    if {[llength $ports] != [llength [pins]]} {
        error "the netlist $netlist: $cell has the pins $ports, expected [pins]"
    }
    return $ports
}

# Extracted netlists of the port drivers and loads, with their port orders
proc timing::helpers {} {
    variable extracted
    variable gate
    variable driver
    set helpers {}
    foreach name [list $gate $driver] {
        set path [file join $extracted $name.spice]
        if {![file isfile $path]} {
            error "no extracted netlist $path (run signoff extract signoff/fisbox.toml $gate $driver)"
        }
        dict set helpers $name [list $path [gate_charge::ports $path $name]]
    }
    return $helpers
}

# Measurement names: CLK at the macro's pin, and each output's rising rail and
# the highest level of its other rail, in every cycle after the warm-up
proc timing::names {} {
    variable outputs
    set names {}
    set count [llength [sizing_extracted::cycles]]
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        lappend names clk_$cycle
        foreach out $outputs {
            lappend names ${out}_rise_$cycle ${out}_stray_$cycle
        }
    }
    return $names
}

# Rail of an output that must rise for a given input, and the one that must stay low
proc timing::rails {out input} {
    if {[dict get [sizing_extracted::sbox_values $input] $out]} {
        return [list $out ${out}_n]
    }
    return [list ${out}_n $out]
}

# Deck of the macro with its port drivers and output loads
proc timing::deck {header vdd netlist macro_ports helpers} {
    variable cell
    variable gate
    variable driver
    variable outputs
    variable ports
    set half [expr {$vdd / 2.0}]
    set cycles [sizing_extracted::cycles]
    set count [llength $cycles]
    set every {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend every $cycle
    }
    lassign [dict get $helpers $gate] gate_netlist gate_ports
    lassign [dict get $helpers $driver] driver_netlist driver_ports
    set lines [list "* $cell timing" $header \
        ".include [file normalize $netlist]" \
        ".include [file normalize $gate_netlist]" \
        ".include [file normalize $driver_netlist]" ""]

    # supplies, the ideal clock and the drivers' clock buffer
    lappend lines "VDD vdd 0 $vdd" "VLOAD vload 0 $vdd"
    lappend lines "VCLK clk 0 [sizing_extracted::pwl $every $vdd]" "VRZ rz 0 [sizing_extracted::pwl $every $vdd]"
    lappend lines [gate_charge::instance clkd $driver $driver_ports {X clk_drive A clk VDD vdd VSS 0}]

    # port pairs from ANDs clocked by the buffer, their B pair set
    foreach port $ports {
        foreach rail [list $port ${port}_n] sense {1 0} {
            set high {}
            foreach value $cycles cycle $every {
                if {[dict get [sizing_extracted::sbox_values $value] $port] == $sense} {
                    lappend high $cycle
                }
            }
            lappend lines "VIN_$rail in_$rail 0 [sizing_extracted::pwl $high $vdd]"
        }
        lappend lines [gate_charge::instance drive_$port $gate $gate_ports \
            [dict create Q $port Q_N ${port}_n A in_$port A_N in_${port}_n B rz B_N 0 CLK clk_drive VDD vdd VSS 0]]
    }

    # the macro, CLK straight from the ideal source
    set nets {CLK clk VDD vdd VSS 0}
    foreach net [concat $outputs $ports] {
        dict set nets [string toupper $net] $net
        dict set nets [string toupper $net]_N ${net}_n
    }
    set by_port {}
    foreach port $macro_ports {
        dict set by_port $port [dict get $nets [string toupper $port]]
    }
    lappend lines [gate_charge::instance sbox $cell $macro_ports $by_port]

    # a gate input on each output pair, clocked and supplied apart
    foreach out $outputs {
        lappend lines [gate_charge::instance load_$out $gate $gate_ports \
            [dict create Q load_$out Q_N load_${out}_n A $out A_N ${out}_n B rz B_N 0 CLK rz VDD vload VSS 0]]
    }

    # measure every cycle after the warm-up, each output within its own cycle
    set step $sizing_extracted::step_ps
    lappend lines "" ".control" "set num_threads=1" \
        "tran ${step}p [format %.4fn [sizing_extracted::clock_rise $count]] 0 ${step}p"
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set input [lindex $cycles $cycle]
        set from [format %.4fn [sizing_extracted::clock_rise $cycle]]
        set to [format %.4fn [sizing_extracted::clock_fall $cycle]]
        lappend lines "meas tran clk_$cycle when v(clk)=$half rise=1 td=$from"
        foreach out $outputs {
            lassign [rails $out $input] right wrong
            lappend lines "meas tran ${out}_rise_$cycle when v($right)=$half rise=1 td=$from"
            lappend lines "meas tran ${out}_stray_$cycle max v($wrong) from=$from to=$to"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Output pair, cycle and input of a rise measurement
proc timing::describe {name} {
    regexp {^(y\d)_rise_(\d+)$} $name -> out cycle
    set input [lindex [sizing_extracted::cycles] $cycle]
    return [format "output %s: no rail rose in cycle %d (input %d)" [string toupper $out] $cycle $input]
}

# Measurements of the ngspice log, after refusing a failed run
proc timing::read_log {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y} $line] && ![regexp {^\s*Error: measure\s} $line]} {
            error "ngspice failed: [string trim $line]"
        }
        if {[regexp {Timestep too small|simulation\(s\) aborted|interrupted due to error} $line]} {
            error "ngspice failed: [string trim $line]"
        }
        if {[regexp {^\s*meas\s+tran\s+(y\d_rise_\d+)\s.*failed!\s*$} $line -> name] && $name in [names]} {
            error [describe $name]
        }
    }
    return [sizing_extracted::measurements $text [names] "ngspice log"]
}

# Evaluation time of every input in ns, after checking each output pair
# unless judge is 0: its right rail rises before CLK falls and its other
# rail stays low
proc timing::evaluations {values vdd {judge 1}} {
    variable outputs
    set cycles [sizing_extracted::cycles]
    set times {}
    for {set cycle 1} {$cycle < [llength $cycles]} {incr cycle} {
        set input [lindex $cycles $cycle]
        set last 0.0
        foreach out $outputs {
            lassign [rails $out $input] right wrong
            set rise [dict get $values ${out}_rise_$cycle]
            if {$judge && $rise > [sizing_extracted::clock_fall $cycle] * 1e-9} {
                error "[describe ${out}_rise_$cycle] before CLK fell, [string toupper $right] expected"
            }
            if {$judge} {
                sizing_extracted::check_low [format "cycle %d (input %d): %s, which must stay low," \
                    $cycle $input [string toupper $wrong]] [dict get $values ${out}_stray_$cycle] $vdd
            }
            set last [expr {max($last, $rise)}]
        }
        lappend times $input [expr {($last - [dict get $values clk_$cycle]) * 1e9}]
    }
    return $times
}

# Figures of a run: the worst input, every input's time and the highest low
# rail with the rail and input where it was reached
proc timing::figures {values vdd {judge 1}} {
    variable outputs
    set cycles [sizing_extracted::cycles]
    set times [evaluations $values $vdd $judge]
    lassign [sizing_extracted::worst $times] eval_ns worst_input
    set figures [dict create eval_ns $eval_ns worst_input $worst_input]
    set low -1.0
    for {set cycle 1} {$cycle < [llength $cycles]} {incr cycle} {
        set input [lindex $cycles $cycle]
        foreach out $outputs {
            set level [dict get $values ${out}_stray_$cycle]
            if {$level > $low} {
                set low $level
                set where "[string toupper [lindex [rails $out $input] 1]] at input $input"
            }
        }
    }
    dict set figures low_rail_v $low
    dict set figures low_rail_at $where
    dict set figures times $times
    return $figures
}

# Path below the repository root where it is one
proc timing::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Conditions of the run, as comment lines of the report
proc timing::conditions {corner vdd temp netlist} {
    variable cell
    variable gate
    variable driver
    variable extracted
    set high $sizing_extracted::high
    set low $sizing_extracted::low
    set edge [expr {1000 * $sizing_extracted::edge}]
    set lines [list \
        "# $cell from [relative $netlist] at $corner, VDD $vdd V, $temp C" \
        "# the 16 inputs 0 to 15 after a warm-up cycle with input $sizing_extracted::warmup, one ngspice run, $sizing_extracted::step_ps ps step" \
        [format "# CLK %.1f ns high and %.1f ns low, an ideal source with %.0f ps edges at the macro's CLK pin" $high $low $edge] \
        "# every X pair from an extracted $gate, clocked from one extracted $driver on the same ideal source" \
        "# every Y rail loaded with the A pin of an extracted $gate" \
        "# the netlists of the drivers and loads from [relative $extracted], in the sign-off too" \
        "# eval_ns from CLK rise at the macro's pin to the last output rail of the cycle, both at 50 %, worst of the inputs" \
        "# each output's right rail must rise before CLK falls, its other rail stay under 10 % of VDD (low_rail_v)"]
    return [join $lines \n]
}

# Corner, header, VDD, temperature, netlist and run folder: from the sign-off
# run where it gives them, else from the corner and build/
proc timing::run_setup {corner netlist dir bench} {
    variable root
    variable cell
    if {[info exists ::env(SIGNOFF_HEADER)] && $corner eq ""} {
        foreach name {CORNER VDD NETLIST DIR} {
            if {![info exists ::env(SIGNOFF_$name)]} {
                error "the sign-off run set SIGNOFF_HEADER but not SIGNOFF_$name"
            }
        }
        set corner $::env(SIGNOFF_CORNER)
        set header [fileutil::cat $::env(SIGNOFF_HEADER)]
        set vdd $::env(SIGNOFF_VDD)
        set temp [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : "?"}]
        set netlist $::env(SIGNOFF_NETLIST)
        set dir $::env(SIGNOFF_DIR)
    } else {
        if {$corner eq ""} {
            error "give -corner tt or ss when the bench runs outside the sign-off"
        }
        set header [gate_charge::header $corner]
        set vdd [dict get $gate_charge::corners $corner vdd]
        set temp [dict get $gate_charge::corners $corner temp]
        if {$netlist eq ""} {
            set netlist [file join $root build extracted $cell.spice]
        }
        if {$dir eq ""} {
            set dir [file join $root build $bench $corner]
        }
    }
    if {![sizing_extracted::is_number $vdd] || $vdd <= 0} {
        error "VDD must be a positive number of V, not '$vdd'"
    }
    return [dict create corner $corner header $header vdd $vdd temp $temp netlist $netlist dir $dir]
}

proc timing::main {argv} {
    variable root
    variable cell
    set usage "usage: timing.tcl ?-corner tt|ss? ?-netlist FILE? ?-dir DIR?"
    set corner ""
    set netlist ""
    set dir ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {-corner -netlist -dir} || ![llength $argv]} {
            error $usage
        }
        set argv [lassign $argv value]
        set [string range $word 1 end] $value
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    set setup [run_setup $corner $netlist $dir timing]
    dict with setup {}
    set ports [macro_ports $netlist]
    set helpers [helpers]

    # one run folder with the kit's set-up and one thread
    file mkdir $dir
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    fileutil::writeFile [file join $dir .spiceinit] "[string trimright $init]\nset num_threads=1\n"
    file delete [file join $dir timing.log]
    fileutil::writeFile [file join $dir timing.cir] [deck $header $vdd $netlist $ports $helpers]

    # simulate and judge
    progress "$cell at $corner from $netlist in $dir"
    set start [clock seconds]
    set log [file join $dir timing.log]
    if {[catch {gate_charge::simulate [list timing $dir] timing} message]} {
        error "$message, see $log"
    }
    progress "ngspice took [expr {[clock seconds] - $start}] s"
    if {[catch {read_log [fileutil::cat $log]} values]} {
        error "$values, see $log"
    }

    # Show what a refused run measured, so that the refusal can be weighed;
    # none of it goes to standard output.
    if {[catch {figures $values $vdd} figures]} {
        if {![catch {figures $values $vdd 0} measured]} {
            progress [format "refused run: eval_ns %.3f at input %d, highest low rail %.4f V (%s)" \
                [dict get $measured eval_ns] [dict get $measured worst_input] \
                [dict get $measured low_rail_v] [dict get $measured low_rail_at]]
        }
        error "$figures, see $log"
    }

    # report
    puts [conditions $corner $vdd $temp $netlist]
    puts [format "eval_ns = %.3f" [dict get $figures eval_ns]]
    puts "worst_input = [dict get $figures worst_input]"
    puts [format "low_rail_v = %.4f" [dict get $figures low_rail_v]]
    puts "# the highest low rail is [dict get $figures low_rail_at]"
    foreach {input time} [dict get $figures times] {
        puts [format "eval_input%d_ns = %.3f" $input $time]
    }
}

source [file join $timing::root benches sizing_extracted run.tcl]

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {timing::main $argv} message]} {
        puts stderr "timing: $message"
        exit 1
    }
}
