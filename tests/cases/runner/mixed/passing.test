# A test file whose two tests pass
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
foreach step {1 2 3} {
    puts "passing.test: line $step"
    flush stdout
    after 150
}
test passing-1 {one passing test} -body {expr {1 + 1}} -result 2
test passing-2 {another passing test} -body {expr {2 + 2}} -result 4
cleanupTests
