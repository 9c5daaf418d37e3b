# Sizing bench tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bpse
configure {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch [file join build tests sizing]
set cases [file join tests cases sizing]

# Load the bench into its own interpreter without running the sweep
# The bench ends a failed run with exit 1, so exit is turned into an error
# here and the bench's progress lines are kept to read its message.
proc bench_exit {{code 0}} {
    return -code error -errorcode [list SIZING EXIT $code] "bench exited with $code"
}
interp create bench
bench eval {rename exit {}}
interp alias bench exit {} bench_exit
bench eval [list source [file join $root benches sizing run.tcl]]

# Write the bench's decks under the scratch folder instead of build/sizing
bench eval [list set build_dir [file normalize [file join $scratch decks]]]

bench eval {
    set echo 1
    proc progress {text} {
        lappend ::said $text
        if {$::echo} {
            puts "    bench: $text"
        }
    }
}

# Run a script in the bench, returning ok and the result, exit, the code and
# the last message, or error and the message
proc outcome {script} {
    bench eval {set ::said {}}
    if {[catch {bench eval $script} result options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {SIZING EXIT}} {
            return [list exit [lindex $code 2] [lindex [bench eval {set ::said}] end]]
        }
        return [list error $result]
    }
    return [list ok $result]
}

# Set or clear a variable of the bench's environment, returning its old state
# Tcl keeps an environment array in each interpreter and an unset in one does
# not reach the other, so the bench's own array is changed here.
proc bench_env {name args} {
    set old [bench eval [list array get ::env $name]]
    bench eval [list unset -nocomplain ::env($name)]
    if {[llength $args]} {
        bench eval [list set ::env($name) [lindex $args 0]]
    }
    return $old
}

proc restore_env {name old} {
    bench eval [list unset -nocomplain ::env($name)]
    bench eval [list array set ::env $old]
}

# Fail a test that simulates unless PDK_ROOT holds the kit
proc need_kit {} {
    if {![bench eval {info exists ::env(PDK_ROOT)}]} {
        error "PDK_ROOT is not set, and this test simulates with the kit's models"
    }
    set kit [bench eval {set ::env(PDK_ROOT)}]
    if {![file isdirectory [file join $kit ihp-sg13g2]]} {
        error "no ihp-sg13g2 under PDK_ROOT=$kit"
    }
}

# Give each test an empty folder of its own
proc workspace {name} {
    set folder [file normalize [file join $::scratch $name]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read the measurements of one complete run and set some of them
proc results {args} {
    set results [bench eval [list read_results [file join $::cases complete]]]
    foreach {name value} $args {
        if {![dict exists $results $name]} {
            error "no $name in the complete run"
        }
        dict set results $name $value
    }
    return $results
}

# Set every losing-rail level of a run to one value
proc quiet {results level} {
    dict for {name value} $results {
        if {[regexp {_(stray|rest_true|rest_false)$} $name]} {
            dict set results $name $level
        }
    }
    return $results
}

# Set y0 of both wirings to evaluate in the given times in ns
proc timed {results eval_a eval_b} {
    set clk [dict get $results clk_rise]
    dict set results a_y0_rise [expr {$clk + $eval_a * 1e-9}]
    dict set results b_y0_rise [expr {$clk + $eval_b * 1e-9}]
    return $results
}

proc figure {corner results name} {
    lassign [outcome [list figures ss_test $corner $results]] status figures
    if {$status ne "ok"} {
        error "figures refused the run: $figures"
    }
    return [dict get $figures $name]
}

# Build a table of candidate -> eval_ns
proc table {args} {
    set table {}
    foreach {name eval} $args {
        dict set table $name eval_ns $eval
    }
    return $table
}

# Find the times where a column crosses a level upwards
proc rising {times values level} {
    set crossings {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            lappend crossings [expr {$previous_time + ($level - $previous) \
                * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $crossings
}

proc close_to {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

puts "slower wiring, worst rail and narrowest candidate"

test sizing-1.1 {eval_ns is the slower wiring when it is wiring a} -body {
    set results [timed [results] 1.40 1.30]
    lmap name {eval_ns_a eval_ns_b eval_ns} {format %.3f [figure ss $results $name]}
} -result {1.400 1.300 1.400}

test sizing-1.2 {eval_ns is the slower wiring when it is wiring b} -body {
    set results [timed [results] 1.30 1.40]
    format %.3f [figure ss $results eval_ns]
} -result 1.400

test sizing-1.3 {low_rail_v is the highest losing rail when it is the first one} -body {
    set results [quiet [results] 0.020]
    dict set results a_t2_stray 0.050
    format %.3f [figure ss $results low_rail_v]
} -result 0.050

test sizing-1.4 {low_rail_v is the highest losing rail when it is the last one} -body {
    set results [quiet [results] 0.020]
    dict set results b_y0_rest_false 0.050
    format %.3f [figure ss $results low_rail_v]
} -result 0.050

test sizing-1.5 {the narrower of two passing candidates is chosen when listed first} -body {
    outcome {choose {narrow {} wide {foot 1.0}} {narrow {eval_ns 1.40} wide {eval_ns 1.30}}}
} -result {ok narrow}

test sizing-1.6 {the narrower of two passing candidates is chosen when listed last} -body {
    outcome {choose {wide {foot 1.0} narrow {}} {wide {eval_ns 1.30} narrow {eval_ns 1.40}}}
} -result {ok narrow}

test sizing-1.7 {a failing narrow candidate gives way to the narrowest passing one} -body {
    set candidates {widest {foot 1.5} narrow {} wide {foot 1.0}}
    list [outcome [list choose $candidates [table widest 1.20 narrow 1.60 wide 1.30]]] \
        [outcome [list choose $candidates [table widest 1.20 narrow 1.30 wide 1.60]]]
} -result {{ok wide} {ok narrow}}

puts "evaluation limit"

test sizing-2.1 {a candidate at 1.471 ns is refused for a wider one at 1.469 ns} -body {
    outcome [list choose {narrow {} wide {foot 1.0}} [table narrow 1.471 wide 1.469]]
} -result {ok wide}

test sizing-2.2 {a candidate at 1.469 ns is accepted ahead of a wider one} -body {
    outcome [list choose {wide {foot 1.0} narrow {}} [table wide 1.300 narrow 1.469]]
} -result {ok narrow}

test sizing-2.3 {the limit holds on eval_ns derived from measured times} -body {
    set table {}
    dict set table narrow [lindex [outcome [list figures ss_narrow ss \
        [timed [results] 1.200 1.471]]] 1]
    dict set table wide [lindex [outcome [list figures ss_wide ss \
        [timed [results] 1.469 1.200]]] 1]
    outcome [list choose {narrow {} wide {foot 1.0}} $table]
} -result {ok wide}

puts "missing and garbled inputs"

test sizing-3.1 {a missing measurement fails, naming it} -body {
    outcome [list figures ss_missing ss [bench eval \
        [list read_results [file join $cases missing]]]]
} -result {exit 1 {error: ss_missing: no a_t4_stray measurement}}

test sizing-3.2 {every measurement of a run is required} -setup {
    bench eval {set echo 0}
} -body {
    set complete [results]
    set silent {}
    foreach name [dict keys $complete] {
        set status [lindex [outcome [list figures ss_test ss [dict remove $complete $name]]] 0]
        if {$status ne "exit"} {
            lappend silent $name
        }
    }
    list [dict size $complete] $silent
} -cleanup {
    bench eval {set echo 1}
} -result {53 {}}

test sizing-3.3 {a garbled number fails, naming the measurement} -body {
    lassign [outcome "figures ss_garbled ss \[read_results [list [file join $cases garbled_value]]\]"] \
        status code message
    list $status $code [string match *a_y0_rise* $message]
} -result {exit 1 1}

test sizing-3.4 {a measurement that is no number fails, naming it} -body {
    lassign [outcome "figures ss_garbled ss \[read_results [list [file join $cases garbled_text]]\]"] \
        status code message
    list $status $code [string match *a_y0_rise* $message]
} -result {exit 1 1}

test sizing-3.5 {a run without a log fails, naming the log} -body {
    set folder [workspace sizing-3.5]
    lassign [outcome [list read_results $folder]] status message
    list $status [string match "*[file join $folder chain.log]*" $message]
} -result {error 1}

test sizing-3.6 {a deck that ngspice refuses fails the sweep with ngspice's error} -body {
    set folder [workspace sizing-3.6]/broken
    file mkdir $folder
    file copy [file join $cases broken chain.cir] $folder
    outcome [list simulate_all [list $folder]]
} -result {exit 1 {error: ngspice failed in broken: unknown subckt: xa_t2 a_t2 a_t2_n rz 0 rz 0 clk vdd 0 sabl_nand}}

test sizing-3.7 {a sweep without ngspice on the path fails, naming ngspice} -setup {
    set folder [workspace sizing-3.7]
    set path [bench_env PATH $folder]
} -body {
    outcome [list simulate_all [list $folder]]
} -cleanup {
    restore_env PATH $path
} -result {exit 1 {error: ngspice is not on the PATH}}

test sizing-3.8 {a kit without its .spiceinit fails, naming the file} -setup {
    set kit [bench_env PDK_ROOT [workspace sizing-3.8]]
} -body {
    lassign [outcome [list write_deck ss_test ss [bench eval {set base_sizes}] 0]] \
        status message
    list $status [string match *.spiceinit* $message]
} -cleanup {
    restore_env PDK_ROOT $kit
} -result {error 1}

test sizing-3.9 {no candidate within the limit fails, naming the limit} -body {
    outcome [list choose {narrow {} wide {foot 1.0}} [table narrow 1.471 wide 1.500]]
} -result {exit 1 {error: no candidate evaluates within 1.47 ns at ss}}

test sizing-3.10 {a bench without PDK_ROOT fails, naming it} -setup {
    set kit [bench_env PDK_ROOT]
} -body {
    outcome [list write_deck ss_test ss [bench eval {set base_sizes}] 0]
} -cleanup {
    restore_env PDK_ROOT $kit
} -result {exit 1 {error: PDK_ROOT is not set}}

puts "losing rails"

test sizing-4.1 {a losing rail just above 10% of 1.08 V fails at ss} -body {
    set outcomes {}
    foreach name {a_t2_stray a_y0_stray b_t3_rest_true b_y1_rest_false} {
        lappend outcomes [outcome [list figures ss_test ss [results $name 0.1081]]]
    }
    set outcomes
} -result [list \
    {exit 1 {error: ss_test: a_t2_stray reached 0.108 V}} \
    {exit 1 {error: ss_test: a_y0_stray reached 0.108 V}} \
    {exit 1 {error: ss_test: b_t3_rest_true reached 0.108 V}} \
    {exit 1 {error: ss_test: b_y1_rest_false reached 0.108 V}}]

test sizing-4.2 {a losing rail just below 10% of 1.08 V passes at ss} -body {
    set levels {}
    foreach name {a_t2_stray a_y0_stray b_t3_rest_true b_y1_rest_false} {
        lappend levels [figure ss [results $name 0.1079] low_rail_v]
    }
    set levels
} -result {0.1079 0.1079 0.1079 0.1079}

test sizing-4.3 {the limit follows the 1.2 V supply at tt} -body {
    list [lindex [outcome [list figures tt_test tt [results a_y1_stray 0.1201]]] 0] \
        [figure tt [results a_y1_stray 0.1199] low_rail_v]
} -result {exit 0.1199}

puts "chain and candidates"

test sizing-5.1 {every level expects the value of the chain logic for x = 0110} -body {
    set inputs [bench eval {set side_values}]
    dict with inputs {
        set t2 [expr {$x1 & $x2}]
        set y2 [expr {$t2 ^ $x0}]
        set t3 [expr {$y2 & $y3}]
        set y1 [expr {$t3 ^ $x3}]
        set t4 [expr {$y1 & $y2}]
        set y0 [expr {$t4 ^ $x2}]
    }
    set levels [bench eval {set levels}]
    list [dict keys $levels] [expr {$levels eq [list t2 $t2 y2 $y2 t3 $t3 y1 $y1 t4 $t4 y0 $y0]}]
} -result {{t2 y2 t3 y1 t4 y0} 1}

test sizing-5.2 {every candidate footer fits the 1.88 um drawn in two fingers} -body {
    set wide {}
    dict for {name overrides} [bench eval {set candidates}] {
        if {[dict exists $overrides foot] && [dict get $overrides foot] > 1.88} {
            lappend wide $name
        }
    }
    set wide
} -result {}

test sizing-5.3 {the header names the last commit of the inputs, not a later one of the report} -setup {
    set folder [workspace sizing-5.3]
    set repo_dir [bench eval {set repo_dir}]
    foreach path {benches/sizing/run.tcl cells/fisbox_and2_1.tcl gen/views.tcl benches/sizing/results.txt} {
        file mkdir [file dirname [file join $folder $path]]
        spit [file join $folder $path] "# $path\n"
    }
    exec git -C $folder init -q
    exec git -C $folder add benches cells gen
    exec git -C $folder -c user.name=bench -c user.email=bench@localhost commit -q -m inputs
    set inputs [exec git -C $folder rev-parse --short HEAD]
    spit [file join $folder benches sizing results.txt] "new\n"
    exec git -C $folder -c user.name=bench -c user.email=bench@localhost commit -q -a -m report
    bench eval [list set repo_dir $folder]
} -body {
    list [expr {[exec git -C $folder rev-parse --short HEAD] ne $inputs}] \
        [expr {[bench eval source_revision] eq "inputs at commit $inputs"}]
} -cleanup {
    bench eval [list set repo_dir $repo_dir]
} -result {1 1}

test sizing-5.4 {the header says when an input has uncommitted changes} -setup {
    set folder [file join $scratch sizing-5.3]
    set repo_dir [bench eval {set repo_dir}]
    spit [file join $folder cells fisbox_and2_1.tcl] "# changed\n"
    bench eval [list set repo_dir $folder]
} -body {
    bench eval source_revision
} -cleanup {
    bench eval [list set repo_dir $repo_dir]
} -result "inputs at commit $inputs with uncommitted changes"

puts "workers"

test sizing-7.1 {FISBOX_WORKERS sets the number of decks run at once} -setup {
    set saved [bench_env FISBOX_WORKERS 3]
} -body {
    outcome workers
} -cleanup {
    restore_env FISBOX_WORKERS $saved
} -result {ok 3}

test sizing-7.2 {without FISBOX_WORKERS every core runs a deck} -setup {
    set saved [bench_env FISBOX_WORKERS]
} -body {
    expr {[outcome workers] eq [list ok [exec nproc]]}
} -cleanup {
    restore_env FISBOX_WORKERS $saved
} -result 1

test sizing-7.3 {a count that is no positive whole number fails, naming it} -setup {
    set saved [bench_env FISBOX_WORKERS]
} -body {
    set outcomes {}
    foreach count {0 -2 two 1.5 {} { 2}} {
        bench_env FISBOX_WORKERS $count
        lappend outcomes [outcome workers]
    }
    set outcomes
} -cleanup {
    restore_env FISBOX_WORKERS $saved
} -result [list \
    {exit 1 {error: FISBOX_WORKERS must be a positive whole number, not '0'}} \
    {exit 1 {error: FISBOX_WORKERS must be a positive whole number, not '-2'}} \
    {exit 1 {error: FISBOX_WORKERS must be a positive whole number, not 'two'}} \
    {exit 1 {error: FISBOX_WORKERS must be a positive whole number, not '1.5'}} \
    {exit 1 {error: FISBOX_WORKERS must be a positive whole number, not ''}} \
    {exit 1 {error: FISBOX_WORKERS must be a positive whole number, not ' 2'}}]

# Stand in for ngspice with a run that ends at the next event, recording how
# many runs were going when each one started
test sizing-7.4 {the sweep keeps FISBOX_WORKERS decks running and no more} -setup {
    set saved [bench_env FISBOX_WORKERS]
    bench eval {
        set echo 0
        rename launch ngspice_launch
        proc launch {run_dir} {
            incr ::running
            lappend ::started $::running
            after 0 {incr ::running -1}
        }
    }
} -body {
    set peaks {}
    foreach count {1 3} {
        bench_env FISBOX_WORKERS $count
        bench eval {set ::started {}}
        set result [outcome {simulate_all {d1 d2 d3 d4 d5}}]
        if {[lindex $result 0] ne "ok"} {
            error "the sweep stopped: [lindex $result end]"
        }
        set started [bench eval {set ::started}]
        lappend peaks [llength $started] [tcl::mathfunc::max {*}$started]
    }
    set peaks
} -cleanup {
    bench eval {
        rename launch {}
        rename ngspice_launch launch
        set echo 1
    }
    restore_env FISBOX_WORKERS $saved
} -result {5 1 5 3}

puts "eval_ns against the waveform (one ngspice run)"

test sizing-6.1 {eval_ns matches the 50% crossings of the written waveform} -body {
    need_kit
    set folder [workspace sizing-6.1]
    bench eval [list set build_dir $folder]
    set sizes [bench eval {dict merge $base_sizes {foot 1.88 invp 0.75 xp 0.35 invn 0.35}}]
    set run_dir [bench eval [list write_deck ss_wave ss $sizes 0]]

    # write the clock and both y0_n rails next to the measurements
    set deck [file join $run_dir chain.cir]
    set text [slurp $deck]
    set write "set wr_singlescale\nset wr_vecnames\nwrdata chain.dat v(clk) v(a_y0_n) v(b_y0_n)\nquit\n"
    if {![regsub {\nquit\n} $text \n$write text]} {
        error "no quit line in $deck"
    }
    spit $deck $text

    puts "    simulating [file tail $run_dir]"
    lassign [outcome [list simulate_all [list $run_dir]]] status message
    if {$status ne "ok"} {
        error "simulation failed: $message"
    }
    set figures [bench eval [list figures ss_wave ss [bench eval [list read_results $run_dir]]]]

    # read the waveform
    set lines [split [string trim [slurp [file join $run_dir chain.dat]]] \n]
    if {[llength [lindex $lines 0]] != 4 || [llength $lines] < 1000} {
        error "unexpected waveform [file join $run_dir chain.dat]"
    }
    foreach column {time clk a b} {
        set $column {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "unparsed waveform line: $line"
        }
        lassign $line t_value clk_value a_value b_value
        lappend time $t_value
        lappend clk $clk_value
        lappend a $a_value
        lappend b $b_value
    }

    # measure from the second CLK rise to the first y0_n rise after it
    set half [expr {[tcl::mathfunc::max {*}$clk] / 2.0}]
    set clk_rise [lindex [rising $time $clk $half] 1]
    set checks {}
    foreach wiring {a b} {
        set rail_rise ""
        foreach crossing [rising $time [set $wiring] $half] {
            if {$crossing > $clk_rise} {
                set rail_rise $crossing
                break
            }
        }
        if {$rail_rise eq ""} {
            error "y0_n of wiring $wiring does not rise after CLK"
        }
        set reference [expr {($rail_rise - $clk_rise) * 1e9}]
        set reported [dict get $figures eval_ns_$wiring]
        puts [format "    wiring %s: eval_ns %.4f, waveform %.4f" $wiring $reported $reference]
        lappend checks [close_to $reported $reference 0.02]
    }
    lappend checks [close_to [dict get $figures eval_ns] \
        [expr {max([dict get $figures eval_ns_a], [dict get $figures eval_ns_b])}] 1e-9]
} -result {1 1 1}

interp delete bench
cleanupTests
