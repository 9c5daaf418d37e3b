# Macro charge arrival tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases charge_arrival]
set scratch [file normalize [file join build tests charge_arrival]]
file delete -force $scratch
file mkdir $scratch

source [file join $root benches charge_arrival.tcl]
proc charge_arrival::progress {text} {
    puts "    $text"
}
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

set ports {CLK VDD VSS X3 X3_N X2 X2_N X1 X1_N X0 X0_N Y3 Y3_N Y2 Y2_N Y1 Y1_N Y0 Y0_N}
set helpers [dict create fisbox_and2_1 {/cases/and.spice {Q Q_N A A_N B B_N CLK VDD VSS}} \
    fisbox_clkbuf_4 {/cases/clkbuf.spice {X A VDD VSS}}]

# Deck lines for an arrival
proc deck {arrival} {
    split [charge::deck "* header" 1.2 /cases/macro.spice $::ports $::helpers $arrival] \n
}

# Times in ns of a source line, after its first point
proc times {lines pattern} {
    set line [lsearch -inline -glob $lines $pattern]
    regexp {PWL\((.*)\)} $line -> points
    lmap {time level} [lrange $points 2 end] {string trimright $time n}
}

# Differences in ps between the times of two sources, each value once
proc moved_ps {before after} {
    lsort -unique [lmap old $before new $after {format %.1f [expr {1000 * ($new - $old)}]}]
}

# Net on a port of every instance of a cell in a deck
proc nets_on {lines cell ports port} {
    set index [expr {[lsearch -exact $ports $port] + 1}]
    set nets {}
    foreach line [lsearch -all -inline -glob $lines "X* $cell"] {
        set words [regexp -all -inline {\S+} $line]
        dict set nets [lindex $words 0] [lindex $words $index]
    }
    return $nets
}

# Report of the good run with its figures changed
proc report {args} {
    set text [fileutil::cat [file join $::cases good.txt]]
    foreach {name value} $args {
        set text [regsub -line "^$name = .*\$" $text "$name = $value"]
    }
    return $text
}

# Run folders with planted reports, each given its ned_pct
proc planted {dir neds} {
    dict for {name ned} $neds {
        file mkdir [file join $dir $name]
        fileutil::writeFile [file join $dir $name report.txt] [report ned_pct $ned]
    }
}

# ned_pct of the nine arrivals, one of them changed
proc neds {args} {
    set neds {}
    foreach name [dict keys [charge_arrival::arrivals]] {
        dict set neds $name 0.3568
    }
    foreach {name ned} $args {
        dict set neds $name $ned
    }
    return $neds
}

# Stand in for the pool: write the planted reports, fail some runs and
# leave others without a report
proc planted_pool {neds failed {skipped {}}} {
    set ::planted_neds $neds
    set ::planted_failed $failed
    set ::planted_skipped $skipped
    set ::planted_jobs {}
    rename gate_charge::pool gate_charge::pool_real
    proc gate_charge::pool {jobs} {
        set ::planted_jobs $jobs
        set failures {}
        foreach {name script} $jobs {
            regexp {'-dir' '([^']*)'} $script -> run
            if {$name in $::planted_failed} {
                fileutil::writeFile [file join $run progress.txt] "charge: ngspice failed for charge\n"
                lappend failures "$name (child process exited abnormally)"
            } elseif {$name ni $::planted_skipped} {
                fileutil::writeFile [file join $run report.txt] [report ned_pct [dict get $::planted_neds $name]]
            }
        }
        return $failures
    }
}

proc pool_back {} {
    rename gate_charge::pool {}
    rename gate_charge::pool_real gate_charge::pool
}

puts "arrivals"

test charge_arrival-1.1 {an arrival names an X pin and a shift in ps, either way} -body {
    lmap text {together X1:-100 X3:100 x0:+100} {charge::arrival $text}
} -result {{} {x1 -100} {x3 100} {x0 100}}

test charge_arrival-1.2 {an unknown port fails} -body {
    list [outcome {charge::arrival X4:100}] [outcome {charge::arrival Y1:100}]
} -result {{error {unknown port 'X4' in the arrival 'X4:100', expected one of X0, X1, X2, X3}} {error {unknown port 'Y1' in the arrival 'Y1:100', expected one of X0, X1, X2, X3}}}

