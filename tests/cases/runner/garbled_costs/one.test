# A test file that passes, beside a costs list that cannot be read
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
test one-1 {one passing test} -body {expr {1 + 1}} -result 2
cleanupTests
