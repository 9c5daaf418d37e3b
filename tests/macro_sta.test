# Tests of the macro's Liberty against the timing bench (benches/macro_sta.tcl)

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch [file normalize [file join build tests macro_sta]]
source [file join $root benches macro_sta.tcl]

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# An OpenSTA report with the given arrival of each rail, in rail order
proc report {values} {
    set lines {}
    foreach rail $macro_sta::rails value $values {
        lappend lines "RAIL $rail" "Startpoint: CLK (input port clocked by clk)" \
            "   $value   data arrival time" ""
    }
    return [join $lines \n]
}

set eight {1.0 1.1 1.2 1.3 0.5 0.6 0.7 0.8}

puts "reading OpenSTA's report"

test macro_sta-1.1 {every rail's arrival is read} -body {
    dict values [macro_sta::arrivals [report $eight]]
} -result $eight

test macro_sta-1.2 {a rail with no arrival fails} -body {
    set text [report [lrange $eight 0 6]]
    outcome {macro_sta::arrivals $text}
} -result {error {OpenSTA gave no arrival time for Y3_N}}

test macro_sta-1.3 {two arrivals under one rail fail} -body {
    set text "[report $eight]\n   2.0   data arrival time"
    outcome {macro_sta::arrivals $text}
} -result {error {two arrival times for Y3_N}}

test macro_sta-1.4 {an arrival that is no number fails} -body {
    set text [string map {"1.1   data" "1.1.1   data"} [report $eight]]
    outcome {macro_sta::arrivals $text}
} -result {error {Y0_N: arrival '1.1.1' is not a number}}

test macro_sta-1.5 {a warning of OpenSTA fails} -body {
    set text "Warning: macro_sta.v line 3, module fisbox_nokit not found\n[report $eight]"
    outcome {macro_sta::arrivals $text}
} -result {error {OpenSTA: Warning: macro_sta.v line 3, module fisbox_nokit not found}}

puts "the latest rail"

test macro_sta-2.1 {the latest rail, the later one second} -body {
    macro_sta::latest {Y0 1.2 Y1 1.5}
} -result {Y1 1.5}

test macro_sta-2.2 {the latest rail, the later one first} -body {
    macro_sta::latest {Y0 1.5 Y1 1.2}
} -result {Y0 1.5}

test macro_sta-2.3 {no arrival fails} -body {
    outcome {macro_sta::latest {}}
} -result {error {no arrival time}}

puts "the bench's report"

set timing [fileutil::cat [file join tests cases macro_sta timing_results.txt]]

test macro_sta-3.1 {eval_ns of each corner from its own part} -body {
    list [macro_sta::bench_eval $timing tt] [macro_sta::bench_eval $timing ss]
} -result {1.389 2.278}

test macro_sta-3.2 {a corner that the report lacks fails} -body {
    outcome {macro_sta::bench_eval $timing nokit}
} -result {error {the timing report has no eval_ns at nokit}}

test macro_sta-3.3 {a garbled eval_ns fails} -body {
    set text [string map {"eval_ns = 2.278" "eval_ns = 2.2x8"} $timing]
    outcome {macro_sta::bench_eval $text ss}
} -result {error {eval_ns at ss is '2.2x8'}}

puts "the band"

test macro_sta-4.1 {the band's ends pass} -body {
    list [format %.3f [macro_sta::judge 0.95 1.0]] [format %.3f [macro_sta::judge 1.2 1.0]]
} -result {0.950 1.200}

test macro_sta-4.2 {just under the band fails} -body {
    outcome {macro_sta::judge 0.949 1.0}
} -result {error {OpenSTA's 0.9490 ns is 0.949 times the bench's 1.0000 ns, outside 0.95 to 1.2}}

test macro_sta-4.3 {just over the band fails} -body {
    outcome {macro_sta::judge 1.201 1.0}
} -result {error {OpenSTA's 1.2010 ns is 1.201 times the bench's 1.0000 ns, outside 0.95 to 1.2}}

test macro_sta-4.4 {twice the bench fails, and so does half of it} -body {
    list [lindex [outcome {macro_sta::judge 2.0 1.0}] 0] [lindex [outcome {macro_sta::judge 0.5 1.0}] 0]
} -result {error error}

puts "runs"

test macro_sta-5.1 {a missing timing report fails} -body {
    outcome {macro_sta::main [list -corner tt -timing [file join $scratch none.txt] -dir [file join $scratch run]]}
} -result [list error "no timing report [file join $scratch none.txt] (make timing)"]

test macro_sta-5.2 {an unknown corner fails} -body {
    outcome {macro_sta::main {-corner nokit}}
} -result {error {unknown corner 'nokit', expected one of tt, ss}}

foreach corner {tt ss} number {1 2} {
    test macro_sta-6.$number "the committed Liberty at $corner agrees with the committed timing bench" -body {
        set code [catch {exec [info nameofexecutable] benches/macro_sta.tcl -corner $corner \
            -dir [file join $scratch $corner] 2>@1} output]
        list $code [regexp -line {^ratio = } $output]
    } -result {0 1}
}

cleanupTests
