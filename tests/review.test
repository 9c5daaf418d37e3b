# Review bench tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases review]
set scratch [file join build review tests]

# Load the benches without running them
foreach bench {late_input startup clk_lane track_coupling} {
    source [file join $root benches review $bench.tcl]
}
proc review::progress {text} {
    puts "    $text"
}
proc gate_charge::progress {text} {
    puts "    $text"
}

# Give each test an empty folder of its own
proc workspace {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Outcome of a script: ok and the result, or error and the message
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# Fail unless ngspice, Magic and the kit's files are all there
proc preflight {} {
    foreach tool {ngspice magic} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach path [list \
        [file join $kit libs.tech ngspice models cornerMOSlv.lib] \
        [file join $kit libs.tech ngspice .spiceinit] \
        [file join $kit libs.tech magic ihp-sg13g2.magicrc]] {
        if {![file isfile $path]} {
            error "no kit file $path"
        }
    }
}

# Run a bench as a user would, printing its progress, and return the exit
# code, its figures, its last message and all its messages
proc bench {name args} {
    set errors [file join $::scratch $name.stderr]
    file mkdir $::scratch
    set code [catch {exec [info nameofexecutable] [file join benches review $name.tcl] {*}$args 2> $errors} output options]
    set status 0
    if {$code} {
        set failure [dict get $options -errorcode]
        if {[lindex $failure 0] ne "CHILDSTATUS"} {
            return [list error $output "" ""]
        }
        set status [lindex $failure 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set messages [string trim [fileutil::cat $errors]]
    foreach line [split $messages \n] {
        puts "    $line"
    }
    return [list $status [string trim $output] [lindex [split $messages \n] end] $messages]
}

# Measurement lines in ngspice's format, one a name
proc log {values} {
    set lines {}
    dict for {name value} $values {
        lappend lines [format "%-20s=  %s" $name $value]
    }
    return [join $lines \n]
}

# Late input log of four good cycles, with some values replaced
proc late_log {args} {
    set values {}
    for {set cycle 1} {$cycle <= 4} {incr cycle} {
        dict set values d_$cycle 2.10e-10
        dict set values hi_$cycle 1.079
        dict set values lo_$cycle 0.028
    }
    return [log [dict merge $values $args]]
}

set and [views::read_cell [file join $root cells fisbox_and2_1.tcl]]
set xor [views::read_cell [file join $root cells fisbox_xor2_1.tcl]]

puts "measurements of an ngspice log"

test review-1.1 {a printed measurement is read as a number} -body {
    review::measurements [log {d_1 2.5e-10 lo_1 0.03}] {d_1 lo_1} run
} -result {d_1 2.5e-10 lo_1 0.03}

test review-1.2 {a measurement missing from the log fails, naming it} -body {
    outcome {review::measurements [log {d_1 2.5e-10}] {d_1 lo_1} run}
} -result {error {run: no measurement lo_1 in the ngspice output}}

test review-1.3 {a measurement that reads as text fails, naming it} -body {
    outcome {review::measurements [log {d_1 2.5e-1O}] {d_1} run}
} -result {error {run: measurement d_1 is not a number: '2.5e-1O'}}

test review-1.4 {a measurement that reads nan fails, naming it} -body {
    outcome {review::measurements [log {lo_1 nan}] {lo_1} run}
} -result {error {run: measurement lo_1 is not a number: 'nan'}}

test review-1.5 {a measurement that ngspice reports failed is kept as failed} -body {
    set text " meas tran d_1 trig v(in_a) val=0.54 rise=1 targ v(q) val=0.54 rise=1 failed!"
    review::measurements $text {d_1} run
} -result {d_1 failed}

test review-1.6 {a failed measurement is refused where a number is needed} -body {
    outcome {review::number {d_1 failed} d_1 run}
} -result {error {run: ngspice could not measure d_1}}

test review-1.7 {the pool fails without ngspice on the PATH} -setup {
    set path $env(PATH)
    set env(PATH) [workspace empty_path]
    auto_reset
} -body {
    set folder [workspace no_ngspice]
    fileutil::writeFile [file join $folder deck.cir] "* empty deck\n.end\n"
    outcome {review::simulate [list empty $folder]}
} -cleanup {
    set env(PATH) $path
    auto_reset
} -result {error {ngspice is not on the PATH}}

test review-1.8 {a deck that ngspice cannot run fails the pool, naming the run} -body {
    set folder [workspace broken_deck]
    fileutil::writeFile [file join $folder deck.cir] "* broken deck\nX1 a b nosuchcell\n.tran 1n 2n\n.end\n"
    outcome {review::simulate [list broken $folder]}
} -match glob -result {error {ngspice failed for broken (*}}

puts "right rails from the descriptions"

test review-2.1 {the AND raises Q only for A = B = 1} -body {
    lmap value {0 1 2 3} {review::right_rail $and $value}
} -result {Q_N Q_N Q_N Q}

test review-2.2 {the XOR raises Q where A and B differ} -body {
    lmap value {0 1 2 3} {review::right_rail $xor $value}
} -result {Q_N Q Q Q_N}

puts "late input bench"

test review-3.1 {the bench fails on a missing netlist, naming it} -body {
    set folder [workspace late_missing]
    lrange [bench late_input -corner tt -extracted $folder -dir $folder fisbox_and2_1] 0 2
} -result [list 1 {} "late_input: no netlist [file join $scratch late_missing fisbox_and2_1.spice]"]

test review-3.2 {a garbled losing-rail peak fails, naming it} -body {
    outcome {late_input::read_log [late_log lo_3 0.0x28] $and run}
} -result {error {run: measurement lo_3 is not a number: '0.0x28'}}

test review-3.3 {a log without a delay fails, naming it} -body {
    set text [join [lsearch -all -inline -not [split [late_log] \n] {d_2 *}] \n]
    outcome {late_input::read_log $text $and run}
} -result {error {run: no measurement d_2 in the ngspice output}}

test review-3.4 {good cases give no fault} -body {
    lmap case [late_input::read_log [late_log] $and run] {late_input::faults $case 1.08}
} -result {{} {} {} {}}

test review-3.5 {a right rail that does not rise, one that rises first and a losing rail at 0.1 VDD are faults} -body {
    set text [late_log hi_1 0.9 d_1 failed d_2 -5.0e-12 lo_4 0.11]
    regsub -line {^d_1 .*$} $text { meas tran d_1 trig v(in_a) val=0.54 rise=1 failed!} text
    lmap case [late_input::read_log $text $and run] {late_input::faults $case 1.08}
} -result {{{Q_N does not rise (peak 0.900 V)}} {{Q_N rises 5.0 ps before the late rail}} {} {{Q_N rises to 0.110 V}}}

test review-3.6 {the bench catches an AND without its N1 pull-down} -body {
    preflight
    set folder [workspace late_fault]
    set broken [file join $cases missing_pulldown]
    lassign [bench late_input -corner tt -extracted $broken -schematic $broken -dir $folder fisbox_and2_1] status output last messages
    list $status [regexp -all -line {AB=11: Q does not rise} $messages] \
        [regexp -all -line {AB=(00|01|10): .*(does not|before|rises to)} $messages]
} -result {1 4 0}

puts "start-up bench"

test review-4.1 {the bench fails on a missing netlist, naming it} -body {
    set folder [workspace startup_missing]
    lrange [bench startup -netlists $folder -dir $folder] 0 2
} -result [list 1 {} "startup: no netlist [file join $scratch startup_missing fisbox_and2_1.spice]"]

test review-4.2 {the chain's pairs follow the descriptions} -body {
    lmap value {0 3 7 11 15} {startup::pairs $descriptions $value}
} -setup {
    set descriptions [dict create fisbox_and2_1 $and fisbox_xor2_1 $xor]
} -result {{a1 0 b1 0 b2 0 a3 0 g1 0 g2 0 g3 0} {a1 1 b1 1 b2 0 a3 0 g1 1 g2 1 g3 0} {a1 1 b1 1 b2 1 a3 0 g1 1 g2 0 g3 0} {a1 1 b1 1 b2 0 a3 1 g1 1 g2 1 g3 1} {a1 1 b1 1 b2 1 a3 1 g1 1 g2 0 g3 0}}

test review-4.3 {a garbled level fails, naming it} -body {
    set values {}
    foreach gate {g1 g2 g3} {
        foreach rail [list $gate ${gate}_n] {
            dict set values up_$rail 0.4 fall_$rail 0.05 start_$rail 0.0
        }
        dict set values r_${gate}_0 1.08 w_${gate}_0 0.02
    }
    dict set values w_g2_0 0,02
    outcome {startup::check [log $values] $descriptions 1.08 1 run}
} -setup {
    set descriptions [dict create fisbox_and2_1 $and fisbox_xor2_1 $xor]
} -result {error {run: measurement w_g2_0 is not a number: '0,02'}}

test review-4.4 {the bench catches an AND without its N1 pull-down} -body {
    preflight
    set folder [workspace startup_fault]
    lassign [bench startup -clk low -cycles 4 -netlists [file join $cases missing_pulldown] -dir $folder] status output last messages
    list $status [regexp -line {clk_low: cycle 3, Q of g1 is stuck at} $messages] [regexp -line {cycle [012],} $messages]
} -result {1 1 0}

puts "CLK lane bench"

test review-5.1 {the bench fails on a missing netlist, naming it} -body {
    set folder [workspace clk_missing]
    lrange [bench clk_lane -netlist [file join $folder none.spice] -dir $folder fisbox_and2_1] 0 2
} -result [list 1 {} "clk_lane: no netlist [file join $scratch clk_missing none.spice]"]

test review-5.2 {series and parallel resistors add up from the pin} -body {
    set resistors {{CLK CLK.n0 100} {CLK.n0 CLK.t0 200} {CLK.n0 CLK.t0 200} {CLK.t0 CLK.t1 1k} {A A.t0 50}}
    lmap node {CLK.n0 CLK.t0 CLK.t1} {format %.3f [clk_lane::resistance $resistors CLK $node]}
} -result {100.000 200.000 1200.000}

test review-5.3 {the bench catches a CLK lane cut from one precharge} -body {
    set folder [workspace clk_cut]
    lrange [bench clk_lane -netlist [file join $cases clk_cut fisbox_and2_1.spice] -dir $folder fisbox_and2_1] 0 2
} -result {1 {} {clk_lane: no resistive path from CLK to CLK.t1}}

test review-5.4 {the uncut side of the case keeps its extracted resistance} -body {
    set netlist [clk_lane::read_netlist [file join $cases clk_cut fisbox_and2_1.spice] fisbox_and2_1]
    set sides [clk_lane::precharges $netlist]
    list [dict get $sides Q device] [format %.1f [clk_lane::resistance [dict get $netlist resistors] CLK [dict get $sides Q gate]]]
} -result {X16 270.1}

test review-5.5 {a garbled gate crossing fails, naming it} -body {
    set values {}
    for {set cycle 1} {$cycle <= 4} {incr cycle} {
        foreach edge {rise fall} {
            dict set values pin_${edge}_$cycle 1e-9 q_${edge}_$cycle 1.001e-9 q_n_${edge}_$cycle 1.002e-9
        }
        dict set values pre_$cycle 2.5e-10
    }
    dict set values q_n_fall_2 1.002e-9.5
    outcome {clk_lane::read_log [log $values] run}
} -result {error {run: measurement q_n_fall_2 is not a number: '1.002e-9.5'}}

puts "free track coupling bench"

test review-6.1 {the bench fails on a missing netlist, naming it} -body {
    lrange [bench track_coupling -netlist [file join $scratch none.spice]] 0 2
} -result [list 1 {} "track_coupling: no netlist [file join $scratch none.spice]"]

test review-6.2 {a garbled coupling fails, naming the line} -body {
    lrange [bench track_coupling -netlist [file join $cases track garbled.spice]] 0 2
} -result [list 1 {} "track_coupling: [file join $cases track garbled.spice]:3: cannot read the capacitance in 'C0 W1 W2 1.52846x'"]

test review-6.3 {the bench catches wires extracted without their coupling} -body {
    lrange [bench track_coupling -netlist [file join $cases track uncoupled.spice]] 0 2
} -result [list 1 {} "track_coupling: [file join $cases track uncoupled.spice]: expected one coupling capacitor between W1 and W2, found 0"]

test review-6.4 {the limit comes from a coupling_balance row, and a file without one fails} -body {
    list [track_coupling::limit signoff/fisbox.limits.toml coupling_balance] \
        [outcome {track_coupling::limit [file join $cases track limits.toml] coupling_balance}]
} -result [list 0.2 [list error "[file join $cases track limits.toml]: no spec row coupling_balance"]]

test review-6.5 {two Metal1 wires with one free track couple 0.061 fF/um, as the floorplan budget uses} -body {
    preflight
    set folder [workspace track_run]
    lassign [bench track_coupling -dir $folder] status output last messages
    list $status [regexp -inline -line {^coupling_ff_per_um = 0\.061\d$} $output]
} -result {0 {{coupling_ff_per_um = 0.0611}}}

cleanupTests
