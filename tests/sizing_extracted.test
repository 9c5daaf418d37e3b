# Extracted sizing bench tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bpse
configure {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases sizing_extracted]

# Load the bench without running it
source [file join $root benches sizing_extracted run.tcl]

# Measurements of a run in which every gate fires 1 ns after CLK and every
# low rail reaches the given level
proc clean_values {stray} {
    set values {}
    set count [llength [sizing_extracted::cycles]]
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set clk [expr {([sizing_extracted::clock_rise $cycle] + 0.1) * 1e-9}]
        dict set values clk_$cycle $clk
        dict set values clk_slew_$cycle 8e-11
        foreach {out cell a b} $sizing_extracted::sbox {
            dict set values ${out}_rise_$cycle [expr {$clk + 1e-9}]
            dict set values ${out}_stray_$cycle $stray
        }
    }
    return $values
}

# Log text with one line per measurement
proc log_text {values} {
    set lines {}
    dict for {name value} $values {
        lappend lines [format "%-20s=  %s" $name $value]
    }
    return [join $lines \n]
}

puts "equation (1)"

test sbox-0110 {input 0110 gives the values of the sizing chain} -body {
    set values [sizing_extracted::sbox_values 6]
    lmap name {t1 t2 y3 y2 t3 y1 t4 y0} {dict get $values $name}
} -result {0 1 1 1 1 1 1 0}

test sbox-outputs {the outputs follow equation (1) for every input} -body {
    set wrong {}
    for {set x 0} {$x < 16} {incr x} {
        lassign [lmap bit {0 1 2 3} {expr {($x >> $bit) & 1}}] x0 x1 x2 x3
        set y3 [expr {$x1 ^ ($x3 & $x2)}]
        set y2 [expr {$x0 ^ ($x2 & $x1)}]
        set y1 [expr {$x3 ^ ($y3 & $y2)}]
        set y0 [expr {$x2 ^ ($y2 & $y1)}]
        set values [sizing_extracted::sbox_values $x]
        if {[lmap name {y3 y2 y1 y0} {dict get $values $name}] ne [list $y3 $y2 $y1 $y0]} {
            lappend wrong $x
        }
    }
    set wrong
} -result {}

puts "measurements"

test measurements-clean {a complete log is read} -body {
    set values [clean_values 0.01]
    set read [sizing_extracted::measurements [log_text $values] [sizing_extracted::measurement_names] clean]
    expr {[dict size $read] == [llength [sizing_extracted::measurement_names]]}
} -result 1

test measurements-missing {a missing measurement fails} -body {
    set values [dict remove [clean_values 0.01] y0_rise_7]
    sizing_extracted::measurements [log_text $values] [sizing_extracted::measurement_names] missing
} -returnCodes error -result {missing: no measurement y0_rise_7 in the ngspice output}

test measurements-garbled {a garbled measurement fails} -body {
    set values [dict replace [clean_values 0.01] t3_stray_2 1.0e-3V]
    sizing_extracted::measurements [log_text $values] [sizing_extracted::measurement_names] garbled
} -returnCodes error -result {garbled: measurement t3_stray_2 is not a number: '1.0e-3V'}

test measurements-failed {a measurement that ngspice reports failed fails} -body {
    set text "[log_text [dict remove [clean_values 0.01] y1_rise_4]]\nmeas tran y1_rise_4 when v(y1)=0.54 rise=1 td=19.0000n failed!"
    sizing_extracted::measurements $text [sizing_extracted::measurement_names] failed
} -returnCodes error -result {failed: ngspice could not measure y1_rise_4}

puts "rail checks"

test rail-under {a low rail just under 10 % of VDD passes} -body {
    sizing_extracted::evaluations [clean_values 0.1079] 1.08 under
    return passed
} -result passed

test rail-past {a low rail just past 10 % of VDD fails} -body {
    sizing_extracted::evaluations [clean_values 0.1081] 1.08 past
} -returnCodes error -result {past: input 0: the low rail of t1 reached 0.1081 V, not under 10 % of VDD}

