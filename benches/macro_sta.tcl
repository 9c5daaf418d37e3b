#!/usr/bin/env tclsh
# The macro's Liberty against the timing bench: OpenSTA times the bench's
# netlist (benches/macro_sta.v) from the committed Liberty of the gates, the
# clock driver and the macro, and the latest rise of an output rail after
# CLK is set against the bench's eval_ns, which ngspice measured on the
# extracted macro. It is a second computation of the macro's delays, since
# the sign-off does not simulate the macro's Liberty again.

package require Tcl 8.6
package require fileutil

namespace eval macro_sta {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlist benches/macro_sta.v
    variable top macro_sta
    variable rails {Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N}
    # the bench's ideal clock: 60 ps from 0 to 100 %, so 36 ps from 20 to 80 %
    variable clock_slew 0.036
    # the bench's input rails are set in the precharge, long before CLK
    variable input_delay -3.0
    # the band of OpenSTA's latest output rise over eval_ns; the tables hold
    # the slowest side state of every arc, so OpenSTA may only be later
    variable band {0.95 1.2}
    variable libraries {
        tt {lib/fisbox_tt_1p20V_25C.lib lib/macro/fisbox_sbox4_tt_1p20V_25C.lib}
        ss {lib/fisbox_ss_1p08V_125C.lib lib/macro/fisbox_sbox4_ss_1p08V_125C.lib}
    }
}

# The OpenSTA script that prints every output rail's latest rise
proc macro_sta::script {libs} {
    variable netlist
    variable top
    variable rails
    variable clock_slew
    variable input_delay
    set lines {}
    foreach lib $libs {
        lappend lines "read_liberty [file normalize $lib]"
    }
    lappend lines "read_verilog [file normalize $netlist]" "link_design $top" \
        "create_clock -name clk -period 20" \
        "set_input_delay 0 -clock clk \[get_ports CLK\]" \
        "set_input_delay $input_delay -clock clk \[get_ports {IN* RZ ZERO}\]" \
        "set_input_transition $clock_slew \[all_inputs\]"
    foreach rail $rails {
        lappend lines "puts \"RAIL $rail\"" \
            "report_checks -unconstrained -path_delay max -rise_to \[get_ports $rail\] -digits 4"
    }
    return [join $lines \n]\n
}

# Latest rise of each rail from OpenSTA's report: a dict rail -> ns
proc macro_sta::arrivals {text} {
    variable rails
    set found [dict create]
    set rail ""
    foreach line [split $text \n] {
        if {[regexp {^RAIL (\S+)$} $line -> rail]} {
            continue
        }
        if {[regexp {^\s*([-0-9.]+)\s+data arrival time\s*$} $line -> value]} {
            if {$rail eq ""} {
                error "an arrival time before any rail: '$line'"
            }
            if {[dict exists $found $rail]} {
                error "two arrival times for $rail"
            }
            if {![string is double -strict $value]} {
                error "$rail: arrival '$value' is not a number"
            }
            dict set found $rail $value
        }
        if {[regexp -nocase {^\s*(error|warning)\y} $line]} {
            error "OpenSTA: [string trim $line]"
        }
    }
    foreach rail $rails {
        if {![dict exists $found $rail]} {
            error "OpenSTA gave no arrival time for $rail"
        }
    }
    return $found
}

# The latest rail and its arrival, of a dict rail -> ns
proc macro_sta::latest {arrivals} {
    set worst ""
    set which ""
    dict for {rail value} $arrivals {
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set which $rail
        }
    }
    if {$which eq ""} {
        error "no arrival time"
    }
    return [list $which $worst]
}

# eval_ns of a corner from the timing bench's report
proc macro_sta::bench_eval {text corner} {
    set at ""
    set found ""
    foreach line [split $text \n] {
        if {[regexp {^# fisbox_sbox4 from \S+ at (\S+),} $line -> at]} {
            continue
        }
        if {$at eq $corner && [regexp {^eval_ns = (\S+)$} $line -> value]} {
            if {$found ne ""} {
                error "two eval_ns at $corner in the timing report"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "eval_ns at $corner is '$value'"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        error "the timing report has no eval_ns at $corner"
    }
    return $found
}

# Ratio of OpenSTA's latest rise to eval_ns, within the band or an error
proc macro_sta::judge {sta bench} {
    variable band
    lassign $band low high
    set ratio [expr {double($sta) / $bench}]
    if {$ratio < $low || $ratio > $high} {
        error [format "OpenSTA's %.4f ns is %.3f times the bench's %.4f ns, outside %g to %g" $sta $ratio $bench $low $high]
    }
    return $ratio
}

proc macro_sta::main {argv} {
    variable root
    variable libraries
    set corner ""
    set report benches/timing_results.txt
    set dir ""
    while {[llength $argv]} {
        set argv [lassign $argv word value]
        switch -- $word {
            -corner {set corner $value}
            -timing {set report $value}
            -dir {set dir $value}
            default {error "usage: tclsh benches/macro_sta.tcl -corner tt|ss ?-timing REPORT? ?-dir DIR?"}
        }
    }
    if {![dict exists $libraries $corner]} {
        error "unknown corner '$corner', expected one of [join [dict keys $libraries] {, }]"
    }
    cd $root
    set libs [dict get $libraries $corner]
    foreach lib $libs {
        if {![file isfile $lib]} {
            error "no Liberty $lib"
        }
    }
    if {![file isfile $report]} {
        error "no timing report $report (make timing)"
    }
    set bench [bench_eval [fileutil::cat $report] $corner]
    if {[auto_execok sta] eq ""} {
        error "OpenSTA (sta) is not on the PATH"
    }
    if {$dir eq ""} {
        set dir [file join build macro_sta $corner]
    }
    file delete -force $dir
    file mkdir $dir
    set file [file join $dir sta.tcl]
    fileutil::writeFile $file [script $libs]
    if {[catch {exec sta -no_init -no_splash -exit $file 2>@1} text]} {
        error "OpenSTA failed: $text"
    }
    fileutil::writeFile [file join $dir sta.log] $text
    set arrivals [arrivals $text]
    lassign [latest $arrivals] rail sta
    puts "# OpenSTA on $macro_sta::netlist with [join $libs {, }], at $corner"
    puts "# CLK and every input edge $macro_sta::clock_slew ns (20 to 80 %), the input rails at $macro_sta::input_delay ns"
    dict for {name value} $arrivals {
        puts [format "sta_%s_ns = %.4f" [string tolower $name] $value]
    }
    puts "sta_latest = $rail"
    puts [format "sta_ns = %.4f" $sta]
    puts [format "bench_eval_ns = %.4f" $bench]
    puts [format "ratio = %.3f" [judge $sta $bench]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {macro_sta::main $argv} message]} {
        puts stderr "macro_sta: $message"
        exit 1
    }
}
