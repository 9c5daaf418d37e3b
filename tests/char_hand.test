# Hand check of characterised figures tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases char_hand]
set scratch [file normalize [file join build tests char_hand]]
set netlist [file join $scratch extracted fisbox_and2_1.spice]

# Extract the AND of the committed layout; its figures below are of layout
# commit 52337f2, which the AND still has
file mkdir [file join $scratch extracted]
if {[catch {exec signoff extract signoff/fisbox.toml fisbox_and2_1 --out [file join $scratch extract_log] \
        --to [file join $scratch extracted] 2>@1} message]} {
    puts "    signoff extract failed: $message"
}
set liberty [file join $cases fisbox_tt_and2.lib]

source [file join $root benches char_hand.tcl]
proc char_hand::progress {text} {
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

# The case Liberty with one change, written to a file of its own
proc edited {name from to} {
    set text [fileutil::cat $::liberty]
    set at [string first $from $text]
    if {$at < 0} {
        error "the case Liberty holds no '$from'"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    file mkdir $::scratch
    set path [file join $::scratch $name.lib]
    fileutil::writeFile $path $text
    return $path
}

proc library {path} {
    libread::parse [fileutil::cat $path]
}

proc run_options {args} {
    dict merge [dict create corner tt netlist $::netlist liberty $::liberty dir [file join $::scratch run]] $args
}

puts "kit parameters"

test char_hand-1.1 {the typical NMOS and PMOS parameters are read from the kit} -body {
    set kit [char_hand::kit $env(PDK_ROOT) tt 0]
    list [format %.5g [dict get $kit n toxo]] [format %.5g [dict get $kit n lov]] [dict get $kit n cjorbot] \
        [dict get $kit p cfrw] [format %.5g [dict get $kit p dlq]]
} -result {2.2404e-09 2.0423e-08 0.00097636 1e-16 -1.2592e-07}

test char_hand-1.2 {the slow corner scales the oxide and the junctions} -body {
    set kit [char_hand::kit $env(PDK_ROOT) ss 0]
    list [format %.6g [dict get $kit n toxo]] [format %.6g [dict get $kit p cjorbot]]
} -result {2.33002e-09 0.000932105}

test char_hand-1.3 {an expression that reads an unknown name fails, naming it} -body {
    outcome {char_hand::evaluate {2e-16 / ng} {}}
} -result {error {'2e-16 / ng' reads ng, which has no value}}

test char_hand-1.4 {an expression holding a command is refused} -body {
    outcome {char_hand::evaluate {[exec true]} {}}
} -result {error {cannot evaluate '[exec true]'}}

test char_hand-1.5 {a missing model folder fails, naming the file} -body {
    outcome {char_hand::kit [file join $scratch nokit] tt 0}
} -result [list error "no model file [file join $scratch nokit ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]"]

test char_hand-1.6 {a parameter file without the model fails} -body {
    outcome {char_hand::model_values ".model other psp103va\n+ toxo = 1e-9\n" sg13g2_lv_nmos_psp}
} -result {error {no model sg13g2_lv_nmos_psp in the parameter file}}

puts "capacitances"

# Rise, fall and total of the hand windows in fJ, with no load
proc windows {branches {held 1}} {
    set result [char_hand::windows [char_hand::energy $branches 1.2 0.7 $held] 0.0]
    lmap part {rise fall total} {format %.4f [dict get $result $part]}
}

test char_hand-2.1 {a capacitor on Q costs C*V^2 in the rise window} -body {
    windows {{linear Q VSS 1e-15}}
} -result {1.4400 0.0000 1.4400}

test char_hand-2.2 {a capacitor from OUT to CLK returns C*V^2 at the rise and costs twice that at the fall} -body {
    windows {{linear out CLK 1e-15}}
} -result {-1.4400 2.8800 1.4400}

test char_hand-2.3 {com is recharged to the follower level only while the inputs are held} -body {
    list [windows {{linear com VSS 1e-15}}] [windows {{linear com VSS 1e-15}} 0]
} -result {{0.0000 0.8400 0.8400} {0.0000 0.0000 0.0000}}

test char_hand-2.4 {junction charge follows the JUNCAP2 grading} -body {
    list [format %.4e [char_hand::junction_charge {{1e-15 1.0 0.0}} 1.2]] \
        [format %.4e [char_hand::junction_charge {{1e-15 1.0 0.5}} 1.2]]
} -result {1.2000e-15 9.6648e-16}

test char_hand-2.5 {a forward-biased junction fails} -body {
    outcome {char_hand::junction_charge {{1e-15 1.0 0.5}} -0.1}
} -result {error {a junction is forward-biased by 0.100 V}}

test char_hand-2.6 {a net that the hand states do not know fails, naming it} -body {
    outcome {char_hand::check_nets {capacitors {{out stray 1e-16}} devices {}}}
} -result {error {net stray has no level in the hand states}}

test char_hand-2.7 {a device with a multiplier is refused} -body {
    set kit [char_hand::kit $env(PDK_ROOT) tt 0]
    set device {name X1 type n drain out gate CLK source VDD bulk VSS w 1e-6 l 1.3e-7
        ad 0.1p as 0.1p pd 1u ps 1u m 2}
    outcome {char_hand::device_branches $device $kit}
} -result {error {X1: m 2, the hand model takes single devices}}

test char_hand-2.8 {the case netlist at tt: rise, fall, total and inputs returned to zero} -body {
    set parsed [gate_charge_hand::read_netlist $netlist fisbox_and2_1]
    set branches [char_hand::branches $parsed [char_hand::kit $env(PDK_ROOT) tt 0] 4e-15]
    set load_fj [expr {1e3 * 0.004 * 1.2 * 1.2}]
    set held [char_hand::windows [char_hand::energy $branches 1.2 0.7] $load_fj]
    set returned [char_hand::windows [char_hand::energy $branches 1.2 0.7 0] $load_fj]
    concat [lmap part {rise fall total} {format %.3f [dict get $held $part]}] \
        [format %.3f [dict get $returned total]]
} -result {7.775 20.978 34.513 28.361}

puts "Liberty"

test char_hand-3.1 {the case Liberty gives the energies of Q at the point in fJ} -body {
    set energy [char_hand::liberty_energy [library $liberty] fisbox_and2_1 Q 0.05 0.004]
    lmap name {rise_power fall_power} {format %.3f [dict get $energy $name]}
} -result {7.393 19.311}

test char_hand-3.2 {a garbled table value fails, naming the table} -body {
    set path [edited garbled_value 0.0073892 0.0073x892]
    outcome {char_hand::liberty_energy [library $path] fisbox_and2_1 Q 0.05 0.004}
} -result {error {fisbox_and2_1 pin Q rise_power: not a number: '0.0073x892'}}

test char_hand-3.3 {an output without an internal_power group from CLK fails} -body {
    set path [edited no_power "internal_power () \{\n        related_pin : \"CLK\"" \
        "internal_power () \{\n        related_pin : \"A\""]
    outcome {char_hand::liberty_energy [library $path] fisbox_and2_1 Q 0.05 0.004}
} -result {error {fisbox_and2_1 pin Q has 0 internal_power groups related to CLK}}

test char_hand-3.4 {a point outside the table is refused} -body {
    outcome {char_hand::liberty_energy [library $liberty] fisbox_and2_1 Q 0.5 0.004}
} -result {error {fisbox_and2_1 pin Q rise_power: 0.5 is outside the table's indices 0.02 to 0.4}}

test char_hand-3.5 {a Liberty without the cell fails} -body {
    set path [edited no_cell "cell (fisbox_and2_1)" "cell (fisbox_nand2_1)"]
    outcome {char_hand::liberty_energy [library $path] fisbox_and2_1 Q 0.05 0.004}
} -result {error {the Liberty holds 0 cells fisbox_and2_1}}

set inputs {A A_N B B_N CLK}

test char_hand-3.6 {the leakage states of the case Liberty and the output each raises} -body {
    set library [library $liberty]
    lmap leakage [char_hand::liberty_leakages $library fisbox_and2_1 $inputs] {
        lassign $leakage when state value
        list [char_hand::raised $library fisbox_and2_1 $state] $value
    }
} -result {{{} 266.318} {Q 396.089} {Q_N 396.089}}

test char_hand-3.7 {a leakage group without when fails} -body {
    set path [edited no_when {when : "!A & !A_N & !B & !B_N & !CLK";} {}]
    outcome {char_hand::liberty_leakages [library $path] fisbox_and2_1 $inputs}
} -result {error {fisbox_and2_1: a leakage_power group without value or when (line 62)}}

test char_hand-3.8 {a garbled when fails, naming it} -body {
    outcome {char_hand::parse_when {CLK & A & & B} $inputs}
} -result {error {when 'CLK & A & & B': cannot read ''}}

test char_hand-3.9 {a when with a pin that is no input fails} -body {
    outcome {char_hand::parse_when {CLK & A & !A_N & C & !B_N} $inputs}
} -result {error {when 'CLK & A & !A_N & C & !B_N': C is not an input}}

test char_hand-3.10 {a when that leaves out an input fails} -body {
    outcome {char_hand::parse_when {CLK & A & !A_N & B} $inputs}
} -result {error {when 'CLK & A & !A_N & B': no value for B_N}}

test char_hand-3.11 {a leakage that is not a number fails} -body {
    set path [edited bad_leakage {value : 266.318;} {value : 2x66;}]
    outcome {char_hand::liberty_leakages [library $path] fisbox_and2_1 $inputs}
} -result {error {fisbox_and2_1: leakage '2x66' is not a positive number}}

test char_hand-3.12 {a Liberty without the leakage state of Q_N fails} -body {
    set path [edited no_q_n {when : "CLK & A & !A_N & !B & B_N";} {when : "CLK & A & !A_N & B & !B_N";}]
    outcome {char_hand::run [run_options liberty $path]}
} -result {error {the Liberty's leakage states of fisbox_and2_1 raise {{} Q Q}, not none, Q and Q_N once each}}

puts "judgement"

# Ratio to three places and the verdict, the Liberty at 100
proc judged {hand} {
    lassign [char_hand::ratio $hand 100.0 $char_hand::energy_band] ratio within
    list [format %.3f $ratio] $within
}

test char_hand-4.1 {the energy band is 0.8 to 1.25} -body {
    set char_hand::energy_band
} -result {0.8 1.25}

test char_hand-4.2 {just inside the energy band passes at both edges} -body {
    list [judged 81] [judged 124]
} -result {{0.810 1} {1.240 1}}

test char_hand-4.3 {just outside the energy band fails at both edges} -body {
    list [judged 79] [judged 126]
} -result {{0.790 0} {1.260 0}}

test char_hand-4.4 {a Liberty energy that is not positive fails} -body {
    outcome {char_hand::ratio 10 0 {0.8 1.25}}
} -result {error {the Liberty energy must be positive, not 0}}

# Deviation to two places and the verdict, the Liberty at 100 pW
proc leak {op} {
    lassign [char_hand::deviation $op 100.0 $char_hand::leakage_band] percent within
    list [format %.2f $percent] $within
}

test char_hand-4.5 {9.9 % either side of the Liberty leakage passes} -body {
    list [leak 109.9] [leak 90.1]
} -result {{9.90 1} {-9.90 1}}

test char_hand-4.6 {10.1 % either side of the Liberty leakage fails} -body {
    list [leak 110.1] [leak 89.9]
} -result {{10.10 0} {-10.10 0}}

test char_hand-4.7 {a Liberty leakage that is not positive fails} -body {
    outcome {char_hand::deviation 5 -1 10}
} -result {error {the Liberty leakage must be positive, not -1}}

puts "operating points"

set states [list \
    [list {A 0 A_N 0 B 0 B_N 0 CLK 0} "" "" 0] \
    [list {A 1 A_N 0 B 1 B_N 0 CLK 1} Q "" 0] \
    [list {A 1 A_N 0 B 0 B_N 1 CLK 1} Q_N "" 0]]
set structure {drivers {Q out Q_N out_n} bottom {n1 n2}}

test char_hand-5.1 {the deck sets the latch of each evaluated instance only} -body {
    set deck [char_hand::leakage_deck "* tt" $netlist {Q Q_N A A_N B B_N CLK VDD VSS} $inputs $states $structure 1.2]
    lsearch -all -inline -glob [split $deck \n] .nodeset*
} -result {{.nodeset v(xl1.out)=0 v(xl1.out_n)=1.2 v(q1)=1.2 v(qn1)=0 v(xl1.n1)=0 v(xl1.n2)=0} {.nodeset v(xl2.out_n)=0 v(xl2.out)=1.2 v(qn2)=1.2 v(q2)=0 v(xl2.n1)=0 v(xl2.n2)=0}}

# Names of every value that the run reads
set names {}
foreach k {0 1 2} {
    lappend names i(vvdd$k) v(q$k) v(qn$k)
    foreach pin $inputs {
        lappend names i(v[string tolower $pin]$k)
    }
}

test char_hand-5.2 {the power of each state counts VDD and every input held high} -body {
    set values [char_hand::read_op [fileutil::cat [file join $cases good.log]] $names]
    lmap item $states k {0 1 2} {
        lassign $item state output
        format %.3f [char_hand::op_power $values $k $inputs $state $output 1.2]
    }
} -result {266.318 396.089 396.089}

test char_hand-5.3 {a garbled value fails, naming it} -body {
    outcome {char_hand::read_op [fileutil::cat [file join $cases garbled.log]] $names}
} -result {error {i(vb1) is not a number: '-3.7x4921e-11'}}

test char_hand-5.4 {a missing value fails, naming it} -body {
    outcome {char_hand::read_op [fileutil::cat [file join $cases missing.log]] $names}
} -result {error {no value for i(vclk2) in the ngspice output}}

test char_hand-5.5 {an ngspice error fails} -body {
    outcome {char_hand::read_op [fileutil::cat [file join $cases error.log]] $names}
} -result {error {ngspice did not find the operating point: 'Error: no such vector q0'}}

test char_hand-5.6 {an operating point whose latch is not in the state fails} -body {
    set values [char_hand::read_op [fileutil::cat [file join $cases latch.log]] $names]
    outcome {char_hand::op_power $values 1 $inputs [lindex $states 1 0] Q 1.2}
} -result {error {state 1: Q at 0.000 V, the state wants it high}}

puts "runs"

test char_hand-6.1 {a missing netlist fails, naming it} -body {
    outcome {char_hand::run [run_options netlist [file join $scratch none.spice]]}
} -result [list error "no netlist [file join $scratch none.spice]"]

test char_hand-6.2 {an unknown corner fails} -body {
    outcome {char_hand::options {-corner nokit}}
} -result {error {unknown corner 'nokit', expected one of tt, ss}}

test char_hand-6.3 {a Liberty at another supply than the corner fails} -body {
    outcome {char_hand::run [run_options corner ss]}
} -result [list error "$liberty is at '1.2' V, corner ss at 1.08 V"]

test char_hand-6.4 {a Liberty that cannot be read fails, naming it} -body {
    set path [edited unreadable "cell (fisbox_and2_1) \{" "cell (fisbox_and2_1) \{ \{"]
    outcome {char_hand::run [run_options liberty $path]}
} -result [list error "[file join $scratch unreadable.lib]: line 59: expected a name, found '\{'"]

test char_hand-6.5 {the case files at tt pass, leakage from one operating point run} -body {
    lassign [char_hand::run [run_options]] lines failures
    list [lsearch -all -inline -regexp $lines {^(ratio|leakage_\w+_pct)}] $failures
} -result {{{ratio_rise = 0.864} {ratio_fall = 0.839} {ratio = 0.874} {leakage_precharge_pct = 0.00} {leakage_q_pct = 0.00} {leakage_q_n_pct = 0.00}} {}}

cleanupTests
