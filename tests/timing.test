# Macro timing bench tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases timing]
set scratch [file normalize [file join build tests timing]]
file delete -force $scratch
file mkdir $scratch

source [file join $root benches timing.tcl]
proc timing::progress {text} {
    puts "    $text"
}
proc gate_charge::progress {text} {
    puts "    $text"
}

# Outcome of a script: ok and the result, or error and the message
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# Measurements of a planted log
proc planted {name} {
    timing::read_log [fileutil::cat [file join $::cases $name]]
}

# Worst input and time of a run, the time to 3 places
proc worst_of {values {vdd 1.08}} {
    set figures [timing::figures $values $vdd]
    list [dict get $figures worst_input] [format %.3f [dict get $figures eval_ns]]
}

# Values of the good log with one output of one cycle rising later
proc slowed {values cycle out ns} {
    set rise [expr {[dict get $values clk_$cycle] + $ns * 1e-9}]
    dict set values ${out}_rise_$cycle $rise
    return $values
}

# Run main with the sign-off's variables set, and clear them after
proc signoff_outcome {netlist} {
    array set ::env [list SIGNOFF_HEADER [file join $::cases good.log] SIGNOFF_CORNER ss \
        SIGNOFF_VDD 1.08 SIGNOFF_TEMP 125 SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $::scratch signoff]]
    set result [outcome {timing::main {}}]
    foreach name {HEADER CORNER VDD TEMP NETLIST DIR} {
        unset ::env(SIGNOFF_$name)
    }
    return $result
}

puts "netlists"

test timing-1.1 {a missing netlist fails, naming it} -body {
    outcome {timing::main [list -corner ss -netlist [file join $cases none.spice] -dir [file join $scratch run]]}
} -result [list error "no netlist [file join $cases none.spice]"]

test timing-1.2 {a garbled netlist fails, naming it} -body {
    outcome {timing::main [list -corner ss -netlist [file join $cases garbled.spice] -dir [file join $scratch run]]}
} -result [list error "the netlist [file join $cases garbled.spice] holds no subcircuit fisbox_sbox4"]

test timing-1.3 {a macro without one of its pins fails, naming the pin} -body {
    outcome {timing::macro_ports [file join $cases nopin.spice]}
} -result [list error "the netlist [file join $cases nopin.spice]: fisbox_sbox4 has no pin X3_N"]

test timing-1.4 {a missing netlist of the drivers fails and says how to make it} -body {
    set timing::extracted [file join $scratch empty]
    outcome {timing::main [list -corner ss -netlist [file join $cases reordered.spice] -dir [file join $scratch run]]}
} -cleanup {
    set timing::extracted [file join $root build extracted]
} -result [list error "no extracted netlist [file join $scratch empty fisbox_and2_1.spice] (run signoff extract signoff/fisbox.toml fisbox_and2_1 fisbox_clkbuf_4)"]

test timing-1.5 {in the sign-off the netlist comes from SIGNOFF_NETLIST} -body {
    signoff_outcome [file join $scratch none.spice]
} -result [list error "no netlist [file join $scratch none.spice]"]

test timing-1.6 {an unknown corner fails} -body {
    outcome {timing::main {-corner nokit}}
} -result {error {unknown corner 'nokit', expected one of tt, ss}}

test timing-1.7 {an unknown option fails with the usage} -body {
    outcome {timing::main {-cell fisbox_and2_1}}
} -result {error {usage: timing.tcl ?-corner tt|ss? ?-netlist FILE? ?-dir DIR?}}

test timing-1.8 {a run that ngspice refuses fails, naming its log} -body {
    set timing::extracted [file join $cases extracted]
    set run [file join $scratch refused]
    list {*}[outcome {timing::main [list -corner tt -netlist [file join $cases unknown_cell.spice] -dir $run]}] \
        [file isfile [file join $run .spiceinit]]
} -cleanup {
    set timing::extracted [file join $root build extracted]
} -match glob -result [list error "ngspice failed for timing (*), see [file join $scratch refused timing.log]" 1]

# Stand in for ngspice with a planted log
proc planted_run {name} {
    set ::planted_log $name
    rename gate_charge::simulate gate_charge::simulate_ngspice
    proc gate_charge::simulate {runs {deck charge}} {
        foreach {run dir} $runs {
            file copy -force [file join $::cases $::planted_log] [file join $dir $deck.log]
        }
    }
}

proc ngspice_back {} {
    rename gate_charge::simulate {}
    rename gate_charge::simulate_ngspice gate_charge::simulate
}

