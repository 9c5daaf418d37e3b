# A test file whose one test passes but which writes a line to stderr, as a
# bench's progress does when a test file forgets to send it to stdout
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
test noisy-1 {one passing test} -body {expr {1 + 1}} -result 2
puts stderr "starting a run"
cleanupTests
