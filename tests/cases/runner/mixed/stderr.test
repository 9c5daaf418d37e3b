# A test file whose one test passes but which writes a line to stderr
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
foreach step {1 2 3} {
    puts "stderr.test: line $step"
    flush stdout
    after 150
}
test stderr-1 {a passing test} -body {expr {1 + 1}} -result 2
puts stderr "stderr.test: a progress line on stderr"
cleanupTests