test charge_arrival-1.3 {a shift that is not a whole number of ps fails} -body {
    lmap text {X1:1.5 X1:abc X1: X1:0x64} {outcome {charge::arrival $text}}
} -result {{error {the shift in the arrival 'X1:1.5' must be a whole number of ps, not '1.5'}} {error {the shift in the arrival 'X1:abc' must be a whole number of ps, not 'abc'}} {error {the shift in the arrival 'X1:' must be a whole number of ps, not ''}} {error {the shift in the arrival 'X1:0x64' must be a whole number of ps, not '0x64'}}}

test charge_arrival-1.4 {a shift of nothing fails} -body {
    outcome {charge::arrival X1:0}
} -result {error {the arrival 'X1:0' shifts nothing, give together}}

# The first cycle starts at 1.0 ns, so 999 ps is the largest shift.
test charge_arrival-1.5 {a shift just under 1000 ps is taken, one of 1000 ps fails, either way} -body {
    lmap text {X1:999 X1:-999 X1:1000 X1:-1000} {outcome {charge::arrival $text}}
} -result {{ok {x1 999}} {ok {x1 -999}} {error {the shift in the arrival 'X1:1000' must be under 1000 ps either way}} {error {the shift in the arrival 'X1:-1000' must be under 1000 ps either way}}}

test charge_arrival-1.6 {a garbled arrival fails} -body {
    list [outcome {charge::arrival X1}] [outcome {charge::arrival X1:100:5}]
} -result {{error {the arrival must be together or PORT:PS (X1:-100), not 'X1'}} {error {the arrival must be together or PORT:PS (X1:-100), not 'X1:100:5'}}}

test charge_arrival-1.7 {the nine runs: together, then every pair early and late by 100 ps} -body {
    charge_arrival::arrivals
} -result {together together x0_early X0:-100 x0_late X0:100 x1_early X1:-100 x1_late X1:100 x2_early X2:-100 x2_late X2:100 x3_early X3:-100 x3_late X3:100}

puts "decks"

test charge_arrival-2.1 {without an arrival, and with together, the deck is the bench's deck before arrivals} -body {
    set before [fileutil::cat [file join $cases together.cir]]
    list [expr {[charge::deck "* header" 1.2 /cases/macro.spice $ports $helpers] eq $before}] \
        [expr {[join [deck together] \n] eq $before}]
} -result {1 1}

test charge_arrival-2.2 {X1 early: its A pair, clock and B rail move 100 ps earlier, the other sources stay} -body {
    set together [deck together]
    set early [deck X1:-100]
    set moved {}
    foreach {source before} {VIN_x1 VIN_x1 VIN_x1_n VIN_x1_n VCLK_x1 VCLK VRZ_x1 VRZ} {
        lappend moved $source [moved_ps [times $together "$before *"] [times $early "$source *"]]
    }
    foreach source {VIN_x0 VIN_x0_n VIN_x2 VIN_x2_n VIN_x3 VIN_x3_n VCLK VRZ} {
        lappend moved $source [moved_ps [times $together "$source *"] [times $early "$source *"]]
    }
    set moved
} -result {VIN_x1 -100.0 VIN_x1_n -100.0 VCLK_x1 -100.0 VRZ_x1 -100.0 VIN_x0 0.0 VIN_x0_n 0.0 VIN_x2 0.0 VIN_x2_n 0.0 VIN_x3 0.0 VIN_x3_n 0.0 VCLK 0.0 VRZ 0.0}

