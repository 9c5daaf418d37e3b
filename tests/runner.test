# Tests of the test runner tests/all.tcl

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

# Exit code and last line of the runner on one folder of test files
proc runner {folder} {
    set code [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
        -testdir [file join $::cases $folder] 2>@1} output options]
    set status 0
    if {$code} {
        set failure [dict get $options -errorcode]
        if {[lindex $failure 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $failure 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test runner-1.1 {a folder of passing quiet test files passes} -body {
    runner quiet
} -result {0 {1 passed, 0 failed}}

test runner-1.2 {a test file that writes to stderr fails the run, though its tests pass} -body {
    runner noisy
} -result {1 {1 passed, 1 failed}}

test runner-1.3 {a folder without test files fails} -body {
    runner none
} -match glob -result {1 *}

cleanupTests
