# Review bench procedures

package require Tcl 8.6
package require fileutil

namespace eval review {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # a rail that should be low must stay under low_fraction of VDD, and a
    # rail that should be high must reach high_fraction of VDD
    variable low_fraction 0.1
    variable high_fraction 0.9
}

source [file join $review::root benches gate_charge.tcl]
source [file join $review::root gen views.tcl]
source [file join $review::root benches capacitors.tcl]

proc review::progress {text} {
    puts stderr $text
    flush stderr
}

# Value of an output pin from the description's function, with CLK high and
# the input rails given as a dict
proc review::output {cell pin rails} {
    set functions [dict get $cell functions]
    if {![dict exists $functions $pin]} {
        error "[dict get $cell name]: no function of $pin"
    }
    set values [dict merge {CLK 1} $rails]
    set expression [dict get $functions $pin]
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
        if {![dict exists $values $name]} {
            error "[dict get $cell name]: no value for $name in the function of $pin"
        }
    }
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]} script
    return [expr [subst $script]]
}

# Output rail that must rise for input value AB (bit 1 is A, bit 0 is B)
proc review::right_rail {cell value} {
    set a [expr {($value >> 1) & 1}]
    set b [expr {$value & 1}]
    set rails [dict create A $a A_N [expr {!$a}] B $b B_N [expr {!$b}]]
    set q [output $cell Q $rails]
    set q_n [output $cell Q_N $rails]
    if {$q == $q_n} {
        error "[dict get $cell name]: Q and Q_N are both $q for A = $a, B = $b"
    }
    return [expr {$q ? "Q" : "Q_N"}]
}

# Run folder with the kit's .spiceinit and one ngspice thread
proc review::folder {path} {
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "no kit file $init"
    }
    file delete -force $path
    file mkdir $path
    fileutil::writeFile [file join $path .spiceinit] "[string trimright [fileutil::cat $init]]\nset num_threads=1\n"
    return $path
}

# Run ngspice on deck.cir in every folder, at most the worker count at once
proc review::simulate {runs} {
    gate_charge::simulate $runs deck
}

# Measurements of one ngspice log: each expected name must print a number,
# or be reported failed by ngspice, which gives the value "failed"
proc review::measurements {text names context} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*)\s+=\s*(\S*)} $line -> name value] && $name in $names} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$context: measurement $name is not a number: '$value'"
            }
            if {[dict exists $values $name]} {
                error "$context: measurement $name is printed twice"
            }
            dict set values $name $value
        } elseif {[regexp {^\s*meas\s+tran\s+([a-z][a-z0-9_]*)\s.*failed!\s*$} $line -> name] && $name in $names} {
            dict set values $name failed
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$context: no measurement $name in the ngspice output"
        }
    }
    return $values
}

# One measurement that must be a number
proc review::number {values name context} {
    set value [dict get $values $name]
    if {$value eq "failed"} {
        error "$context: ngspice could not measure $name"
    }
    return $value
}

# Read the log of a run folder
proc review::log {folder} {
    set path [file join $folder deck.log]
    if {![file isfile $path]} {
        error "no ngspice log $path"
    }
    return [fileutil::cat $path]
}

# Piecewise-linear source from a list of rise and fall times in ns
proc review::pwl {pulses vdd edge} {
    set points {0 0}
    foreach {rise fall} $pulses {
        lappend points [format %.4fn $rise] 0 [format %.4fn [expr {$rise + $edge}]] $vdd
        lappend points [format %.4fn $fall] $vdd [format %.4fn [expr {$fall + $edge}]] 0
    }
    return "PWL([join $points])"
}

# Netlist that must exist before anything runs
proc review::require {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    return $path
}

# Commit of the run, with the last commit that changed the layouts,
# descriptions or schematics, marked when these differ from it
proc review::commit {} {
    variable root
    set inputs {layout/*.mag cells spice}
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        return "no commit"
    }
    if {[catch {exec git -C $root log -1 --format=%h -- {*}$inputs} last]} {
        set last unknown
    }
    set text "commit $head (layouts and descriptions of $last)"
    if {[catch {exec git -C $root diff --quiet HEAD -- {*}$inputs}]} {
        append text " with uncommitted changes to them"
    }
    return $text
}