test rail-late {an output that has not risen when CLK falls fails} -body {
    set values [clean_values 0.01]
    dict set values y2_rise_5 [expr {[sizing_extracted::clock_fall 6] * 1e-9}]
    sizing_extracted::evaluations $values 1.08 late
} -returnCodes error -result {late: input 4: y2 did not rise before CLK fell}

test evaluation-times {each input's time runs from CLK to the last output} -body {
    set values [clean_values 0.01]
    dict set values y0_rise_9 [expr {[dict get $values clk_9] + 1.7e-9}]
    set times [sizing_extracted::evaluations $values 1.08 times]
    list [llength $times] [format %.3f [dict get $times 8]] [format %.3f [dict get $times 3]]
} -result {32 1.700 1.000}

puts "worst input"

test worst-forward {the worst of the inputs is taken in order} -body {
    sizing_extracted::worst {0 1.20 5 1.95 9 1.40 15 1.10}
} -result {1.95 5}

test worst-reversed {the worst of the inputs is taken in reverse order} -body {
    sizing_extracted::worst {15 1.10 9 1.40 5 1.95 0 1.20}
} -result {1.95 5}

test worst-none {no evaluation times fail} -body {
    sizing_extracted::worst {}
} -returnCodes error -result {no evaluation times}

puts "candidates"

test role-unknown {an unknown candidate role is refused} -body {
    set text [fileutil::cat cells/sabl_common.tcl]
    sizing_extracted::common_text $text {invp 1.10 footer 2.0}
} -returnCodes error -match glob -result {unknown sizing role 'footer', expected one of *foot*}

test role-width {a width that is not a positive number is refused} -body {
    set text [fileutil::cat cells/sabl_common.tcl]
    sizing_extracted::common_text $text {invp wide}
} -returnCodes error -result {the width of invp must be a positive number of um, not 'wide'}

test role-override {an override replaces only its own width} -body {
    set text [fileutil::cat cells/sabl_common.tcl]
    set changed [sizing_extracted::common_text $text {invp 1.10}]
    list [regexp -line {^set w_invp\s+1.10$} $changed] [regexp -all -line {^set w_} $changed] \
        [string equal [regsub -line {^set w_invp.*$} $changed {}] [regsub -line {^set w_invp.*$} $text {}]]
} -result {1 8 1}

test candidate-unknown {an unknown candidate is refused} -body {
    sizing_extracted::main nosuch
} -returnCodes error -match glob -result {unknown candidate 'nosuch', expected one of first, *}

test candidate-undrawn {a size the placement does not draw is only known to the schematic runs} -body {
    list [lindex [catch {sizing_extracted::main dpdn094} message] 0] $message
} -match glob -result {1 {unknown candidate 'dpdn094', expected one of first, *}}

puts "options"

foreach {name option value message} {
    pitch-text -pitch wide {-pitch must be a positive number of um, not 'wide'}
    pitch-zero -pitch 0 {-pitch must be a positive number of um, not '0'}
    length-negative -length -3 {-length must be a positive number of um, not '-3'}
    high-text -high long {-high must be a positive number of ns, not 'long'}
} {
    test option-$name "a bad $option value is refused" -body {
        sizing_extracted::main [list $option $value first]
    } -returnCodes error -result $message
}

test option-corner {an unknown corner is refused} -body {
    sizing_extracted::main {-corner nokit first}
} -returnCodes error -result {unknown corner 'nokit', expected one of ss, tt}

test option-missing {an option without its value is refused} -body {
    sizing_extracted::main -pitch
} -returnCodes error -result {-pitch needs a value}

test pitch-past {a pitch just under the wire width and the 0.18 um space is refused} -body {
    sizing_extracted::main {-pitch 0.339 first}
} -returnCodes error -result {the wire pitch 0.339 um leaves less than the 0.18 um Metal1 space (M1.b) between 0.16 um wires}

puts "report"