test charge_arrival-2.3 {X3 late: its sources move 100 ps later and keep their first point, the others stay} -body {
    set together [deck together]
    set late [deck X3:100]
    list [moved_ps [times $together "VIN_x3 *"] [times $late "VIN_x3 *"]] \
        [moved_ps [times $together "VIN_x3_n *"] [times $late "VIN_x3_n *"]] \
        [moved_ps [times $together "VCLK *"] [times $late "VCLK_x3 *"]] \
        [string range [lsearch -inline -glob $late "VIN_x3 *"] 0 36] \
        [moved_ps [times $together "VIN_x1 *"] [times $late "VIN_x1 *"]] \
        [llength [lsearch -all -glob $late "V*_x1*"]]
} -result {100.0 100.0 100.0 {VIN_x3 in_x3 0 PWL(0 0 1.1000n 0 1.16} 0.0 2}

test charge_arrival-2.4 {the moved driver alone is on its own buffer, and each buffer drives four CLK pins} -body {
    set lines [deck X2:-100]
    set and {Q Q_N A A_N B B_N CLK VDD VSS}
    set clocks [nets_on $lines fisbox_and2_1 $and CLK]
    set counts {}
    foreach net [lsort -unique [dict values $clocks]] {
        lappend counts $net [llength [lsearch -all -exact [dict values $clocks] $net]]
    }
    list [dict get $clocks Xdrive_x2] [dict get $clocks Xdrive_x1] [dict get [nets_on $lines fisbox_and2_1 $and B] Xdrive_x2] \
        [nets_on $lines fisbox_clkbuf_4 {X A VDD VSS} A] $counts
} -result {clk_drive_x2 clk_drive rz_x2 {Xclkd clk Xclkd_x2 clk_x2} {clk_drive 4 clk_drive_x2 4 rz 4}}

test charge_arrival-2.5 {the stand-ins fire never and draw from the drivers' supply} -body {
    lsearch -all -inline -glob [deck X0:100] Xstand_*
} -result {{Xstand_x0 stand_x0 stand_x0_n 0 0 0 0 clk_drive vdd 0 fisbox_and2_1} {Xstand_x1 stand_x1 stand_x1_n 0 0 0 0 clk_drive_x0 vdd 0 fisbox_and2_1} {Xstand_x2 stand_x2 stand_x2_n 0 0 0 0 clk_drive_x0 vdd 0 fisbox_and2_1} {Xstand_x3 stand_x3 stand_x3_n 0 0 0 0 clk_drive_x0 vdd 0 fisbox_and2_1}}

test charge_arrival-2.6 {a moved deck keeps the macro, its supply and every measurement} -body {
    set together [deck together]
    set late [deck X1:100]
    list [expr {[lsearch -all -inline -glob $together {meas *}] eq [lsearch -all -inline -glob $late {meas *}]}] \
        [lsearch -inline -glob $late Xsbox*] [lsearch -all -inline -glob $late {V* vsbox *}]
} -result {1 {Xsbox clk vsbox 0 x3 x3_n x2 x2_n x1 x1_n x0 x0_n y3 y3_n y2 y2_n y1 y1_n y0 y0_n fisbox_sbox4} {{VSBOX vsbox 0 1.2}}}

test charge_arrival-2.7 {a driver that the timing deck no longer clocks from clk_drive fails} -body {
    set lines [split [string map {"rz 0 clk_drive vdd" "rz 0 clk vdd"} [join [deck together] \n]] \n]
    outcome {charge::move_pair $lines $helpers x1 100}
} -result {error {Xdrive_x1 has no CLK on clk_drive in the timing deck}}

test charge_arrival-2.8 {a source without a piecewise-linear wave fails} -body {
    outcome {charge::shift_source "VIN_x1 in_x1 0 1.2" 0.1}
} -result {error {not a piecewise-linear source: VIN_x1 in_x1 0 1.2}}

puts "reports"

test charge_arrival-3.1 {a run's report gives its figures as printed} -body {
    fileutil::writeFile [file join $scratch good.txt] [report]
    charge_arrival::read_report together [file join $scratch good.txt]
} -result {ned_pct 0.3568 nsd_pct 0.0969 mean_fc 470.8077 silent 0}

test charge_arrival-3.2 {a report with outputs that did not rise gives their count} -body {
    set text [string map {"# every output rose in every cycle" "# 24 outputs did not rise\n# cycle 1 (input 0): Y0_N did not rise"} [report]]
    fileutil::writeFile [file join $scratch silent.txt] $text
    dict get [charge_arrival::read_report x1_late [file join $scratch silent.txt]] silent
} -result 24

test charge_arrival-3.3 {a missing report fails, naming it} -body {
    outcome {charge_arrival::read_report x1_late [file join $scratch none.txt]}
} -result [list error "x1_late: no report [file join $scratch none.txt]"]

test charge_arrival-3.4 {a figure that does not read as a number fails, naming it} -body {
    fileutil::writeFile [file join $scratch garbled.txt] [report nsd_pct 0.09x9]
    outcome {charge_arrival::read_report x2_early [file join $scratch garbled.txt]}
} -result [list error "x2_early: nsd_pct is not a number in [file join $scratch garbled.txt]: '0.09x9'"]

test charge_arrival-3.5 {a report without a figure, or with it twice, fails} -body {
    fileutil::writeFile [file join $scratch short.txt] [regsub -line {^mean_fc = .*$} [report] {}]
    fileutil::writeFile [file join $scratch twice.txt] "[report]ned_pct = 0.1\n"
    list [outcome {charge_arrival::read_report together [file join $scratch short.txt]}] \
        [outcome {charge_arrival::read_report together [file join $scratch twice.txt]}]
} -result [list [list error "together: 0 lines 'mean_fc = ' in [file join $scratch short.txt], expected one"] \
    [list error "together: 2 lines 'ned_pct = ' in [file join $scratch twice.txt], expected one"]]

test charge_arrival-3.6 {a report that does not say whether the outputs rose fails} -body {
    fileutil::writeFile [file join $scratch mute.txt] [string map {"# every output rose in every cycle\n" ""} [report]]
    outcome {charge_arrival::read_report together [file join $scratch mute.txt]}
} -result [list error "together: [file join $scratch mute.txt] does not say whether every output rose"]

puts "worst arrival"

test charge_arrival-4.1 {the highest ned_pct is the worst, the late run first or last} -body {
    set first [dict create x0_late {ned_pct 0.52} together {ned_pct 0.36} x3_early {ned_pct 0.41}]
    set last [dict create x3_early {ned_pct 0.41} together {ned_pct 0.36} x0_late {ned_pct 0.52}]
    list [charge_arrival::worst $first] [charge_arrival::worst $last]
} -result {{x0_late 0.52} {x0_late 0.52}}

test charge_arrival-4.2 {of two runs a hundredth apart the higher is the worst, in either order} -body {
    list [charge_arrival::worst {a {ned_pct 0.3568} b {ned_pct 0.3569}}] \
        [charge_arrival::worst {b {ned_pct 0.3569} a {ned_pct 0.3568}}]
} -result {{b 0.3569} {b 0.3569}}

test charge_arrival-4.3 {of equal runs the first is named} -body {
    charge_arrival::worst {together {ned_pct 0.36} x1_late {ned_pct 0.36}}
} -result {together 0.36}

test charge_arrival-4.4 {no runs fail} -body {
    outcome {charge_arrival::worst {}}
} -result {error {no arrival runs to compare}}

puts "runs"

test charge_arrival-5.1 {nine complete runs give every figure from their reports, and the worst} -body {
    set dir [file join $scratch collect]
    planted $dir [neds x2_late 0.7012 x1_early 0.5]
    set figures [charge_arrival::collect $dir {}]
    list [dict keys $figures] [dict get $figures x2_late ned_pct] [charge_arrival::worst $figures]
} -result {{together x0_early x0_late x1_early x1_late x2_early x2_late x3_early x3_late} 0.7012 {x2_late 0.7012}}

test charge_arrival-5.2 {a failed run fails the whole, with what it printed last} -body {
    set dir [file join $scratch failed]
    planted $dir [neds]
    fileutil::writeFile [file join $dir x1_late progress.txt] "fisbox_sbox4 at tt\ncharge: ngspice failed for charge (child process exited abnormally), see x1_late/charge.log\n"
    outcome {charge_arrival::collect $dir {{x1_late (child process exited abnormally)}}}
} -result [list error "1 of 9 arrival runs failed, see their progress.txt in [file join $scratch failed]\nx1_late: charge: ngspice failed for charge (child process exited abnormally), see x1_late/charge.log"]

test charge_arrival-5.3 {a failed run that printed nothing is named with the pool's message} -body {
    set dir [file join $scratch silent_failure]
    planted $dir [neds]
    outcome {charge_arrival::collect $dir {{x3_early (killed)}}}
} -result [list error "1 of 9 arrival runs failed, see their progress.txt in [file join $scratch silent_failure]\nx3_early: killed"]

test charge_arrival-5.4 {a run without its report fails the whole} -body {
    set dir [file join $scratch missing]
    planted $dir [dict remove [neds] x0_early]
    outcome {charge_arrival::collect $dir {}}
} -result [list error "x0_early: no report [file join $scratch missing x0_early report.txt]"]

test charge_arrival-5.5 {the job of a run calls the bench with its arrival and the copied netlists} -body {
    charge_arrival::script tt X1:-100 /n/fisbox_sbox4.spice /n /r/x1_early
} -result "exec '[info nameofexecutable]' '[file join $root benches charge.tcl]' '-corner' 'tt' '-arrival' 'X1:-100' '-netlist' '/n/fisbox_sbox4.spice' '-extracted' '/n' '-dir' '/r/x1_early' > '/r/x1_early/report.txt' 2> '/r/x1_early/progress.txt'"

test charge_arrival-6.1 {a complete set prints every arrival and the worst} -setup {
    planted_pool [neds x3_late 0.6123 x0_early 0.6122] {}
    set timing::extracted [file join tests cases charge extracted]
} -body {
    charge_arrival::main [list -corner tt -netlist [file join tests cases charge reordered.spice] -dir [file join $scratch main]]
} -cleanup {
    pool_back
    set timing::extracted [file join $root build extracted]
} -match glob -output "*# fisbox_sbox4 from tests/cases/charge/reordered.spice at tt, VDD 1.2 V, 25 C\n*\narrival     ned_pct  nsd_pct   mean_fc silent\ntogether     0.3568   0.0969  470.8077      0\nx0_early     0.6122   0.0969  470.8077      0\n*x3_late      0.6123   0.0969  470.8077      0\nworst_ned_pct = 0.6123\nworst_arrival = x3_late\n"

test charge_arrival-6.2 {the set copies the netlists and hands each run its own folder} -setup {
    planted_pool [neds] {}
    set timing::extracted [file join tests cases charge extracted]
} -body {
    set dir [file join $scratch jobs]
    charge_arrival::main [list -corner ss -netlist [file join tests cases charge reordered.spice] -dir $dir]
    list [lsort [glob -tails -directory [file join $dir netlists] *]] \
        [llength $::planted_jobs] [string match "*'-corner' 'ss' '-arrival' 'X2:100' *'-dir' '[file join $dir x2_late]'*" [dict get $::planted_jobs x2_late]]
} -cleanup {
    pool_back
    set timing::extracted [file join $root build extracted]
} -match glob -output * -result {{fisbox_and2_1.spice fisbox_clkbuf_4.spice fisbox_sbox4.spice} 18 1}

test charge_arrival-6.3 {a set with a failed run prints no figures} -setup {
    planted_pool [neds] {x2_early}
    set timing::extracted [file join tests cases charge extracted]
} -body {
    outcome {charge_arrival::main [list -corner tt -netlist [file join tests cases charge reordered.spice] -dir [file join $scratch main]]}
} -cleanup {
    pool_back
    set timing::extracted [file join $root build extracted]
} -match glob -output "    fisbox_sbox4 at tt*" -result "error {1 of 9 arrival runs failed*\nx2_early: charge: ngspice failed for charge}"

test charge_arrival-6.4 {a stale report of an earlier set is not read} -setup {
    planted_pool [neds] {} {x0_late}
    set timing::extracted [file join tests cases charge extracted]
    set dir [file join $scratch stale]
    planted $dir [neds]
} -body {
    outcome {charge_arrival::main [list -corner tt -netlist [file join tests cases charge reordered.spice] -dir $dir]}
} -cleanup {
    pool_back
    set timing::extracted [file join $root build extracted]
} -match glob -output * -result [list error "x0_late: no report [file join $scratch stale x0_late report.txt]"]

test charge_arrival-6.5 {a missing netlist fails before any run} -body {
    outcome {charge_arrival::main [list -corner tt -netlist [file join $scratch none.spice] -dir [file join $scratch none]]}
} -result [list error "no netlist [file join $scratch none.spice]"]

test charge_arrival-6.6 {an unknown corner, or none, fails} -body {
    list [outcome {charge_arrival::main {-corner nokit}}] [outcome {charge_arrival::main {}}]
} -result {{error {unknown corner 'nokit', expected one of tt, ss}} {error {usage: charge_arrival.tcl -corner tt|ss ?-netlist FILE? ?-dir DIR?}}}

test charge_arrival-6.7 {the bench refuses a bad arrival before it simulates} -body {
    outcome {charge::main {-corner tt -arrival X5:100}}
} -result {error {unknown port 'X5' in the arrival 'X5:100', expected one of X0, X1, X2, X3}}

# Every run of the set starts the real bench, and ngspice refuses the macro,
# whose body names a cell that no netlist defines.
test charge_arrival-6.8 {runs that ngspice refuses fail the set, naming each} -setup {
    set timing::extracted [file join tests cases charge extracted]
    set workers [array get ::env FISBOX_WORKERS]
    set ::env(FISBOX_WORKERS) 3
} -body {
    set dir [file join $scratch refused]
    lassign [outcome {charge_arrival::main [list -corner tt -netlist [file join tests cases charge unknown_cell.spice] -dir $dir]}] status message
    set lines [split $message \n]
    list $status [lindex $lines 0] [llength $lines] [string match "x1_early: charge: ngspice failed for charge (*), see [file join $dir x1_early charge.log]" [lindex $lines 4]] \
        [string match "*Xdrive_x1 x1 x1_n in_x1 in_x1_n rz_x1 0 clk_drive_x1 *" [fileutil::cat [file join $dir x1_early charge.cir]]]
} -cleanup {
    unset ::env(FISBOX_WORKERS)
    array set ::env $workers
    set timing::extracted [file join $root build extracted]
} -match glob -output * -result [list error "9 of 9 arrival runs failed, see their progress.txt in [file join $scratch refused]" 10 1 1]

file delete -force $scratch
cleanupTests
