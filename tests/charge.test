# Macro charge bench tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases charge]
set scratch [file normalize [file join build tests charge]]
file delete -force $scratch
file mkdir $scratch

source [file join $root benches charge_hand.tcl]
proc charge::progress {text} {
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

# Cycle charges from totals in fC
proc charges {totals} {
    lmap total $totals {list 0 0 [expr {$total * 1e-15}]}
}

# Sixteen totals of 100 fC with some of them changed, by index
proc totals {args} {
    set totals [lrepeat 16 100.0]
    foreach {index total} $args {
        lset totals $index $total
    }
    return $totals
}

# Sixteen totals, half of them 100 fC plus a step and half minus it
proc split_totals {step} {
    concat [lrepeat 8 [expr {100.0 + $step}]] [lrepeat 8 [expr {100.0 - $step}]]
}

proc spread {totals} {
    format %.4f [gate_charge::spread_pct [charges $totals]]
}

proc deviation {totals} {
    format %.4f [charge::deviation_pct [charges $totals]]
}

# Measurements of a planted log
proc planted {name} {
    charge::read_log [fileutil::cat [file join $::cases $name]]
}

# Stand in for ngspice with a planted log, or with a text
proc planted_run {name {text ""}} {
    set ::planted_log $name
    set ::planted_text $text
    rename gate_charge::simulate gate_charge::simulate_ngspice
    proc gate_charge::simulate {runs {deck charge}} {
        foreach {run dir} $runs {
            if {$::planted_text ne ""} {
                fileutil::writeFile [file join $dir $deck.log] $::planted_text
            } else {
                file copy -force [file join $::cases $::planted_log] [file join $dir $deck.log]
            }
        }
    }
    set timing::extracted [file join $::cases extracted]
}

proc ngspice_back {} {
    rename gate_charge::simulate {}
    rename gate_charge::simulate_ngspice gate_charge::simulate
    set timing::extracted [file join $::root build extracted]
}

# Run main with the sign-off's variables set, and clear them after
proc signoff_outcome {netlist} {
    array set ::env [list SIGNOFF_HEADER [file join $::cases good.log] SIGNOFF_CORNER tt \
        SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25 SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $::scratch signoff]]
    set result [outcome {charge::main {}}]
    foreach name {HEADER CORNER VDD TEMP NETLIST DIR} {
        unset ::env(SIGNOFF_$name)
    }
    return $result
}

puts "spread and deviation by hand"

# 14 cycles of 100 fC, one of 101 and one of 99: (101 - 99) / 101 = 1.9802 %.
# The mean is 100 fC and the squares sum to 1 + 1 = 2 fC^2, so the standard
# deviation is sqrt(2 / 16) = 0.35355 fC, 0.3536 % of the mean.
test charge-1.1 {the largest cycle first and the smallest last} -body {
    set totals [totals 0 101.0 15 99.0]
    list [spread $totals] [deviation $totals] [format %.3f [gate_charge::mean_fc [charges $totals]]]
} -result {1.9802 0.3536 100.000}

test charge-1.2 {the smallest cycle first and the largest last} -body {
    set totals [totals 0 99.0 15 101.0]
    list [spread $totals] [deviation $totals]
} -result {1.9802 0.3536}

# (100 - 98.99) / 100 = 1.01 % and (100 - 99.01) / 100 = 0.99 %
test charge-1.3 {a spread just over and just under the 1.0 % of charge_ned} -body {
    list [spread [totals 4 98.99]] [spread [totals 4 99.01]]
} -result {1.0100 0.9900}

# Eight cycles 0.251 fC over 100 fC and eight under it deviate by exactly
# 0.251 fC, 0.251 % of the mean, and likewise for 0.249 fC.
test charge-1.4 {a deviation just over and just under the 0.25 % of charge_nsd} -body {
    list [deviation [split_totals 0.251]] [deviation [split_totals 0.249]]
} -result {0.2510 0.2490}

