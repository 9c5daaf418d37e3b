# Test suite runner

package require Tcl 8.6
package require tcltest 2.5

# Stop at once without the kit, which several test files simulate or place with
if {![info exists env(PDK_ROOT)]} {
    puts "PDK_ROOT is not set, and the tests need the ihp-sg13g2 kit under it"
    exit 1
}
if {![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts "no ihp-sg13g2 under PDK_ROOT=$env(PDK_ROOT)"
    exit 1
}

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

# Count the test files that wrote to stderr or exited abnormally: tcltest
# prints "Test file error:" for each and does not count them as failures
set file_errors 0
rename ::puts ::fisbox_puts
proc ::puts {args} {
    if {[string match "Test file error:*" [lindex $args end]]} {
        incr ::file_errors
    }
    ::fisbox_puts {*}$args
}

# Print the error of every failing test as well as its result
tcltest::configure -testdir [file dirname [file normalize [info script]]] -verbose bpse
tcltest::configure {*}$argv
tcltest::runAllTests

# Report the totals and set the exit code
lassign $totals passed failed known silent
if {$silent} {
    puts "$silent test files ended without a summary"
    incr failed $silent
}
if {$file_errors} {
    puts "$file_errors test files wrote to stderr or exited abnormally"
    incr failed $file_errors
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
