# A test file that passes and writes nothing to stderr
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
test quiet-1 {one passing test} -body {expr {1 + 1}} -result 2
cleanupTests
