# DPDN floating node check tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set check [file join $root checks dpdn.tcl]
set cases [file join tests cases dpdn]
set scratch [file normalize [file join build tests dpdn]]
set extracted [file join $scratch extracted]
set gates {fisbox_and2_1 fisbox_xor2_1 fisbox_sbox4}

# Extract the gates and the macro afresh, so a stale or missing netlist fails
# the clean runs below instead of passing them
file delete -force $extracted
file mkdir $extracted
puts "extracting [join $gates {, }]"
if {[catch {exec signoff extract signoff/fisbox.toml {*}$gates -j 3 \
        --out [file join $scratch extract_log] --to $extracted 2>@1} message]} {
    puts "    signoff extract failed: $message"
}

source $check
proc dpdn::progress {text} {
    puts "    $text"
}

# Outcome of a script: ok and the result, or error and the message
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# Run the check as a user would: exit code, output and messages
proc run_check {args} {
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] $::check {*}$args 2> $errors} output options]
    set status 0
    if {$code} {
        set failure [dict get $options -errorcode]
        if {[lindex $failure 0] ne "CHILDSTATUS"} {
            return [list error $output ""]
        }
        set status [lindex $failure 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    foreach line [split $output \n] {
        puts "    $line"
    }
    return [list $status $output [string trim [fileutil::cat $errors]]]
}

proc netlist {name} {
    file join $::extracted $name.spice
}

# Gates, states and findings of one netlist
proc tally {path} {
    set result [dpdn::check_netlist $path]
    lmap key {gates states findings} {dict get $result $key}
}

puts "clean gates"

test dpdn-1.1 {the extracted AND has no floating node in its four states} -body {
    tally [netlist fisbox_and2_1]
} -result {1 4 {}}

test dpdn-1.2 {the extracted XOR has no floating node in its four states} -body {
    tally [netlist fisbox_xor2_1]
} -result {1 4 {}}

test dpdn-1.3 {the extracted macro has no floating node in any of its eight gates} -body {
    tally [netlist fisbox_sbox4]
} -result {8 32 {}}

test dpdn-1.4 {the schematic AND passes too} -body {
    tally spice/fisbox_and2_1.spice
} -result {1 4 {}}

test dpdn-1.5 {the three extracted netlists pass from the command line} -body {
    lassign [run_check {*}[lmap gate $gates {netlist $gate}]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {dpdn: PASS, no floating node in 10 gates of 3 netlists over 40 states}}

puts "floating nodes"

test dpdn-2.1 {the four-transistor AND leaves xa floating while A and B are both low} -body {
    dict get [dpdn::check_netlist [file join $cases four_transistor.spice]] findings
} -result {{fisbox_and2_1 {A=0 B=0} xa}}

test dpdn-2.2 {the four-transistor AND fails from the command line, saying what it found} -body {
    lassign [run_check [netlist fisbox_and2_1] [file join $cases four_transistor.spice]] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {1 {{dpdn: fisbox_and2_1 A=0 B=0: floating DPDN node xa} {dpdn: FAIL, 1 floating DPDN node in 2 gates of 2 netlists over 8 states}}}

# Drop the B device from XB to N1 of UY3, which leaves XB on A_N alone
test dpdn-2.3 {a macro gate without one B device is caught in both states of B high} -body {
    set kept {}
    set dropped 0
    foreach line [split [fileutil::cat [netlist fisbox_sbox4]] \n] {
        if {[regexp {^X\S+ (xuy3_xb t1 xuy3_n1|xuy3_n1 t1 xuy3_xb) } $line]} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    set path [file join $scratch fisbox_sbox4_cut.spice]
    fileutil::writeFile $path [join $kept \n]
    list $dropped [dict get [dpdn::check_netlist $path] findings]
} -result {1 {{fisbox_sbox4/UY3 {A=0 B=1 (X1_N t1 high)} xuy3_com} {fisbox_sbox4/UY3 {A=0 B=1 (X1_N t1 high)} xuy3_xb} {fisbox_sbox4/UY3 {A=1 B=1 (X1 t1 high)} xuy3_xb}}}

test dpdn-2.4 {the hand netlist of the described AND passes} -body {
    dict get [dpdn::check_netlist [file join $cases clean.spice]] findings
} -result {}

puts "netlists the check cannot run on"

test dpdn-3.1 {a missing netlist fails, naming it} -body {
    outcome {dpdn::check_netlist [file join $scratch nokit.spice]}
} -result [list error "[file join $scratch nokit.spice]: cannot read netlist"]

test dpdn-3.2 {a netlist without N2 fails, naming it} -body {
    outcome {dpdn::check_netlist [file join $cases no_n2.spice]}
} -result {error {tests/cases/dpdn/no_n2.spice: fisbox_and2_1: N2 (n2) is on no transistor of the netlist}}

test dpdn-3.3 {a transistor without its bulk fails, naming the line} -body {
    outcome {dpdn::check_netlist [file join $cases garbled.spice]}
} -result {error {tests/cases/dpdn/garbled.spice: line 15: X12 needs drain, gate, source, bulk and model, got 'X12 xa B_N n2 sg13_lv_nmos w=0.71u l=0.13u'}}

test dpdn-3.4 {a DPDN device gated by a net that is no input fails} -body {
    outcome {dpdn::check_netlist [file join $cases ungated.spice]}
} -result {error {tests/cases/dpdn/ungated.spice: fisbox_and2_1: DPDN device X6 (line 9) is gated by out, which is not an input rail (A A_N B B_N)}}

test dpdn-3.5 {a netlist without .ends fails} -body {
    outcome {dpdn::check_netlist [file join $cases cut_short.spice]}
} -result {error {tests/cases/dpdn/cut_short.spice: no .ends, the netlist is cut short}}

test dpdn-3.6 {a cell without a description fails} -body {
    outcome {dpdn::check_netlist [file join $cases unknown_cell.spice]}
} -result {error {tests/cases/dpdn/unknown_cell.spice: no description cells/fisbox_nand9_1.tcl of fisbox_nand9_1}}

test dpdn-3.7 {a resistor, which would split a net, fails} -body {
    outcome {dpdn::check_netlist [file join $cases resistor.spice]}
} -result {error {tests/cases/dpdn/resistor.spice: line 25: resistor R1, expected an extraction with capacitors only}}

test dpdn-3.8 {a hierarchical netlist fails} -body {
    outcome {dpdn::check_netlist spice/fisbox_sbox4.spice}
} -result {error {spice/fisbox_sbox4.spice: line 4: XUT1 is an instance of 'fisbox_and2_1', expected a flat netlist of sg13_lv_nmos and sg13_lv_pmos}}

test dpdn-3.9 {a cell without a SABL gate fails} -body {
    outcome {dpdn::check_netlist spice/fisbox_clkbuf_4.spice}
} -result {error {spice/fisbox_clkbuf_4.spice: fisbox_clkbuf_4 holds no SABL gate}}

test dpdn-3.10 {a failure from the command line exits 2 with the message} -body {
    lassign [run_check [file join $cases clean.spice] [file join $cases no_n2.spice]] status output messages
    list $status $messages
} -result {2 {dpdn: tests/cases/dpdn/no_n2.spice: fisbox_and2_1: N2 (n2) is on no transistor of the netlist}}

test dpdn-3.11 {no netlist given fails with the usage} -body {
    lrange [run_check] 0 end
} -result {2 {} {dpdn: usage: tclsh checks/dpdn.tcl NETLIST...}}

cleanupTests
