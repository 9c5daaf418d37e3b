# Test suite runner

package require Tcl 8.6
package require tcltest 2.5

# Count the files that report a summary, so a file that dies early is noticed
set reported 0
trace add variable ::tcltest::numTests(Total) write {apply {args {incr ::reported}}}

# Take the totals before tcltest resets them
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable numTestFiles
    variable skippedBecause
    set known 0
    if {[info exists skippedBecause(knownBug)]} {
        set known $skippedBecause(knownBug)
    }
    set ::totals [list $numTests(Passed) $numTests(Failed) $known \
        [expr {$numTestFiles - $::reported}]]
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] -verbose bps
tcltest::configure {*}$argv
tcltest::runAllTests

# Report the totals and set the exit code
lassign $totals passed failed known silent
if {$silent} {
    puts "$silent test files ended without a summary"
    incr failed $silent
}
if {$known} {
    puts "$known known misses skipped (run with -constraints knownBug)"
}
if {$passed + $failed == 0} {
    puts "no tests ran"
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