# Candidate folder as a finished run leaves it, with every gate firing 1 ns
# after CLK and the gate charge figures of the case
proc finished_run {folder name} {
    set run [file join $folder $name]
    file delete -force $run
    file mkdir [file join $run sbox] [file join $run layout]
    fileutil::writeFile [file join $run sbox sbox.log] [log_text [clean_values 0.01]]\n
    sizing_extracted::write_descriptions $run {}
    foreach cell {fisbox_and2_1 fisbox_xor2_1} {
        file copy layout/$cell.mag [file join $run layout]
        file copy [file join $::cases gate_charge.txt] [file join $run gate_charge_$cell.txt]
    }
}

test report-reuse {a finished run is reported again with its wire and figures} -setup {
    set folder [file normalize [file join build tests sizing_extracted reuse]]
    finished_run $folder invp220_dpdn071_pre032
} -body {
    set line [lindex [regexp -all -inline -line {^candidate = .*$} [exec [info nameofexecutable] \
        benches/sizing_extracted/run.tcl -reuse -dir $folder invp220_dpdn071_pre032 2>/dev/null]] 0]
    regexp -inline {sites = \d+ .* eval_ns = [0-9.]+} $line
} -match glob -result {{sites = 26 width_um = * wire_um = 29.76 wire_ff = 6.84 partner_ff = 3.17 eval_ns = 1.000}}