test timing-1.9 {a complete run prints its conditions and figures} -setup {
    set timing::extracted [file join $cases extracted]
    planted_run good.log
} -body {
    timing::main [list -corner ss -netlist [file join $cases reordered.spice] -dir [file join $scratch planted]]
} -cleanup {
    ngspice_back
    set timing::extracted [file join $root build extracted]
} -match glob -output "*\n# fisbox_sbox4 from tests/cases/timing/reordered.spice at ss, VDD 1.08 V, 125 C\n*\neval_ns = 1.230\nworst_input = 9\nlow_rail_v = 0.0160\n# the highest low rail is Y3 at input 1\neval_input0_ns = 1.170\n*eval_input15_ns = 1.206\n"

test timing-1.10 {a refused run prints no figures and fails, naming its log} -setup {
    set timing::extracted [file join $cases extracted]
    planted_run late.log
} -body {
    outcome {timing::main [list -corner ss -netlist [file join $cases reordered.spice] -dir [file join $scratch planted]]}
} -cleanup {
    ngspice_back
    set timing::extracted [file join $root build extracted]
} -match glob -output "*refused run: eval_ns 7.030 at input 6,*" \
    -result [list error "output Y2: no rail rose in cycle 7 (input 6) before CLK fell, Y2 expected, see [file join $scratch planted timing.log]"]

puts "deck"

set helpers [dict create fisbox_and2_1 {and.spice {Q Q_N A A_N B B_N CLK VDD VSS}} \
    fisbox_clkbuf_4 {clkbuf.spice {X A VDD VSS}}]
set reordered [timing::macro_ports [file join $cases reordered.spice]]
set deck [split [timing::deck "* header" 1.08 macro.spice $reordered $helpers] \n]

test timing-2.1 {the macro's pins follow its netlist's order, CLK from the ideal source} -body {
    lsearch -inline -glob $deck Xsbox*
} -result {Xsbox clk vdd 0 x3 x3_n x2 x2_n x1 x1_n x0 x0_n y3 y3_n y2 y2_n y1 y1_n y0 y0_n fisbox_sbox4}

test timing-2.2 {the port drivers are clocked from the buffer on the same source} -body {
    list [lsearch -inline -glob $deck Xclkd*] [lsearch -inline -glob $deck Xdrive_x1*]
} -result {{Xclkd clk_drive clk vdd 0 fisbox_clkbuf_4} {Xdrive_x1 x1 x1_n in_x1 in_x1_n rz 0 clk_drive vdd 0 fisbox_and2_1}}

test timing-2.3 {each output pair loads the A pin of an AND} -body {
    lsearch -all -inline -glob $deck Xload_*
} -result {{Xload_y0 load_y0 load_y0_n y0 y0_n rz 0 rz vload 0 fisbox_and2_1} {Xload_y1 load_y1 load_y1_n y1 y1_n rz 0 rz vload 0 fisbox_and2_1} {Xload_y2 load_y2 load_y2_n y2 y2_n rz 0 rz vload 0 fisbox_and2_1} {Xload_y3 load_y3 load_y3_n y3 y3_n rz 0 rz vload 0 fisbox_and2_1}}

test timing-2.4 {one transient at a 5 ps step, one thread, every output measured in every cycle} -body {
    list [lsearch -inline -glob $deck tran*] [lsearch -inline -glob $deck set*] \
        [llength [lsearch -all -glob $deck {meas tran *}]]
} -result {{tran 5p 103.0000n 0 5p} {set num_threads=1} 144}

test timing-2.5 {input 6 in cycle 7: Y2 must rise and Y2_N stay low, within the cycle} -body {
    lsearch -all -inline -glob $deck {meas tran y2_*_7 *}
} -result {{meas tran y2_rise_7 when v(y2)=0.54 rise=1 td=43.0000n} {meas tran y2_stray_7 max v(y2_n) from=43.0000n to=47.0000n}}

puts "measurements"

test timing-3.1 {a complete log gives the worst input, its time and the highest low rail} -body {
    set figures [timing::figures [planted good.log] 1.08]
    list [dict get $figures worst_input] [format %.3f [dict get $figures eval_ns]] \
        [format %.4f [dict get $figures low_rail_v]] [dict get $figures low_rail_at] \
        [llength [dict get $figures times]]
} -result {9 1.230 0.0160 {Y3 at input 1} 32}

test timing-3.2 {an output whose rail rises only after CLK fell fails, naming it and the cycle} -body {
    outcome {timing::figures [planted late.log] 1.08}
} -result {error {output Y2: no rail rose in cycle 7 (input 6) before CLK fell, Y2 expected}}

