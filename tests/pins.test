# Pin access spot tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source layout/pinspots.tcl

proc case {name} {
    return [file join tests cases pins $name.lef]
}

# Report the misses of one probe, or its error
proc probe {name} {
    if {[catch {pinspots::check [case $name]} result]} {
        return "error: $result"
    }
    return [llength $result]
}

# Limits of the Via1_XY spot, each just inside and just past
test pins-1.1 {0.71 x 0.21 um holds a spot} -body {probe xy_071x021} -result 0
test pins-1.2 {0.70 x 0.21 um is too short} -body {probe xy_070x021} -result 1
test pins-1.3 {0.71 x 0.20 um is too low} -body {probe xy_071x020} -result 1

# Limits of the Via1_YX spot
test pins-2.1 {0.63 x 0.29 um holds a spot} -body {probe yx_063x029} -result 0
test pins-2.2 {0.62 x 0.29 um is too short} -body {probe yx_062x029} -result 1
test pins-2.3 {0.63 x 0.28 um is too low} -body {probe yx_063x028} -result 1

# Shapes that do not count
test pins-3.1 {a bar split into two rectangles is judged by each} -body {probe split_bar} -result 1
test pins-3.2 {a power pin needs no spot} -body {probe power_pin} -result 0
test pins-3.3 {a signal pin on GatPoly alone has no spot} -body {probe poly_only} -result 1

# Inputs that cannot be read
test pins-4.1 {a missing LEF fails} -body {probe no_such_cell} -match glob -result "error: *no such LEF file"
test pins-4.2 {a garbled rectangle fails} -body {probe garbled_rect} -match glob -result "error: *cannot read*"
test pins-4.3 {a file that ends inside a macro fails} -body {probe unterminated} -match glob -result "error: *ends inside MACRO*"
test pins-4.4 {the command line fails without a file} -body {
    catch {exec [info nameofexecutable] layout/pinspots.tcl 2>@1} output
    set output
} -match glob -result "*usage:*"

# The committed row cells; a block's pins are Metal2 at its edges
# (tests/lefblock.test)
foreach path [lsort [glob lef/*.lef]] {
    if {[regexp {CLASS BLOCK} [fileutil::cat $path]]} {
        continue
    }
    test pins-5.[file rootname [file tail $path]] "$path has a spot on every signal pin" -body {
        pinspots::check $path
    } -result {}
}

cleanupTests
