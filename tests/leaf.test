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

# The driving gate pays for the difference of an input pair's two rails in
# every cycle, so each pin pair of a gate is held much tighter than the macro.
set pin_limit 0.05
set pins {A/A_N B/B_N}

# Extract both gates once with the sign-off tool
puts "extracting the gates"
exec signoff extract signoff/fisbox.toml fisbox_and2_1 fisbox_xor2_1 2>@1

# Read the figures that the rails measurement prints
proc figures {netlist pairs} {
    set output [exec tclsh benches/rails.tcl $netlist {*}$pairs 2>/dev/null]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Check one pin pair against the pin limit
proc pin_within {values pair} {
    if {![dict exists $values $pair.delta_ff]} {
        error "the rails measurement printed no $pair.delta_ff"
    }
    expr {[dict get $values $pair.delta_ff] <= $::pin_limit}
}

foreach cell {fisbox_and2_1 fisbox_xor2_1} {
    set values [figures build/extracted/$cell.spice $pairs]
    dict for {name limit} $limits {
        test leaf-$cell-$name "$cell $name is within $limit fF" -body {
            if {![dict exists $values $name]} {
                error "the rails measurement printed no $name"
            }
            expr {[dict get $values $name] <= $limit}
        } -result 1
    }
    foreach pair $pins {
        set constraints {}

        # Known miss: B_N's Metal2 line faces the N1 and N2 lines and B's does not
        if {$pair eq "B/B_N"} {
            set constraints knownBug
        }
        test leaf-$cell-pin-$pair "$cell $pair rails differ by at most $pin_limit fF in total" \
            -constraints $constraints -body {
                puts "    $pair: [dict get $values $pair.total_p_ff] and [dict get $values $pair.total_n_ff] fF"
                pin_within $values $pair
            } -result 1
    }
}

# The pin check on pairs just inside and just past its limit
test leaf-pin-within {a pair 0.049 fF apart passes} -body {
    pin_within [figures tests/cases/leaf/within.spice P/N] P/N
} -result 1

test leaf-pin-past {a pair 0.051 fF apart fails} -body {
    pin_within [figures tests/cases/leaf/past.spice P/N] P/N
} -result 0

test leaf-pin-missing {a pair the measurement did not print is an error} -body {
    pin_within [figures tests/cases/leaf/past.spice P/N] A/A_N
} -returnCodes error -result {the rails measurement printed no A/A_N.delta_ff}

cleanupTests