test timing-3.3 {an output whose rail never rises fails, naming it and the cycle} -body {
    outcome {planted failed.log}
} -result {error {output Y1: no rail rose in cycle 16 (input 15)}}

test timing-3.4 {an aborted transient fails} -body {
    outcome {planted aborted.log}
} -result {error {ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 4.40312e-08, timestep = 1.25e-22: trouble with node "y2"}}

test timing-3.5 {a garbled measurement fails, naming it} -body {
    set text [string map {5.623200e-08 5.62x3200e-08} [fileutil::cat [file join $cases good.log]]]
    outcome {timing::read_log $text}
} -result {error {ngspice log: measurement y0_rise_9 is not a number: '5.62x3200e-08'}}

test timing-3.6 {a missing measurement fails, naming it} -body {
    set text [regsub -line {^y3_stray_12 .*$} [fileutil::cat [file join $cases good.log]] {}]
    outcome {timing::read_log $text}
} -result {error {ngspice log: no measurement y3_stray_12 in the ngspice output}}

test timing-3.7 {an ngspice error line fails the run} -body {
    set text "Error: unknown subckt: xsbox fisbox_nokit\n[fileutil::cat [file join $cases good.log]]"
    outcome {timing::read_log $text}
} -result {error {ngspice failed: Error: unknown subckt: xsbox fisbox_nokit}}

test timing-3.8 {the sign-off's run gives the corner, header, netlist and folder} -body {
    set header [file join $scratch header.spice]
    file mkdir $scratch
    fileutil::writeFile $header "* header\n"
    array set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_CORNER ss SIGNOFF_VDD 1.08 SIGNOFF_TEMP 125 \
        SIGNOFF_NETLIST /nowhere/fisbox_sbox4.spice SIGNOFF_DIR /nowhere/run]
    set setup [timing::run_setup "" "" "" timing]
    unset ::env(SIGNOFF_DIR)
    set missing [outcome {timing::run_setup "" "" "" timing}]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env [array get saved]
    list [dict get $setup corner] [dict get $setup vdd] [dict get $setup temp] [dict get $setup dir] $missing
} -result {ss 1.08 125 /nowhere/run {error {the sign-off run set SIGNOFF_HEADER but not SIGNOFF_DIR}}}

test timing-3.9 {outside the sign-off the corner's figures and build/ are used} -body {
    set setup [timing::run_setup tt "" "" charge]
    list [dict get $setup vdd] [file tail [file dirname [dict get $setup dir]]] [file tail [dict get $setup netlist]]
} -result {1.2 charge fisbox_sbox4.spice}

puts "worst input"

set good [planted good.log]

test timing-4.1 {the slower of two inputs is the worst, the later one slower} -body {
    worst_of [slowed [slowed $good 4 y0 1.5] 13 y3 1.6]
} -result {12 1.600}

test timing-4.2 {the slower of two inputs is the worst, the earlier one slower} -body {
    worst_of [slowed [slowed $good 4 y0 1.6] 13 y3 1.5]
} -result {3 1.600}

test timing-4.3 {the last output of a cycle sets its time, whichever output it is} -body {
    list [worst_of [slowed [slowed $good 4 y0 1.6] 4 y3 1.7]] [worst_of [slowed [slowed $good 4 y0 1.7] 4 y3 1.6]]
} -result {{3 1.700} {3 1.700}}

puts "low rail"

test timing-5.1 {a low rail just under 10 % of VDD passes} -body {
    dict set good y3_stray_5 0.1079
    format %.4f [dict get [timing::figures $good 1.08] low_rail_v]
} -result 0.1079

test timing-5.2 {a low rail just past 10 % of VDD fails, naming it and the cycle} -body {
    dict set good y3_stray_5 0.1081
    outcome {timing::figures $good 1.08}
} -result {error {cycle 5 (input 4): Y3, which must stay low, reached 0.1081 V, not under 10 % of VDD}}

test timing-5.3 {a refused run still gives its figures when they are not judged} -body {
    dict set good y3_stray_5 0.1081
    set figures [timing::figures $good 1.08 0]
    list [format %.4f [dict get $figures low_rail_v]] [dict get $figures low_rail_at] [dict get $figures worst_input]
} -result {0.1081 {Y3 at input 4} 9}

test timing-5.4 {the limit follows VDD} -body {
    dict set good y3_stray_5 0.1081
    format %.4f [dict get [timing::figures $good 1.2] low_rail_v]
} -result 0.1081

file delete -force $scratch
cleanupTests
