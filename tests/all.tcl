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

proc stop {message} {
    puts $message
    exit 1
}

# Read how many test files run at once, by default one a core
proc job_count {} {
    if {![info exists ::env(FISBOX_TEST_JOBS)]} {
        return [exec nproc]
    }
    set count $::env(FISBOX_TEST_JOBS)
    if {![regexp {^[1-9][0-9]*$} $count]} {
        stop "FISBOX_TEST_JOBS must be a positive whole number, not '$count'"
    }
    return $count
}

# Read the seconds that each test file took, from a costs list of
# "FILE SECONDS" lines and comments. Without the list every file counts as
# unlisted.
proc read_costs {path} {
    set costs {}
    if {![file exists $path]} {
        return $costs
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+\.test)\s+([0-9]+(?:\.[0-9]+)?)$} $line -> name seconds]} {
            stop "$path:$line_number: expected a test file and its seconds, not '$line'"
        }
        if {[dict exists $costs $name]} {
            stop "$path:$line_number: $name is listed twice"
        }
        dict set costs $name $seconds
    }
    return $costs
}

# Put the unlisted test files first, by name, and then the heaviest first, so
# that a new file is seen early and the longest one does not start last
proc by_cost {files costs} {
    set unlisted {}
    set listed {}
    foreach file [lsort $files] {
        set name [file tail $file]
        if {[dict exists $costs $name]} {
            lappend listed [list $file [dict get $costs $name]]
        } else {
            lappend unlisted $file
        }
    }
    set listed [lsort -real -decreasing -index 1 $listed]
    concat $unlisted [lmap entry $listed {lindex $entry 0}]
}

# Pass every option that differs from its default on to the test files, as
# runAllTests does, except the output file that this process writes
proc child_options {} {
    set options {}
    foreach option [tcltest::configure] {
        if {$option eq "-outfile"} {
            continue
        }
        set value [tcltest::configure $option]
        if {$value ne $tcltest::DefaultValue($option)} {
            lappend options $option $value
        }
    }
    return $options
}

# Start a test file in a process of its own
proc start {file} {
    set channel [open [list | [info nameofexecutable] $file {*}$::options] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel]
    set ::path($channel) $file
    set ::output($channel) ""
    set ::began($channel) [clock milliseconds]
    incr tcltest::numTestFiles
    puts [tcltest::outputChannel] "started [file tail $file]"
    flush [tcltest::outputChannel]
}

# Keep a test file's output until it ends. The pipe is closed blocking,
# because only then does close wait for the process and raise its stderr
# and exit status.
proc collect {channel} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failure ""
    if {[catch {close $channel} message]} {
        set failure $message
    }
    lappend ::ended $channel $failure
}

# Count a finished test file's summary and skips as runAllTests does, and
# print the rest of its output in one block
proc report {channel failure} {
    set file $::path($channel)
    set seconds [expr {([clock milliseconds] - $::began($channel)) / 1000.0}]
    set block [list [format "%s (%.1f s)" [file tail $file] $seconds]]
    set summary {^([^:]+):\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)}
    foreach line [split [string trimright $::output($channel) \n] \n] {
        if {[regexp $summary $line -> name total passed skipped failed]} {
            foreach index {Total Passed Skipped Failed} count [list $total $passed $skipped $failed] {
                incr tcltest::numTests($index) $count
            }
            if {$failed > 0} {
                lappend tcltest::failFiles $name
            }
            incr ::reported
        } elseif {[regexp {^Number of tests skipped for each constraint:|^\t(\d+)\t(.+)$} $line \
                match skipped constraint]} {
            if {[string match \t* $match]} {
                tcltest::AddToSkippedBecause $constraint $skipped
            }
        } else {
            lappend block $line
        }
    }
    if {$failure ne ""} {
        lappend block "Test file error: $failure"
        lappend ::file_errors [file tail $file]
    }
    puts [tcltest::outputChannel] [join $block \n]
    flush [tcltest::outputChannel]
    unset ::path($channel) ::output($channel) ::began($channel)
}

# Read the options, which each test file is given too, and print the error
# of every failing test as well as its result
tcltest::configure -testdir [file dirname [file normalize [info script]]] -verbose bpse
tcltest::configure {*}$argv
if {[tcltest::singleProcess]} {
    stop "-singleproc is not supported, as every test file runs in its own process"
}
set options [child_options]

# Order the test files and size the pool
set files [tcltest::GetMatchingFiles]
set costs_file [file join [tcltest::testsDirectory] costs.txt]
set queue [by_cost $files [read_costs $costs_file]]
set jobs [expr {min([job_count], max(1, [llength $queue]))}]
puts [tcltest::outputChannel] "Tests located in:  [tcltest::testsDirectory]"
if {![file exists $costs_file]} {
    puts [tcltest::outputChannel] "No costs.txt there, so the test files run in name order"
}
puts [tcltest::outputChannel] "Running [llength $queue] test files, $jobs at a time"
set started [clock milliseconds]

# Run the test files, reporting each one as it ends
set reported 0
set file_errors {}
set ended {}
array set path {}
while {[llength $queue] || [array size path]} {
    while {[llength $queue] && [array size path] < $jobs} {
        set queue [lassign $queue next]
        start $next
    }
    vwait ended
    foreach {channel failure} $ended {
        report $channel $failure
    }
    set ended {}
}
set seconds [expr {round(([clock milliseconds] - $started) / 1000.0)}]

# Take the totals before tcltest prints and resets them
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set known 0
if {[info exists tcltest::skippedBecause(knownBug)]} {
    set known $tcltest::skippedBecause(knownBug)
}
set silent [expr {$tcltest::numTestFiles - $reported}]
puts [tcltest::outputChannel] "\nTests ended at [clock format [clock seconds]], after $seconds s"
tcltest::cleanupTests 1
if {[llength $file_errors]} {
    puts [tcltest::outputChannel] "\nTest files exiting with errors: [join [lsort $file_errors] {, }]"
}

# Report the totals and set the exit code
if {$silent} {
    puts "$silent test files ended without a summary"
    incr failed $silent
}
if {[llength $file_errors]} {
    puts "[llength $file_errors] test files wrote to stderr or exited abnormally"
    incr failed [llength $file_errors]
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