test charge-1.5 {equal cycles spread and deviate by nothing} -body {
    list [spread [totals]] [deviation [totals]]
} -result {0.0000 0.0000}

test charge-1.6 {no cycles fail} -body {
    outcome {charge::deviation_pct {}}
} -result {error {no cycle charges}}

test charge-1.7 {a mean that is not positive fails} -body {
    outcome {charge::deviation_pct [charges {0.0 0.0}]}
} -result {error {the mean cycle charge is not positive: 0.0}}

test charge-1.8 {each cycle's charge goes to its own input} -body {
    set values {}
    foreach {cycle input} [charge::measured] {
        dict set values q_sbox_$cycle [expr {-(400 + $input) * 1e-15}]
    }
    dict set values q_sbox_7 -5e-13
    set inputs [dict get [charge::figures $values] inputs]
    list [dict keys $inputs] [format %.1f [dict get $inputs 6]] [format %.1f [dict get $inputs 15]]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 500.0 415.0}

puts "deck"

set ports {CLK VDD VSS X3 X3_N X2 X2_N X1 X1_N X0 X0_N Y3 Y3_N Y2 Y2_N Y1 Y1_N Y0 Y0_N}
set helpers [dict create fisbox_and2_1 {and.spice {Q Q_N A A_N B B_N CLK VDD VSS}} \
    fisbox_clkbuf_4 {clkbuf.spice {X A VDD VSS}}]
set deck [split [charge::deck "* header" 1.2 macro.spice $ports $helpers] \n]

test charge-2.1 {the macro's VDD pin alone is on its own source, in the netlist's pin order} -body {
    list [lindex $deck 0] [lsearch -inline -glob $deck Xsbox*] [lsearch -all -inline -glob $deck {V* vsbox *}] \
        [lsearch -inline -glob $deck {VDD *}]
} -result {{* fisbox_sbox4 charge} {Xsbox clk vsbox 0 x3 x3_n x2 x2_n x1 x1_n x0 x0_n y3 y3_n y2 y2_n y1 y1_n y0 y0_n fisbox_sbox4} {{VSBOX vsbox 0 1.2}} {VDD vdd 0 1.2}}

test charge-2.2 {the drivers and the loads stay on their own supplies} -body {
    list [lsearch -inline -glob $deck Xclkd*] [lsearch -inline -glob $deck Xdrive_x2*] [lsearch -inline -glob $deck Xload_y3*]
} -result {{Xclkd clk_drive clk vdd 0 fisbox_clkbuf_4} {Xdrive_x2 x2 x2_n in_x2 in_x2_n rz 0 clk_drive vdd 0 fisbox_and2_1} {Xload_y3 load_y3 load_y3_n y3 y3_n rz 0 rz vload 0 fisbox_and2_1}}

test charge-2.3 {one transient at a 5 ps step, one thread, and no delay measurement} -body {
    list [lsearch -inline -glob $deck tran*] [lsearch -inline -glob $deck set*] \
        [llength [lsearch -all -glob $deck {meas tran *}]] [llength [lsearch -all -glob $deck {* when *}]]
} -result {{tran 5p 103.0000n 0 5p} {set num_threads=1} 80 0}

test charge-2.4 {input 6 in cycle 7: the whole cycle integrated, and Y2 expected to rise} -body {
    lsearch -all -inline -glob $deck {meas tran *_7 *}
} -result {{meas tran q_sbox_7 integ i(VSBOX) from=43.0000n to=49.0000n} {meas tran y0_top_7 max v(y0_n) from=43.0000n to=47.0000n} {meas tran y1_top_7 max v(y1) from=43.0000n to=47.0000n} {meas tran y2_top_7 max v(y2) from=43.0000n to=47.0000n} {meas tran y3_top_7 max v(y3) from=43.0000n to=47.0000n}}

test charge-2.5 {the last cycle ends at the end of the transient} -body {
    lsearch -inline -glob $deck {meas tran q_sbox_16 *}
} -result {meas tran q_sbox_16 integ i(VSBOX) from=97.0000n to=103.0000n}

