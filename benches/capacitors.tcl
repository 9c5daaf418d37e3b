# Capacitors of an extracted netlist

package require fileutil

namespace eval capacitors {}

# Every capacitor of a SPICE netlist as a list of {net net fF}; a capacitor
# whose value cannot be read fails, naming its line
proc capacitors::parse {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set scale {f 1.0 p 1e3 a 1e-3}
    set found {}
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase C* [lindex $words 0]]} {
            continue
        }
        lassign $words name a b value
        if {![regexp {^([0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?)([fpa])$} $value -> amount unit]} {
            error "$path:$number: cannot read the capacitance in '$line'"
        }
        lappend found [list $a $b [expr {$amount * [dict get $scale $unit]}]]
    }
    return $found
}

# Capacitors between two nets, in either order, as a list of fF values
proc capacitors::between {capacitors a b} {
    set values {}
    foreach capacitor $capacitors {
        lassign $capacitor x y value
        if {[lsort [list $x $y]] eq [lsort [list $a $b]]} {
            lappend values $value
        }
    }
    return $values
}
