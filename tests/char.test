# Characteriser tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases char]
set scratch [file normalize [file join build tests char]]

source [file join $root char char.tcl]
proc char::progress {text} {
    puts "    $text"
}

# Give the outcome of a script: ok and the result, or error and the message
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# Run a script as a user would, its stderr captured: exit code and output
proc run_script {script args} {
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

proc run_views {args} {
    run_script gen/views.tcl {*}$args
}

puts "netlists"

test char-1.1 {a missing netlist fails, naming it, before any run} -body {
    file delete -force $scratch
    file mkdir [file join $scratch empty]
    outcome {char::main [list -corner tt -netlists [file join $scratch empty] \
        -dir [file join $scratch run] -libdir [file join $scratch lib] fisbox_and2_1]}
} -result [list error "[file join $scratch empty fisbox_and2_1.spice]: no extracted netlist of fisbox_and2_1 (run signoff extract)"]

test char-1.2 {nothing is written when the netlist is missing} -body {
    list [file exists [file join $scratch lib]] [glob -nocomplain -directory [file join $scratch run] *]
} -result {0 {}}

test char-1.5 {a missing netlist leaves the previous run folder alone} -body {
    file mkdir [file join $scratch previous]
    close [open [file join $scratch previous kept.txt] w]
    outcome {char::main [list -corner tt -netlists [file join $scratch empty] \
        -dir [file join $scratch previous] -libdir [file join $scratch lib] fisbox_and2_1]}
    file exists [file join $scratch previous kept.txt]
} -result 1

test char-1.3 {the script exits with the missing netlist on stderr} -body {
    run_script char/char.tcl -corner tt -netlists [file join $scratch empty] \
        -dir [file join $scratch run] -libdir [file join $scratch lib] fisbox_and2_1
} -result [list 1 "char: [file join $scratch empty fisbox_and2_1.spice]: no extracted netlist of fisbox_and2_1 (run signoff extract)"]

test char-1.4 {an unknown corner fails} -body {
    outcome {char::main {-corner nokit fisbox_and2_1}}
} -result {error {unknown corner 'nokit', expected one of tt, ss}}

puts "ngspice logs"

# Take the measures of the AND's CLK to Q arc at one table point
set and2 [views::read_cell cells/fisbox_and2_1.tcl]
set job [dict create vdd 1.2 runs [char::clock_runs [lindex [arcs::of $and2] 0] {0.1} {0.01} 1.2 {Q Q_N}]]
set title "fisbox_and2_1.CLK_Q at tt"

# Read a test log as that arc's job
proc read_case {name} {
    deck::read_log [fileutil::cat [file join $::cases $name]] $::job $::title
}

test char-2.1 {a complete log gives every measure} -body {
    set values [read_case good.log]
    list [dict keys $values] [dict get $values k0s0l0_dr] [dict get $values k0s0l0_qr]
} -result {{k0s0l0_dr k0s0l0_sr k0s0l0_df k0s0l0_sf k0s0l0_qr k0s0l0_qf k0s0l0_il} 5.234000e-11 -2.846000e-14}

test char-2.2 {a measure line whose value is not a number fails, naming it} -body {
    outcome {read_case garbled.log}
} -result [list error "$title: measure k0s0l0_df is not a number: 'k0s0l0_df           =  4.12x000e-11 targ=  3.624533e-09 trig=  3.583333e-09'"]

test char-3.1 {a measure that ngspice reports out of interval fails, naming it} -body {
    outcome {read_case failed.log}
} -result [list error "$title: measure k0s0l0_df failed: 'Error: measure  k0s0l0_df  trig(TRIG) : out of interval'"]

test char-3.2 {a measure missing from the log fails, naming it} -body {
    outcome {read_case missing.log}
} -result [list error "$title: no value for measure k0s0l0_df in the ngspice log"]

test char-4.1 {an aborted transient fails} -body {
    outcome {read_case aborted.log}
} -result [list error "$title: ngspice did not finish: 'tran simulation(s) aborted'"]

test char-4.2 {a log that ends at a timestep too small fails} -body {
    outcome {read_case timestep.log}
} -result [list error "$title: ngspice did not finish: 'Timestep too small'"]

puts "slowest side state"

test char-5.1 {side state 0 the slower is picked} -body {
    char::worst {{0 0 0} 0.125 {1 0 0} 0.1} 2 1 1
} -result {0.125}

test char-5.2 {side state 1 the slower is picked} -body {
    char::worst {{0 0 0} 0.1 {1 0 0} 0.125} 2 1 1
} -result {0.125}

test char-5.3 {each point takes its own slowest of three side states} -body {
    char::worst {
        {0 0 0} 0.3 {1 0 0} 0.2 {2 0 0} 0.1
        {0 0 1} 0.1 {1 0 1} 0.3 {2 0 1} 0.2
        {0 1 0} 0.1 {1 1 0} 0.2 {2 1 0} 0.3
        {0 1 1} 0.2 {1 1 1} 0.2 {2 1 1} 0.2
    } 3 2 2
} -result {{0.3 0.3} {0.3 0.2}}

test char-5.4 {a side state without a value fails} -body {
    outcome {char::worst {{0 0 0} 0.1} 2 1 1}
} -result {error {no value for side state 1 at point 0 0}}

puts "table indices"

set slews {0.02 0.05 0.1 0.2 0.4}
set loads {0.001 0.004 0.01 0.025 0.06}

test char-6.1 {the range variables hold the bounds these tests assume} -body {
    list $char::slew_range $char::load_range
} -result {{0.005 2.5} {0.0005 0.5}}

test char-6.2 {both templates are accepted} -body {
    dict for {name indices} $char::templates {
        char::check_indices $name {*}$indices
    }
} -result {}

test char-6.3 {indices exactly at each bound are accepted} -body {
    char::check_indices test {0.005 0.05 0.1 0.2 2.5} {0.0005 0.004 0.01 0.025 0.5}
} -result {}

test char-6.4 {a slew just above the top is refused} -body {
    outcome {char::check_indices test {0.02 0.05 0.1 0.2 2.5001} $loads}
} -result {error {test: slew index 2.5001 ns is outside 0.005 to 2.5 ns}}

test char-6.5 {a slew just below the bottom is refused} -body {
    outcome {char::check_indices test {0.00499 0.05 0.1 0.2 0.4} $loads}
} -result {error {test: slew index 0.00499 ns is outside 0.005 to 2.5 ns}}

test char-6.6 {a load just above the top is refused} -body {
    outcome {char::check_indices test $slews {0.001 0.004 0.01 0.025 0.5001}}
} -result {error {test: load index 0.5001 pF is outside 0.0005 to 0.5 pF}}

test char-6.7 {a load just below the bottom is refused} -body {
    outcome {char::check_indices test $slews {0.00049 0.004 0.01 0.025 0.06}}
} -result {error {test: load index 0.00049 pF is outside 0.0005 to 0.5 pF}}

test char-6.8 {indices that repeat or fall are refused} -body {
    list [outcome {char::check_indices test {0.02 0.05 0.05 0.2 0.4} $loads}] \
        [outcome {char::check_indices test $slews {0.001 0.01 0.004 0.025 0.06}}]
} -result {{error {test: slew indices must rise: 0.02 0.05 0.05 0.2 0.4}} {error {test: load indices must rise: 0.001 0.01 0.004 0.025 0.06}}}

test char-6.9 {a table of four indices or with a word is refused} -body {
    list [outcome {char::check_indices test {0.02 0.05 0.1 0.2} $loads}] \
        [outcome {char::check_indices test $slews {0.001 0.004 x 0.025 0.06}}]
} -result {{error {test: 4 slews, a table takes 5}} {error {test: load index 'x' is not a number}}}

puts "Liberty reader"

proc parse_case {name} {
    libread::parse [fileutil::cat [file join $::cases $name]]
}

test char-7.1 {a group without its colon fails, naming the line} -body {
    outcome {parse_case nocolon.lib}
} -result {error {line 4: expected '(', found '12.5'}}

test char-7.2 {a character outside Liberty fails, naming the line} -body {
    outcome {parse_case badchar.lib}
} -result {error {line 4: cannot read '@;'}}

test char-7.3 {an attribute without a value fails, naming the line} -body {
    outcome {parse_case novalue.lib}
} -result {error {line 4: area has no value, found ';'}}

test char-7.4 {a text cut short fails, naming its last line} -body {
    outcome {parse_case unclosed.lib}
} -result {error {line 4: the text ends early}}

test char-7.5 {a text of only a comment fails} -body {
    outcome {parse_case empty.lib}
} -result {error {no Liberty statement in the text}}

# Look up a table of the test library by cell, output pin, related pin and kind
set small [parse_case small.lib]
proc small_table {cell output related kind} {
    set pin [libread::child [libread::child $::small cell $cell] pin $output]
    foreach timing [libread::children $pin timing] {
        if {[libread::attr $timing related_pin] eq $related} {
            return [libread::table $::small [lindex [libread::children $timing $kind] 0]]
        }
    }
    error "no timing of $related to $output"
}
set clk_q [small_table fisbox_and2_1 Q CLK cell_rise]

test char-7.6 {a table takes its template's indices, or its own} -body {
    list [lrange $clk_q 0 1] [lindex [small_table fisbox_xor2_1 Q CLK cell_rise] 0]
} -result {{{0.02 0.1 0.4} {0.001 0.01 0.06}} {0.02 0.2 0.4}}

test char-7.7 {a point just outside the indices is refused} -body {
    lmap point {{0.0199 0.01} {0.4001 0.01} {0.1 0.00099} {0.1 0.0601}} {
        lindex [outcome {libread::lookup $clk_q {*}$point}] 1
    }
} -result {{0.0199 is outside the table's indices 0.02 to 0.4} {0.4001 is outside the table's indices 0.02 to 0.4} {0.00099 is outside the table's indices 0.001 to 0.06} {0.0601 is outside the table's indices 0.001 to 0.06}}

test char-7.8 {a table point and both corners give their values} -body {
    lmap point {{0.1 0.01} {0.02 0.001} {0.4 0.06}} {
        format %.6g [libread::lookup $clk_q {*}$point]
    }
} -result {0.0912 0.05 0.26}

# Interpolate a quarter of the way from slew 0.1 to 0.4 and a fifth from
# load 0.01 to 0.06: 0.75 * (0.8 * 0.0912 + 0.2 * 0.215) + 0.25 * (0.8 * 0.125 + 0.2 * 0.26)
test char-7.9 {a point inside is interpolated in both indices} -body {
    format %.6g [libread::lookup $clk_q 0.175 0.02]
} -result {0.12497}

puts "arcs"

test char-8.1 {the AND has its eight arcs with the side states of its completion} -body {
    lmap arc [arcs::of $and2] {
        list [dict get $arc related] [dict get $arc output] [dict get $arc edges] \
            [lmap side [dict get $arc sides] {arcs::describe $side}]
    }
} -result {{CLK Q {rise fall} {{A=1 A_N=0 B=1 B_N=0}}} {A Q rise {{B=1 B_N=0}}} {B Q rise {{A=1 A_N=0}}} {CLK Q_N {rise fall} {{A=1 A_N=0 B=0 B_N=1} {A=0 A_N=1 B=1 B_N=0} {A=0 A_N=1 B=0 B_N=1}}} {A Q_N rise {{B=0 B_N=1}}} {A_N Q_N rise {{B=1 B_N=0} {B=0 B_N=1}}} {B Q_N rise {{A=0 A_N=1}}} {B_N Q_N rise {{A=1 A_N=0} {A=0 A_N=1}}}}

test char-8.2 {an output that is high while CLK is low is refused} -body {
    outcome {arcs::of [views::read_cell [file join $cases fisbox_ungated_1.tcl]]}
} -result {error {Q_N is high while CLK is low in A=0 A_N=1}}

puts "Verilog delays"

set small_lib [file join $cases small.lib]

test char-9.1 {a Liberty without the cell fails} -body {
    run_views -out [file join $scratch views] -liberty $small_lib cells/fisbox_clkbuf_4.tcl
} -result {1 {views: 0 cells fisbox_clkbuf_4 in the Liberty}}

test char-9.2 {a specify point that is not an index of the arc's own table fails} -body {
    run_views -out [file join $scratch views] -liberty $small_lib cells/fisbox_xor2_1.tcl
} -result {1 {views: fisbox_xor2_1: the specify point 0.1 ns, 0.01 pF is not a point of the cell_rise table of CLK to Q}}

test char-9.3 {a specify point just off the template's loads fails} -setup {
    set points $views::specify_points
    set views::specify_points {delay_gate {0.1 0.0101}}
} -body {
    outcome {views::delays $small fisbox_and2_1}
} -cleanup {
    set views::specify_points $points
} -result {error {fisbox_and2_1: the specify point 0.1 ns, 0.0101 pF is not a point of the cell_rise table of CLK to Q}}

test char-9.4 {the specify block holds the table values at the stated point} -body {
    set folder [file join $scratch views]
    file delete -force $folder
    lassign [run_views -out $folder -liberty $small_lib cells/fisbox_and2_1.tcl] status output
    if {$status} {
        error $output
    }
    set text [fileutil::cat [file join $folder verilog fisbox_and2_1.v]]
    regexp -inline -all -line {^\s+\(.*$} [lindex [regexp -inline {specify\n(.*)\n  endspecify} $text] 1]
} -result {{    (CLK => Q) = (0.0912, 0.0734); // rise, fall at 0.1 ns, 0.01 pF} {    (A => Q) = 0.0456; // rise only, at 0.1 ns, 0.01 pF} {    (CLK => Q_N) = (0.1023, 0.0811); // rise, fall at 0.1 ns, 0.01 pF}}

test char-9.5 {a garbled Liberty fails, naming the file and its line} -body {
    run_views -out [file join $scratch views] -liberty [file join $cases nocolon.lib] cells/fisbox_and2_1.tcl
} -result [list 1 "views: [file join $cases nocolon.lib]: line 4: expected '(', found '12.5'"]

test char-9.6 {a missing Liberty fails} -body {
    run_views -out [file join $scratch views] -liberty [file join $cases nokit.lib] cells/fisbox_and2_1.tcl
} -result [list 1 "views: [file join $cases nokit.lib]: no such Liberty file"]

puts "Liberty writer"

# Write a one-cell library on a 2 by 3 template
set rise {{0.051 0.0734 0.19} {0.066 0.0912 0.214}}
set fall {{0.04 0.061 0.15} {0.05 0.0734 0.17}}
set written [liberty::text [dict create name fisbox_test comment "fisbox_test: round trip\nsecond line" \
    temp 25 vdd 1.2 max_transition 0.1 templates {gate {{0.02 0.1} {0.001 0.01 0.06}}} \
    cells [list [dict create name fisbox_and2_1 area 12.5 physical 0 leakage {{{!A & !B} 12.5} {{A & B} 14.5}} \
        pins [list \
            [dict create name A direction input capacitance {0.002 0.0021} clock 0 timings {} powers {}] \
            [dict create name Q direction output function {CLK & A & B} \
                timings [list [dict create related CLK sense positive_unate when "" template gate \
                    tables [dict create cell_rise $rise cell_fall $fall] note "side states: one"]] \
                powers [list [dict create related CLK template gate \
                    tables [dict create rise_power {{1 2 3} {4 5 6}} fall_power {{6 5 4} {3 2 1}}]]]]]]]]]

test char-10.1 {a written library parses and gives back its tables} -body {
    set library [libread::parse $written]
    set cell [libread::child $library cell fisbox_and2_1]
    set pin [libread::child $cell pin Q]
    set timing [lindex [libread::children $pin timing] 0]
    set power [lindex [libread::children $pin internal_power] 0]
    set cell_rise [libread::table $library [lindex [libread::children $timing cell_rise] 0]]
    set rise_power [libread::table $library [lindex [libread::children $power rise_power] 0]]
    list [dict get $library args] [libread::attr $cell cell_leakage_power] \
        [libread::attr [libread::child $cell pin A] capacitance] $cell_rise \
        [libread::lookup $cell_rise 0.1 0.01] [libread::lookup $rise_power 0.02 0.06]
} -result {fisbox_test 13.5 0.00205 {{0.02 0.1} {0.001 0.01 0.06} {{0.051 0.0734 0.19} {0.066 0.0912 0.214}}} 0.0912 3.0}

cleanupTests
