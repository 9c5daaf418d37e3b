#!/usr/bin/env tclsh
# Clock driver bench

package require Tcl 8.6
package require fileutil

namespace eval clkbuf {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # load: CLK pins of extracted AND gates and the CLK wire, 1 fF a gate
    variable loads 16
    variable wire_per_gate 1.0

    # input edges in ns, and the largest difference of the output rise and
    # fall, in % of the slower
    variable edge 0.06
    variable period 8.0
    variable limit 10.0

    variable names {rise fall delay_rise delay_fall}
}

proc clkbuf::progress {text} {
    puts stderr $text
    flush stderr
}

# Deck of the extracted driver on the CLK pins of the extracted ANDs
proc clkbuf::deck {header netlists loads wire_ff vdd} {
    variable edge
    variable period
    set driver [dict get $netlists fisbox_clkbuf_4]
    set gate [dict get $netlists fisbox_and2_1]
    set lines [list "* fisbox_clkbuf_4 on $loads CLK pins" $header \
        ".include [file normalize $driver]" ".include [file normalize $gate]" \
        "VDD vdd 0 $vdd" \
        [format "VA a 0 PULSE(0 %s 1n %sn %sn %sn %sn)" $vdd $edge $edge \
            [expr {$period / 2 - $edge}] $period]]
    lappend lines [gate_charge::instance driver fisbox_clkbuf_4 \
        [gate_charge::ports $driver fisbox_clkbuf_4] {X x A a VDD vdd VSS 0}]
    set pins [gate_charge::ports $gate fisbox_and2_1]
    for {set index 0} {$index < $loads} {incr index} {
        lappend lines [gate_charge::instance load$index fisbox_and2_1 $pins \
            [dict create Q q$index Q_N qn$index A 0 A_N vdd B 0 B_N vdd CLK x VDD vdd VSS 0]]
    }
    lappend lines [format "CW x 0 %.4ff" $wire_ff]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set half [expr {0.5 * $vdd}]
    lappend lines ".control" "set num_threads=1" \
        [format "tran 1p %sn" [expr {1 + 2 * $period}]] \
        "meas tran rise trig v(x) val=$low rise=2 targ v(x) val=$high rise=2" \
        "meas tran fall trig v(x) val=$high fall=2 targ v(x) val=$low fall=2" \
        "meas tran delay_rise trig v(a) val=$half rise=2 targ v(x) val=$half rise=2" \
        "meas tran delay_fall trig v(a) val=$half fall=2 targ v(x) val=$half fall=2" \
        "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Measurements of one log in ps; every one must be a number
proc clkbuf::read_log {text} {
    variable names
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s*(\S+)} $line -> name value] && $name in $names} {
            if {![string is double -strict $value]} {
                error "measurement $name is not a number: '$value'"
            }
            dict set values $name [expr {$value * 1e12}]
        } elseif {[regexp {^\s*meas\s+tran\s+(\w+)\s.*failed!} $line -> name] && $name in $names} {
            error "ngspice could not measure $name"
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no measurement $name in the ngspice output"
        }
    }
    return $values
}

# Difference of rise and fall in % of the slower, and whether it is in the limit
proc clkbuf::mismatch {rise fall} {
    variable limit
    set slower [expr {max($rise, $fall)}]
    if {$slower <= 0} {
        error "rise and fall must be positive, not $rise and $fall ps"
    }
    set percent [expr {100.0 * abs($rise - $fall) / $slower}]
    return [list $percent [expr {$percent <= $limit}]]
}

proc clkbuf::main {argv} {
    variable loads
    variable wire_per_gate
    variable limit
    set usage "usage: clkbuf.tcl ?-corner tt|ss? ?-dir FOLDER? ?-netlists FOLDER?"
    set corner tt
    set dir [file join $::clkbuf::root build clkbuf]
    set netlists [file join $::clkbuf::root build extracted]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {-corner -dir -netlists} || ![llength $argv]} {
            error $usage
        }
        set argv [lassign $argv value]
        set [string range $word 1 end] $value
    }
    set header [gate_charge::header $corner]
    set vdd [dict get $gate_charge::corners $corner vdd]
    set paths {}
    foreach cell {fisbox_clkbuf_4 fisbox_and2_1} {
        set path [file join $netlists $cell.spice]
        if {![file isfile $path]} {
            error "no netlist $path"
        }
        dict set paths $cell $path
    }

    # one run folder with the kit's set-up and one thread
    set run [file join $dir $corner]
    file delete -force $run
    file mkdir $run
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    fileutil::writeFile [file join $run .spiceinit] "[string trimright $init]\nset num_threads=1\n"
    set wire_ff [expr {$loads * $wire_per_gate}]
    fileutil::writeFile [file join $run deck.cir] [deck $header $paths $loads $wire_ff $vdd]
    progress "clock driver on $loads CLK pins and $wire_ff fF at $corner in $run"
    gate_charge::simulate [list $corner $run] deck

    # report and judge
    set values [read_log [fileutil::cat [file join $run deck.log]]]
    lassign [mismatch [dict get $values rise] [dict get $values fall]] percent within
    puts "corner = $corner"
    puts "loads = $loads"
    puts [format "wire_ff = %.1f" $wire_ff]
    foreach name {rise fall delay_rise delay_fall} {
        puts [format "%s_ps = %.1f" $name [dict get $values $name]]
    }
    puts [format "mismatch_pct = %.2f" $percent]
    if {!$within} {
        error [format "rise %.1f ps and fall %.1f ps differ by %.2f %%, over %.0f %%" \
            [dict get $values rise] [dict get $values fall] $percent $limit]
    }
}

source [file join $clkbuf::root benches gate_charge.tcl]

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clkbuf::main $argv} message]} {
        puts stderr "clkbuf: $message"
        exit 1
    }
}
