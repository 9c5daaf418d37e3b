# A test file with one passing and one failing test
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
foreach step {1 2 3} {
    puts "failing.test: line $step"
    flush stdout
    after 150
}
test failing-1 {a passing test} -body {expr {1 + 1}} -result 2
test failing-2 {a failing test} -body {expr {1 + 1}} -result 3
cleanupTests
