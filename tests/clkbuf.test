# Clock driver bench tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases clkbuf]
set scratch [file normalize [file join build tests clkbuf]]

source [file join $root benches clkbuf.tcl]
proc clkbuf::progress {text} {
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

puts "measurements"

test clkbuf-1.1 {a complete log is read in ps} -body {
    set values [clkbuf::read_log [fileutil::cat [file join $cases good.log]]]
    lmap name {rise fall delay_rise delay_fall} {format %.1f [dict get $values $name]}
} -result {136.6 129.5 160.8 166.6}

test clkbuf-1.2 {a garbled measurement fails, naming it} -body {
    outcome {clkbuf::read_log [fileutil::cat [file join $cases garbled.log]]}
} -result {error {measurement fall is not a number: '1.29x5e-10'}}

test clkbuf-1.3 {a missing measurement fails, naming it} -body {
    outcome {clkbuf::read_log [fileutil::cat [file join $cases missing.log]]}
} -result {error {no measurement delay_fall in the ngspice output}}

test clkbuf-1.4 {a measurement that ngspice reports failed fails} -body {
    outcome {clkbuf::read_log [fileutil::cat [file join $cases failed.log]]}
} -result {error {ngspice could not measure delay_rise}}

puts "rise against fall"

# Percent to two places and the verdict
proc judged {rise fall} {
    lassign [clkbuf::mismatch $rise $fall] percent within
    list [format %.2f $percent] $within
}

test clkbuf-2.1 {9.9 % apart is within the 10 %, either edge the slower} -body {
    list [judged 100.0 90.1] [judged 90.1 100.0]
} -result {{9.90 1} {9.90 1}}

test clkbuf-2.2 {10.1 % apart is over it, either edge the slower} -body {
    list [judged 100.0 89.9] [judged 89.9 100.0]
} -result {{10.10 0} {10.10 0}}

test clkbuf-2.3 {an edge that is not positive fails} -body {
    outcome {clkbuf::mismatch 0 0}
} -result {error {rise and fall must be positive, not 0 and 0 ps}}

puts "runs"

test clkbuf-3.1 {a missing netlist fails, naming it} -body {
    file mkdir [file join $scratch empty]
    outcome {clkbuf::main [list -netlists [file join $scratch empty] -dir [file join $scratch run]]}
} -result [list error "no netlist [file join $scratch empty fisbox_clkbuf_4.spice]"]

test clkbuf-3.2 {an unknown corner fails} -body {
    outcome {clkbuf::main {-corner nokit}}
} -result {error {unknown corner 'nokit', expected one of tt, ss}}

# Run the bench at tt on the extracted cells and on their schematics. The
# extracted edges are slower, most of all the fall (136.6 against 117.6 ps
# rising and 129.5 against 88.3 ps falling on the layout of the commit that
# added this test),
# so the two runs must agree within a factor of 1.6 on each edge, which still
# catches a driver scaled by two. The schematic's own rise and fall differ by
# more than 10 %, so its run may end with the bench's refusal.
proc bench_run {netlists dir} {
    catch {exec [info nameofexecutable] benches/clkbuf.tcl -corner tt -netlists $netlists -dir $dir 2>@1} output
    foreach line [split $output \n] {
        if {[regexp {^(\w+)_ps = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
        if {[regexp {^mismatch_pct = (\S+)$} $line -> value]} {
            dict set values mismatch $value
        }
    }
    puts "    [string trim [lindex [split $output \n] end]]"
    return $values
}

test clkbuf-4.1 {the extracted driver agrees with its schematic within a factor of 1.6 on both edges} -body {
    exec signoff extract signoff/fisbox.toml fisbox_clkbuf_4 fisbox_and2_1 --out [file join $scratch extract_log] \
        --to [file join $scratch extracted] 2>@1
    set extracted [bench_run [file join $scratch extracted] [file join $scratch extracted_run]]
    set schematic [bench_run spice [file join $scratch schematic_run]]
    set far {}
    foreach edge {rise fall} {
        set ratio [expr {[dict get $extracted $edge] / [dict get $schematic $edge]}]
        puts [format "    %s: extracted %.1f ps, schematic %.1f ps" $edge \
            [dict get $extracted $edge] [dict get $schematic $edge]]
        if {$ratio < 1 / 1.6 || $ratio > 1.6} {
            lappend far $edge
        }
    }
    list $far [expr {[dict get $extracted mismatch] <= 10.0}]
} -result {{} 1}

cleanupTests
