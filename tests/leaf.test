# Leaf-cell rail balance of the drawn gates

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# limits of the leaf-cell rule, the same as the macro's spec rows
set limits {max_delta_ff 0.2 max_coupling_delta_ff 0.2}
set pairs {Q/Q_N A/A_N B/B_N}

# Extract both gates once with the sign-off tool
puts "extracting the gates"
exec signoff extract signoff/fisbox.toml fisbox_and2_1 fisbox_xor2_1 2>@1

# Read the figures that the rails measurement prints
proc figures {cell} {
    set output [exec tclsh benches/rails.tcl build/extracted/$cell.spice {*}$::pairs 2>/dev/null]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

foreach cell {fisbox_and2_1 fisbox_xor2_1} {
    set values [figures $cell]
    dict for {name limit} $limits {
        test leaf-$cell-$name "$cell $name is within $limit fF" -body {
            if {![dict exists $values $name]} {
                error "the rails measurement printed no $name"
            }
            expr {[dict get $values $name] <= $limit}
        } -result 1
    }
}

cleanupTests
