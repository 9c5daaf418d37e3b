# Macro characteriser tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases char_macro]
set scratch [file normalize [file join build tests char_macro]]

source [file join $root char macro.tcl]
proc macro::progress {text} {
    puts "    $text"
}
proc char::progress {text} {
    puts "    $text"
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# Equation (1) of the reference study, the four output bits of a 4-bit input
proc sbox {x} {
    foreach k {0 1 2 3} {
        set x$k [expr {($x >> $k) & 1}]
    }
    set t1 [expr {$x3 & $x2}]
    set t2 [expr {$x2 & $x1}]
    set y3 [expr {$x1 ^ $t1}]
    set y2 [expr {$x0 ^ $t2}]
    set t3 [expr {$y3 & $y2}]
    set y1 [expr {$x3 ^ $t3}]
    set t4 [expr {$y2 & $y1}]
    set y0 [expr {$x2 ^ $t4}]
    return [list $y0 $y1 $y2 $y3]
}

# Rails of a 4-bit input, every pair arrived
proc rails {x clk} {
    set state [dict create CLK $clk]
    foreach k {0 1 2 3} {
        set bit [expr {($x >> $k) & 1}]
        dict set state X$k $bit
        dict set state X${k}_N [expr {!$bit}]
    }
    return $state
}

set sbox_cell [views::read_cell cells/fisbox_sbox4.tcl]
set sbox_functions [macro::functions $sbox_cell]

puts "composed functions"

test char_macro-1.1 {the composed functions give equation (1) on every rail for all 16 inputs} -body {
    set wrong {}
    for {set x 0} {$x < 16} {incr x} {
        foreach y [sbox $x] k {0 1 2 3} {
            set high [arcs::value [dict get $sbox_functions Y$k] [rails $x 1]]
            set low [arcs::value [dict get $sbox_functions Y${k}_N] [rails $x 1]]
            if {$high != $y || $low != !$y} {
                lappend wrong "input $x Y$k: $high $low"
            }
        }
    }
    set wrong
} -result {}

test char_macro-1.2 {every rail is low while CLK is low, for all 16 inputs} -body {
    set high {}
    for {set x 0} {$x < 16} {incr x} {
        dict for {output function} $sbox_functions {
            if {[arcs::value $function [rails $x 0]]} {
                lappend high "$x $output"
            }
        }
    }
    set high
} -result {}

test char_macro-1.3 {a chain of two instances composes by substitution, worked by hand} -body {
    set chain [macro::functions [views::read_cell [file join $cases fisbox_chain.tcl]]]
    # Y = CLK & A & T, T = CLK & ((A & B_N) | (A_N & B))
    dict get $chain Y
} -result {CLK & A & (CLK & ((A & B_N) | (A_N & B)))}

test char_macro-1.4 {a loop of instances fails, naming its nets} -body {
    outcome {macro::functions [views::read_cell [file join $cases fisbox_loop.tcl]]}
} -result {error {the nets Y -> T -> Y form a loop}}

test char_macro-1.5 {two instances on one net fail} -body {
    set cell [views::read_cell [file join $cases fisbox_chain.tcl]]
    set instances [dict get $cell instances]
    set extra [lindex $instances 1]
    dict set extra name U3
    dict set cell instances [concat $instances [list $extra]]
    outcome {macro::functions $cell}
} -result {error {net Y is driven by two instances}}

test char_macro-1.6 {a net that is neither an input nor driven fails} -body {
    set cell [views::read_cell [file join $cases fisbox_chain.tcl]]
    dict set cell instances [lrange [dict get $cell instances] 1 1]
    outcome {macro::functions $cell}
} -result {error {net T is neither an input nor driven by an instance}}

test char_macro-1.7 {the description readers refuse two drivers and an undriven net first} -body {
    list [lindex [outcome {views::read_cell [file join $cases fisbox_twodrivers.tcl]}] 0] \
        [lindex [outcome {views::read_cell [file join $cases fisbox_undriven.tcl]}] 0]
} -result {error error}

test char_macro-1.8 {the macro has 64 arcs: CLK and each rail that completes an output, to every rail} -body {
    set cell $sbox_cell
    dict set cell functions $sbox_functions
    set arcs [arcs::sabl $cell]
    list [llength $arcs] [llength [lsearch -all -inline -index 1 $arcs CLK]]
} -result {64 8}

test char_macro-1.9 {the leakage states hold each state once, though one state raises four outputs} -body {
    set cell $sbox_cell
    dict set cell functions $sbox_functions
    set states [char::leakage_states $cell sabl]
    # the precharge and the three states that first raise the eight rails
    list [llength $states] [llength [lsort -unique $states]]
} -result {4 4}

puts "raised outputs"

test char_macro-2.1 {CLK last raises one rail of every output} -body {
    set state [dict remove [rails 0 1] CLK]
    macro::raised $sbox_cell $sbox_functions CLK $state
} -result {Y0_N Y1_N Y2_N Y3_N}

test char_macro-2.2 {X0 last raises only the outputs that wait for it: input 1 raises Y2 through X0} -body {
    set state [dict remove [rails 1 1] CLK]
    macro::raised $sbox_cell $sbox_functions X0 $state
} -result {Y0_N Y1_N Y2}

test char_macro-2.3 {X3 last in input 8 raises Y3_N, Y1 and Y0_N, and leaves Y2 to the others} -body {
    set state [dict remove [rails 8 1] CLK]
    macro::raised $sbox_cell $sbox_functions X3 $state
} -result {Y0_N Y1 Y3_N}

test char_macro-2.4 {a run that raises no output fails} -body {
    set cell [views::read_cell [file join $cases fisbox_chain.tcl]]
    set functions [macro::functions $cell]
    # B is the last event, but the state holds B_N high, so every pair has
    # arrived before B rises and nothing is left for it to raise
    set state {A 0 A_N 1 B 0 B_N 1}
    outcome {macro::run $cell $functions B $state 0.2 0.02 1.2 p11 20e-12}
} -result {error {B: A=0 A_N=1 B=0 B_N=1 raises no output}}

puts "the slowest side state"

set arc {related CLK output Y0 sides {{X0 1 X0_N 0} {X0 0 X0_N 1}}}
set pairs {{X0 X0_N}}

test char_macro-3.1 {the slowest side is the larger rise delay, the second one larger} -body {
    set sweep [dict create "CLK: X0=1 X0_N=0" {Y0 {cell_rise 1.0}} "CLK: X0=0 X0_N=1" {Y0 {cell_rise 1.2}}]
    macro::slowest $arc $sweep $pairs
} -result {X0 0 X0_N 1}

test char_macro-3.2 {the slowest side is the larger rise delay, the first one larger} -body {
    set sweep [dict create "CLK: X0=1 X0_N=0" {Y0 {cell_rise 1.2}} "CLK: X0=0 X0_N=1" {Y0 {cell_rise 1.0}}]
    macro::slowest $arc $sweep $pairs
} -result {X0 1 X0_N 0}

test char_macro-3.3 {a side state missing from the sweep fails} -body {
    set sweep [dict create "CLK: X0=1 X0_N=0" {Y0 {cell_rise 1.2}}]
    outcome {macro::slowest $arc $sweep $pairs}
} -result {error {the sweep has no rise of Y0 for CLK: X0=0 X0_N=1}}

test char_macro-3.4 {an input arc's side key holds its own pair with the related rail high} -body {
    set input_arc {related X1_N output Y0 sides {{X0 1 X0_N 0}}}
    macro::side_key $input_arc {X0 1 X0_N 0} {{X0 X0_N} {X1 X1_N}}
} -result {X1_N: X0=1 X0_N=0 X1=0 X1_N=1}

puts "figures of a run"

set run_clk [dict create label test id p11 outputs {Y0 Y1} load 0.02 window {4.5 3.6}]

test char_macro-4.1 {delays and slews in ns, by output} -body {
    set values {p11o0_dr 1.5e-9 p11o0_sr 2e-10 p11o1_dr 1.25e-9 p11o1_sr 1e-10}
    macro::figures $run_clk $values 1.2
} -result {Y0 {cell_rise 1.5 rise_transition 0.2} Y1 {cell_rise 1.25 rise_transition 0.1}}

test char_macro-4.2 {energy worked by hand: supply charge less leakage and the two loads' C*V^2} -body {
    # rise: 1.2 V * 100 fC = 120 fJ, less 1 nW * 4.5 ns = 0.0045 fJ, less
    # 2 * 20 fF * 1.44 V^2 = 57.6 fJ: 62.3955 fJ; fall: 1.2 V * 50 fC = 60 fJ
    # less 1 nW * 3.6 ns = 0.0036 fJ: 59.9964 fJ
    set values {p11_qr -1e-13 p11_qf -5e-14 p11_il -8.333333333e-10}
    set energy [dict get [macro::figures $run_clk $values 1.2] energy]
    lmap value $energy {format %.4f [expr {$value * 1e3}]}
} -result {62.3955 59.9964}

test char_macro-4.3 {a delay that is not positive fails} -body {
    outcome {macro::figures $run_clk {p11o0_dr -1e-12} 1.2}
} -result {error {test: cell_rise of Y0, -0.001 ns, is not positive}}

puts "the step comparison"

set coarse {{0 0} {Y0 {cell_rise 1.0 rise_transition 0.10}} {1 1} {Y0 {cell_rise 2.0 rise_transition 0.20}}}

test char_macro-5.1 {the worst difference over points and kinds, where it is} -body {
    set fine {{0 0} {Y0 {cell_rise 1.0 rise_transition 0.101}} {1 1} {Y0 {cell_rise 1.98 rise_transition 0.20}}}
    lassign [macro::disagreement $coarse $fine Y0 {{0 0} {1 1}}] pct where
    list [format %.3f $pct] $where
} -result {1.010 {cell_rise at point 1 1: 2.0000 ns against 1.9800 ns}}

test char_macro-5.2 {the same with the larger difference at the other point} -body {
    set fine {{0 0} {Y0 {cell_rise 1.0 rise_transition 0.098}} {1 1} {Y0 {cell_rise 1.99 rise_transition 0.20}}}
    lassign [macro::disagreement $coarse $fine Y0 {{0 0} {1 1}}] pct where
    list [format %.3f $pct] $where
} -result {2.041 {rise_transition at point 0 0: 0.1000 ns against 0.0980 ns}}

test char_macro-5.3 {a figure in one run only fails} -body {
    set fine {{0 0} {Y0 {cell_rise 1.0}} {1 1} {Y0 {cell_rise 2.0 rise_transition 0.20}}}
    outcome {macro::disagreement $coarse $fine Y0 {{0 0} {1 1}}}
} -result {error {rise_transition of Y0 at point 0 0 is in one run and not the other}}

test char_macro-5.4 {1 % passes} -body {
    outcome {macro::agreement 1.0 here 10e-12 5e-12}
} -result {ok {}}

test char_macro-5.5 {just past 1 % fails} -body {
    outcome {macro::agreement 1.001 "cell_rise at point 0 0" 10e-12 5e-12}
} -result {error {the 10 ps step differs from the 5 ps run by 1.001 % (cell_rise at point 0 0), over 1 %}}

test char_macro-5.6 {a comparison with no figure fails} -body {
    list [outcome {macro::disagreement {} {} Y0 {}}] [outcome {macro::agreement nan x 10e-12 5e-12}]
} -result {{error {the comparison holds no figure of Y0}} {error {the comparison gave no difference: 'nan'}}}

puts "options and inputs"

test char_macro-6.1 {no corner fails with the usage} -body {
    lindex [outcome {macro::options fisbox_sbox4}] 0
} -result error

test char_macro-6.2 {a step past 50 ps fails} -body {
    outcome {macro::options {-corner tt -step_ps 60 fisbox_sbox4}}
} -result {error {-step_ps takes 1 to 50 ps, not '60'}}

test char_macro-6.3 {a step that is no number fails} -body {
    outcome {macro::options {-corner tt -step_ps ten fisbox_sbox4}}
} -result {error {-step_ps takes 1 to 50 ps, not 'ten'}}

test char_macro-6.4 {a missing netlist fails before any run} -body {
    file delete -force $scratch
    file mkdir [file join $scratch empty]
    outcome {macro::main [list -corner tt -netlists [file join $scratch empty] \
        -dir [file join $scratch run] -libdir [file join $scratch lib] fisbox_sbox4]}
} -result [list error "[file join $scratch empty fisbox_sbox4.spice]: no extracted netlist of fisbox_sbox4 (run signoff extract)"]

test char_macro-6.5 {a cell with no instances fails: the gates are char/char.tcl's} -body {
    outcome {macro::main [list -corner tt -netlists [file join $scratch empty] \
        -dir [file join $scratch run] -libdir [file join $scratch lib] fisbox_and2_1]}
} -result {error {fisbox_and2_1 has no instances: char/macro.tcl characterises blocks, char/char.tcl cells}}

test char_macro-6.6 {an unknown corner fails} -body {
    outcome {macro::main [list -corner nokit -dir [file join $scratch run] fisbox_sbox4]}
} -result {error {unknown corner 'nokit', expected one of tt, ss}}

test char_macro-6.7 {nothing was written by the failed runs} -body {
    list [file exists [file join $scratch lib]] [file exists [file join $scratch run]]
} -result {0 0}

cleanupTests
