# A test file that exits after its one passing test, before its summary
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
foreach step {1 2 3} {
    puts "dying.test: line $step"
    flush stdout
    after 150
}
test dying-1 {a passing test} -body {expr {1 + 1}} -result 2
exit 1