test report-grounded {-grounded puts the whole wire to ground} -setup {
    set folder [file normalize [file join build tests sizing_extracted grounded]]
    finished_run $folder invp220_dpdn071_pre032
} -body {
    set output [exec [info nameofexecutable] benches/sizing_extracted/run.tcl -reuse -grounded -dir $folder \
        invp220_dpdn071_pre032 2>/dev/null]
    list [regexp -line {^\* each rail's whole wire goes to ground} $output] \
        [regexp -inline {wire_ff = [0-9.]+ partner_ff = [0-9.]+} $output]
} -result {1 {{wire_ff = 6.84 partner_ff = 0.00}}}

test report-refused {a candidate whose low rail passes 10 % of VDD is listed as refused, and the bench fails} -setup {
    set folder [file normalize [file join build tests sizing_extracted refused]]
    finished_run $folder invp220_dpdn071_pre032
    fileutil::writeFile [file join $folder invp220_dpdn071_pre032 sbox sbox.log] \
        [log_text [dict replace [clean_values 0.01] y1_stray_3 0.1503]]\n
} -body {
    set code [catch {exec [info nameofexecutable] benches/sizing_extracted/run.tcl -reuse -dir $folder \
        invp220_dpdn071_pre032 2>@1} output]
    list $code [regexp -all -inline -line {^candidate = .*$|^sizing_extracted: .*$} $output]
} -match glob -result {1 {{candidate = invp220_dpdn071_pre032 * refused = {invp220_dpdn071_pre032: input 2: the low rail of y1 reached 0.1503 V, not under 10 % of VDD}} {sizing_extracted: refused: invp220_dpdn071_pre032}}}

test report-reuse-missing {a candidate without a finished run is refused} -body {
    set folder [file normalize [file join build tests sizing_extracted empty]]
    file delete -force $folder
    file mkdir $folder
    sizing_extracted::main [list -reuse -dir $folder first]
} -returnCodes error -match glob -result {first: no run to report in *empty/first}

puts "cell widths"

test sites-gate {a gate drawn at magscale 1 2 is read in sites} -body {
    sizing_extracted::sites layout/fisbox_and2_1.mag
} -result 26

test sites-tap {the tap, without a magscale line, is read in 10 nm units} -body {
    sizing_extracted::sites layout/fisbox_tap_1.mag
} -result 2

test sites-offsite {a width 5 nm past a whole number of sites is refused} -body {
    sizing_extracted::sites [file join $cases offsite.mag]
} -returnCodes error -match glob -result {*offsite.mag: width 12.005 um is not a whole number of sites}

test sites-scale {a garbled magscale is refused} -body {
    sizing_extracted::sites [file join $cases garbled_scale.mag]
} -returnCodes error -match glob -result {*garbled_scale.mag: cannot read the magscale '1 x'}

test sites-bbox {a layout without FIXED_BBOX is refused} -body {
    sizing_extracted::sites [file join $cases no_bbox.mag]
} -returnCodes error -match glob -result {*no_bbox.mag: no FIXED_BBOX}

puts "budget wire and gate charge"

test wire-sum {the rail's capacitors are summed in fF} -body {
    format %.3f [sizing_extracted::rail_ff [file join $cases rail_wire.spice] R]
} -result 15.420

test wire-garbled {a capacitor that cannot be read fails} -body {
    sizing_extracted::rail_ff [file join $cases rail_wire_garbled.spice] R
} -returnCodes error -match glob -result {*rail_wire_garbled.spice:4: cannot read the capacitance in 'C1 R VSS 7.5x'}

test wire-missing {a netlist without the rail fails} -body {
    sizing_extracted::rail_ff [file join $cases rail_wire.spice] R_X
} -returnCodes error -match glob -result {*: no capacitor on R_X}

test pair-sum {the capacitance between the two rails is summed in fF} -body {
    format %.3f [sizing_extracted::pair_ff [file join $cases rail_wire.spice] R R_N]
} -result 7.500

test pair-order {both parts are summed whichever net each capacitor names first} -body {
    list [format %.3f [sizing_extracted::pair_ff [file join $cases rail_wire_swapped.spice] R R_N]] \
        [format %.3f [sizing_extracted::pair_ff [file join $cases rail_wire_swapped.spice] R_N R]]
} -result {3.500 3.500}

test pair-missing {two nets without a capacitor between them fail} -body {
    sizing_extracted::pair_ff [file join $cases rail_wire.spice] R VSS2
} -returnCodes error -match glob -result {*: no capacitor between R and VSS2}

test pair-garbled {a coupling capacitor that cannot be read fails} -body {
    sizing_extracted::pair_ff [file join $cases rail_wire_garbled.spice] R VSS
} -returnCodes error -match glob -result {*rail_wire_garbled.spice:4: cannot read the capacitance in 'C1 R VSS 7.5x'}

test deck-coupled {a coupled deck keeps each rail's total and puts the partner part between the rails} -body {
    set netlists [dict create fisbox_and2_1 spice/fisbox_and2_1.spice fisbox_xor2_1 spice/fisbox_xor2_1.spice]
    set text [sizing_extracted::deck $netlists 6.84 3.17]
    list [regexp -all -line {^CW_\S+ \S+ 0 3\.6700f$} $text] [regexp -all -line {^CP_\S+ (\S+) \1_n 3\.1700f$} $text] \
        [regexp -all -line {^CW_} [sizing_extracted::deck $netlists 6.84]] [regexp -all -line {^CP_} [sizing_extracted::deck $netlists 6.84]]
} -result {24 12 24 0}

puts "low rails"

test low-rail-worst {the highest low rail is taken in either order} -body {
    set first [dict replace [clean_values 0.01] y1_stray_3 0.05 t2_stray_9 0.04]
    set second [dict replace [clean_values 0.01] y1_stray_3 0.04 t2_stray_9 0.05]
    list [sizing_extracted::low_rail $first] [sizing_extracted::low_rail $second]
} -result {{0.05 y1 2} {0.05 t2 8}}

test low-rail-garbled {a low rail that is not a number fails} -body {
    sizing_extracted::low_rail [dict replace [clean_values 0.01] t3_stray_4 high]
} -returnCodes error -result {the low rail of t3 in cycle 4 is not a number: 'high'}

test charge-read {the gate charge figures are read} -body {
    sizing_extracted::gate_charge_figures [fileutil::cat [file join $cases gate_charge.txt]] and
} -result {ned_a_late_pct 1.2000 ned_pct 0.7300 mean_fc 26.1000}

test charge-missing {a gate charge run without mean_fc fails} -body {
    set text [regsub -line {^mean_fc.*$} [fileutil::cat [file join $cases gate_charge.txt]] {}]
    sizing_extracted::gate_charge_figures $text and
} -returnCodes error -result {and: the gate charge bench printed no mean_fc}

cleanupTests
