# Tests of the test runner tests/all.tcl

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

# Exit code and whole output of the runner on one folder of test files, with
# the environment changed by name and value, where an empty value unsets it
proc run_all {folder changes args} {
    set saved {}
    foreach {name value} $changes {
        lappend saved $name [array get ::env $name]
        unset -nocomplain ::env($name)
        if {$value ne ""} {
            set ::env($name) $value
        }
    }
    try {
        set code [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
            -testdir [file join $::cases $folder] {*}$args 2>@1} output options]
    } finally {
        foreach {name old} $saved {
            unset -nocomplain ::env($name)
            array set ::env $old
        }
    }
    set status 0
    if {$code} {
        set failure [dict get $options -errorcode]
        if {[lindex $failure 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $failure 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# Exit code and last line of the runner on one folder of test files
proc runner {folder {jobs 2} args} {
    lassign [run_all $folder [list FISBOX_TEST_JOBS $jobs] {*}$args] status output
    return [list $status [lindex [split $output \n] end]]
}

# Exit code and the lines that add up a run
proc totals {folder jobs} {
    lassign [run_all $folder [list FISBOX_TEST_JOBS $jobs]] status output
    set pattern {^(?:all\.tcl:\t.*|\d+ test files .*|\d+ known misses .*|\d+ passed, \d+ failed)$}
    list $status [regexp -all -inline -line $pattern $output]
}

# Lines printed under each test file's heading, in the order of the headings
proc blocks {output} {
    set blocks {}
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^(\S+\.test) \([0-9.]+ s\)$} $line -> name]} {
            dict set blocks $name {}
        } elseif {$name ne ""} {
            dict lappend blocks $name $line
        }
    }
    return $blocks
}

# Lines that a test file printed outside its own block
proc strays {output} {
    set strays {}
    dict for {name lines} [blocks $output] {
        foreach line $lines {
            if {[regexp {^(\S+\.test): line \d$} $line -> owner] && $owner ne $name} {
                lappend strays $line
            }
        }
    }
    return $strays
}

puts "totals"

test runner-1.1 {a folder of passing quiet test files passes} -body {
    runner quiet
} -result {0 {1 passed, 0 failed}}

test runner-1.2 {a test file that writes to stderr fails the run, though its tests pass} -body {
    runner noisy
} -result {1 {1 passed, 1 failed}}

test runner-1.3 {a folder without test files fails} -body {
    runner none
} -match glob -result {1 *}

set mixed [list 1 [list \
    "all.tcl:\tTotal\t7\tPassed\t5\tSkipped\t1\tFailed\t1" \
    {1 test files ended without a summary} \
    {2 test files wrote to stderr or exited abnormally} \
    {1 known misses skipped (run with -constraints knownBug)} \
    {5 passed, 4 failed}]]

test runner-1.4 {passing, failing, known-miss, stderr and dying test files add up, one at a time} -body {
    totals mixed 1
} -result $mixed

test runner-1.5 {the same test files add up the same, three at a time} -body {
    totals mixed 3
} -result $mixed

puts "output and order"

test runner-2.1 {each test file's output is printed whole, three at a time} -body {
    lassign [run_all mixed {FISBOX_TEST_JOBS 3}] status output
    list [lsort [dict keys [blocks $output]]] [regexp -all -line {^\S+\.test: line \d$} $output] \
        [strays $output]
} -result {{dying.test failing.test known.test passing.test stderr.test} 15 {}}

test runner-2.2 {the error of a test file is printed in its own block} -body {
    set blocks [blocks [lindex [run_all mixed {FISBOX_TEST_JOBS 3}] 1]]
    lsort -stride 2 -index 0 [dict map {name lines} $blocks {lsearch -all -inline $lines "Test file error:*"}]
} -result {dying.test {{Test file error: child process exited abnormally}} failing.test {} known.test {} passing.test {} stderr.test {{Test file error: stderr.test: a progress line on stderr}}}

test runner-2.3 {unlisted test files start first, then the heaviest first} -body {
    dict keys [blocks [lindex [run_all mixed {FISBOX_TEST_JOBS 1}] 1]]
} -result {dying.test stderr.test known.test failing.test passing.test}

test runner-2.4 {-file runs the named test files only} -body {
    lassign [run_all mixed {FISBOX_TEST_JOBS 2} -file {passing.test known.test}] status output
    list $status [lsort [dict keys [blocks $output]]] [lindex [split $output \n] end]
} -result {0 {known.test passing.test} {3 passed, 0 failed}}

puts "refused settings"

test runner-3.1 {a FISBOX_TEST_JOBS that is no positive whole number stops the run} -body {
    lmap jobs {0 -1 two 1.5} {runner quiet $jobs}
} -result {{1 {FISBOX_TEST_JOBS must be a positive whole number, not '0'}} {1 {FISBOX_TEST_JOBS must be a positive whole number, not '-1'}} {1 {FISBOX_TEST_JOBS must be a positive whole number, not 'two'}} {1 {FISBOX_TEST_JOBS must be a positive whole number, not '1.5'}}}

test runner-3.2 {a costs line without seconds stops the run, naming the line} -body {
    runner garbled_costs
} -result [list 1 "[file join $cases garbled_costs costs.txt]:2: expected a test file and its seconds, not 'one.test fast'"]

test runner-3.3 {a test file listed twice in the costs stops the run, naming the line} -body {
    runner twice_costs
} -result [list 1 "[file join $cases twice_costs costs.txt]:3: one.test is listed twice"]

test runner-3.4 {the run stops at once without PDK_ROOT} -body {
    lassign [run_all quiet {PDK_ROOT {}}] status output
    list $status $output
} -result {1 {PDK_ROOT is not set, and the tests need the ihp-sg13g2 kit under it}}

cleanupTests