test charge-2.6 {a macro without a VDD pin fails} -body {
    outcome {charge::deck "* header" 1.2 macro.spice [lsearch -all -inline -not -exact $ports VDD] $helpers}
} -result {error {the macro's VDD pin is not on vdd in the timing deck}}

puts "ngspice logs"

test charge-3.1 {a complete log gives the figures of the 16 cycle integrals} -body {
    set figures [charge::figures [planted good.log]]
    list {*}[lmap name {ned_pct nsd_pct mean_fc} {format %.4f [dict get $figures $name]}] \
        [format %.3f [dict get $figures inputs 0]] [format %.3f [dict get $figures inputs 13]]
} -result {0.3568 0.0969 470.8077 471.054 469.760}

test charge-3.2 {a log without one integral fails, naming it} -body {
    set text [regsub -line {^q_sbox_12 .*$} [fileutil::cat [file join $cases good.log]] {}]
    outcome {charge::read_log $text}
} -result {error {ngspice log: no measurement q_sbox_12 in the ngspice output}}

test charge-3.3 {an integral that does not read as a number fails, naming it} -body {
    set text [string map {-4.71113e-13 -4.71x13e-13} [fileutil::cat [file join $cases good.log]]]
    outcome {charge::read_log $text}
} -result {error {ngspice log: measurement q_sbox_5 is not a number: '-4.71x13e-13'}}

test charge-3.4 {an integral that ngspice could not take fails} -body {
    set text [regsub -line {^q_sbox_3 .*$} [fileutil::cat [file join $cases good.log]] \
        {Error: measure  q_sbox_3  integ : out of interval}]
    outcome {charge::read_log $text}
} -result {error {ngspice failed: Error: measure  q_sbox_3  integ : out of interval}}

test charge-3.5 {an aborted transient fails} -body {
    set text [string map {"No. of Data Rows" "doAnalyses: TRAN:  Timestep too small; time = 4.4e-08\nNo. of Data Rows"} \
        [fileutil::cat [file join $cases good.log]]]
    outcome {charge::read_log $text}
} -result {error {ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 4.4e-08}}

test charge-3.6 {an empty log fails, naming the first integral} -body {
    outcome {charge::read_log ""}
} -result {error {ngspice log: no measurement q_sbox_1 in the ngspice output}}

test charge-3.7 {an output level just under half of VDD is reported, one just over is not} -body {
    set values [planted good.log]
    dict set values y1_top_4 0.599
    dict set values y3_top_9 0.601
    charge::silent $values 1.2
} -result {{cycle 4 (input 3): Y1 did not rise}}

# The log is of the bench on the extracted macro at tt with the NMOS of T1
# between com and xb (gate X3_N) removed, so that T1 never fires while X3 is
# low and the outputs that follow it stay low.
test charge-3.8 {a log in which outputs never rise still gives the charge figures} -body {
    set values [planted missing_pulldown.log]
    set figures [charge::figures $values]
    list [expr {[dict get $figures ned_pct] > 1.0}] [expr {[dict get $figures nsd_pct] > 0.25}] \
        [llength [charge::silent $values 1.2]] [lindex [charge::silent $values 1.2] 0]
} -result {1 1 24 {cycle 1 (input 0): Y0_N did not rise}}

puts "runs"

test charge-4.1 {a missing netlist fails, naming it} -body {
    outcome {charge::main [list -corner tt -netlist [file join $cases none.spice] -dir [file join $scratch run]]}
} -result [list error "no netlist [file join $cases none.spice]"]

test charge-4.2 {a garbled netlist fails, naming it} -body {
    outcome {charge::main [list -corner tt -netlist [file join $cases garbled.spice] -dir [file join $scratch run]]}
} -result [list error "the netlist [file join $cases garbled.spice] holds no subcircuit fisbox_sbox4"]

test charge-4.3 {in the sign-off the netlist comes from SIGNOFF_NETLIST} -body {
    signoff_outcome [file join $scratch none.spice]
} -result [list error "no netlist [file join $scratch none.spice]"]

test charge-4.4 {an unknown corner fails} -body {
    outcome {charge::main {-corner nokit}}
} -result {error {unknown corner 'nokit', expected one of tt, ss}}

test charge-4.5 {an unknown option fails with the usage} -body {
    outcome {charge::main {-input 3}}
} -result {error {usage: charge.tcl ?-corner tt|ss? ?-netlist FILE? ?-extracted DIR? ?-arrival together|PORT:PS? ?-dir DIR?}}

test charge-4.6 {a run that ngspice refuses fails, naming its log} -setup {
    set timing::extracted [file join $cases extracted]
} -body {
    set run [file join $scratch refused]
    list {*}[outcome {charge::main [list -corner tt -netlist [file join $cases unknown_cell.spice] -dir $run]}] \
        [file isfile [file join $run .spiceinit]]
} -cleanup {
    set timing::extracted [file join $root build extracted]
} -match glob -result [list error "ngspice failed for charge (*), see [file join $scratch refused charge.log]" 1]

test charge-4.7 {a complete run prints its conditions, figures and each input's charge} -setup {
    planted_run good.log
} -body {
    charge::main [list -corner tt -netlist [file join $cases reordered.spice] -dir [file join $scratch planted]]
} -cleanup {
    ngspice_back
} -match glob -output "*# fisbox_sbox4 from tests/cases/charge/reordered.spice at tt, VDD 1.2 V, 25 C\n*\nned_pct = 0.3568\nnsd_pct = 0.0969\nmean_fc = 470.8077\n# every output rose in every cycle\ncharge_input0_fc = 471.054\n*charge_input15_fc = 470.526\n"

test charge-4.8 {a run whose outputs never rise gives its figures and names the outputs} -setup {
    planted_run missing_pulldown.log
} -body {
    list {*}[outcome {charge::main [list -corner tt -netlist [file join $cases reordered.spice] -dir [file join $scratch planted]]}]
} -cleanup {
    ngspice_back
} -match glob -output "*\nned_pct = 49.5092\nnsd_pct = 32.4851\nmean_fc = 354.8056\n# 24 outputs did not rise\n# cycle 1 (input 0): Y0_N did not rise\n*\n# cycle 8 (input 7): Y3 did not rise\ncharge_input0_fc = 247.334\n*charge_input15_fc = 470.278\n" \
    -result {ok {}}

test charge-4.9 {a run whose log lacks an integral fails, naming the log} -setup {
    planted_run "" [regsub -line {^q_sbox_16 .*$} [fileutil::cat [file join $cases good.log]] {}]
} -body {
    outcome {charge::main [list -corner tt -netlist [file join $cases reordered.spice] -dir [file join $scratch planted]]}
} -cleanup {
    ngspice_back
} -result [list error "ngspice log: no measurement q_sbox_16 in the ngspice output, see [file join $scratch planted charge.log]"]

puts "one cycle against a hand sum"

# Extract the macro and the port drivers as the sign-off does
set extracted [file join $scratch extracted]
file mkdir $extracted
if {[catch {exec signoff extract -j 1 signoff/fisbox.toml fisbox_sbox4 fisbox_and2_1 fisbox_clkbuf_4 \
        --out [file join $scratch extract_log] --to $extracted 2>@1} message]} {
    puts "    signoff extract failed: $message"
}
set netlist [file join $extracted fisbox_sbox4.spice]

# Parsed macro and load, with every device 1 fF/um and every follower level 0.7 V
proc parsed {} {
    list [gate_charge_hand::read_netlist $::netlist fisbox_sbox4] \
        [gate_charge_hand::read_netlist [file join $::extracted fisbox_and2_1.spice] fisbox_and2_1]
}
set unit [dict create per_um {gate_n 1.0 gate_p 1.0 drain_n 1.0 drain_p 1.0} \
    levels {0.5 0.7 1 0.7 2 0.7 4 0.7 8 0.7}]

test charge-5.1 {the macro's clock stages, rails and equalised DPDN outputs are found} -body {
    set structure [charge_hand::structure [lindex [parsed] 0]]
    list [dict get $structure clock] [llength [dict keys [dict get $structure rails]]] \
        [dict get $structure rails y2_n] [llength [dict get $structure dpdn]] \
        [lsort -unique [dict values [dict get $structure dpdn]]]
} -result {{xuclk_y1 clki} 16 {Y2_N xuy2_out_n} 16 1.42}

test charge-5.2 {input 6 raises T1_N, T2, Y3, Y2, T3, Y1, T4 and Y0_N} -body {
    lassign [parsed] macro load
    set parts [charge_hand::estimate $macro [charge_hand::structure $macro] $load $unit 1.2 6]
    lmap part $parts {
        if {[lindex $part 0] ne "rail"} continue
        lindex $part 1
    }
} -result {t1_n t2 Y3 Y2 t3 Y1 t4 Y0_N}

test charge-5.3 {a Y rail carries the A pin of its load, a T rail nothing more} -body {
    lassign [parsed] macro load
    set parts [charge_hand::estimate $macro [charge_hand::structure $macro] $load $unit 1.2 6]
    set rails {}
    foreach part $parts {
        lassign $part group node capacitance
        dict set rails $node $capacitance
    }
    set per_um [dict get $unit per_um]
    list [format %.3f [expr {[dict get $rails Y0_N] - [charge_hand::node_ff $macro $per_um Y0_N]}]] \
        [format %.3f [charge_hand::node_ff $load $per_um A_N]] \
        [format %.3f [expr {[dict get $rails t2] - [charge_hand::node_ff $macro $per_um t2]}]]
} -match regexp -result {^([0-9.]+) \1 0\.000$}

test charge-5.4 {a netlist without an inverter on CLK fails} -body {
    outcome {charge_hand::structure [gate_charge_hand::read_netlist [file join $cases noclock.spice] noclock]}
} -result {error {no inverter on CLK}}

# Hand sum of input 0 at tt on the layout of the first bench runs (fF x V):
#   clock stages   xuclk_y1 9.8 + clki 114.4 = 124.3 fF x 1.2 V = 149.1 fC
#   rising rails   8 rails with the loads' A_N pins on Y0_N to Y3_N,
#                  124.8 fF x 1.2 V = 149.7 fC
#   sense nodes    the 8 that fell, 59.5 fF x 1.2 V = 71.4 fC
#   DPDN outputs   16 nodes, 54.0 fF x 0.79 V (follower level) = 42.5 fC
#   sum            412.7 fC, and the bench's cycle of input 0 is 471.1 fC.
# The sum leaves out the short-circuit current of the clock buffer, the
# sense amplifiers and the inverters, so the bench reads above it; a bench
# that counted half or twice the cycle would fall far outside 1.0 to 1.3.
test charge-5.5 {the bench's cycle of input 0 at tt is 1.0 to 1.3 times the hand sum} -body {
    set dir [file join $scratch hand]
    set timing::extracted $extracted
    gate_charge::simulate [charge_hand::prepare $dir tt $netlist 0]
    lassign [charge_hand::compare $dir tt $netlist 0] figures parts
    puts [format "    hand %.1f fC (clock %.1f, rails %.1f, sense nodes %.1f, DPDN outputs %.1f), bench %.1f fC, ratio %.3f" \
        [dict get $figures hand_fc] [dict get $figures clock_fc] [dict get $figures rail_fc] \
        [dict get $figures sense_fc] [dict get $figures dpdn_fc] [dict get $figures bench_fc] [dict get $figures ratio]]
    expr {[dict get $figures ratio] >= 1.0 && [dict get $figures ratio] <= 1.3}
} -cleanup {
    set timing::extracted [file join $root build extracted]
} -result 1

file delete -force $scratch
cleanupTests
