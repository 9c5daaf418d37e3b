# A test file with one passing test and one known miss
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
foreach step {1 2 3} {
    puts "known.test: line $step"
    flush stdout
    after 150
}
test known-1 {a passing test} -body {expr {1 + 1}} -result 2
test known-2 {a known miss} -constraints knownBug -body {expr {1 + 1}} -result 3
cleanupTests
