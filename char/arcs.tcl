# Arcs of a cell from its description

package require Tcl 8.6

namespace eval arcs {}

# Value of a function for the pin values in a dict; the function uses the
# pins, &, |, ! and parentheses
proc arcs::value {function values} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "function '$function' reads $token, which has no value"
            }
            append expression [dict get $values $token]
        } elseif {$token eq "&"} {
            append expression " && "
        } elseif {$token eq "|"} {
            append expression " || "
        } elseif {$token in {! ( )}} {
            append expression $token
        } else {
            error "function '$function' holds '$token'"
        }
    }
    if {[catch {expr $expression} result]} {
        error "cannot evaluate '$function': $result"
    }
    return [expr {$result ? 1 : 0}]
}

# The dual-rail pairs of an SABL gate: every input but CLK, as X and X_N
proc arcs::pairs {cell} {
    set pairs [list]
    foreach pin [dict get $cell inputs] {
        if {$pin eq "CLK" || [string match *_N $pin]} {
            continue
        }
        if {[lsearch -exact [dict get $cell inputs] ${pin}_N] < 0} {
            error "[dict get $cell name]: input $pin has no complement ${pin}_N"
        }
        lappend pairs [list $pin ${pin}_N]
    }
    set rails [concat {*}$pairs]
    foreach pin [dict get $cell inputs] {
        if {$pin ne "CLK" && [lsearch -exact $rails $pin] < 0} {
            error "[dict get $cell name]: input $pin belongs to no pair"
        }
    }
    return $pairs
}

proc arcs::kind {cell} {
    if {![llength [dict get $cell outputs]]} {
        return physical
    }
    if {[lsearch -exact [dict get $cell inputs] CLK] >= 0} {
        return sabl
    }
    return static
}

# Every state of the given pairs, each pair arrived: a list of dicts
proc arcs::arrived {pairs} {
    set states [list [dict create]]
    foreach pair $pairs {
        lassign $pair true false
        set next [list]
        foreach state $states {
            lappend next [dict merge $state [dict create $true 1 $false 0]]
            lappend next [dict merge $state [dict create $true 0 $false 1]]
        }
        set states $next
    }
    return $states
}

# Arcs of an SABL gate: a list of dicts with related, output, sense, edges
# (rise, or rise fall) and sides (a list of side-state dicts)
proc arcs::sabl {cell} {
    set pairs [pairs $cell]
    set functions [dict get $cell functions]
    set result [list]
    foreach output [dict get $cell outputs] {
        set function [dict get $functions $output]
        # CLK to the output, in every full state that raises it
        set sides [list]
        foreach state [arrived $pairs] {
            if {[value $function [dict merge $state {CLK 0}]]} {
                error "$output is high while CLK is low in [describe $state]"
            }
            if {[value $function [dict merge $state {CLK 1}]]} {
                lappend sides $state
            }
        }
        if {![llength $sides]} {
            error "no input state raises $output"
        }
        lappend result [dict create related CLK output $output sense positive_unate edges {rise fall} sides $sides]
        # each input rail to the output, the other pairs arrived
        foreach pair $pairs {
            set others [lsearch -all -inline -not -exact $pairs $pair]
            foreach rail $pair {
                set sides [list]
                foreach state [arrived $others] {
                    set before [dict merge $state [dict create CLK 1 [lindex $pair 0] 0 [lindex $pair 1] 0]]
                    set after [dict merge $before [dict create $rail 1]]
                    set low [value $function $before]
                    set high [value $function $after]
                    if {$low && !$high} {
                        error "$rail rising lowers $output in [describe $state]: not monotonic"
                    }
                    if {!$low && $high} {
                        lappend sides $state
                    }
                }
                if {[llength $sides]} {
                    lappend result [dict create related $rail output $output sense positive_unate edges rise sides $sides]
                }
            }
        }
    }
    return $result
}

# Arcs of a static cell: each input to each output it changes, both edges
proc arcs::static {cell} {
    set inputs [dict get $cell inputs]
    set functions [dict get $cell functions]
    set result [list]
    foreach output [dict get $cell outputs] {
        set function [dict get $functions $output]
        foreach input $inputs {
            set others [lsearch -all -inline -not -exact $inputs $input]
            set states [list [dict create]]
            foreach other $others {
                set states [concat [lmap state $states {dict merge $state [dict create $other 0]}] \
                    [lmap state $states {dict merge $state [dict create $other 1]}]]
            }
            set senses [list]
            set sides [list]
            foreach state $states {
                set low [value $function [dict merge $state [dict create $input 0]]]
                set high [value $function [dict merge $state [dict create $input 1]]]
                if {$low != $high} {
                    lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                    lappend sides $state
                }
            }
            set senses [lsort -unique $senses]
            if {[llength $senses] > 1} {
                error "$input to $output is not unate"
            }
            if {[llength $senses]} {
                lappend result [dict create related $input output $output sense [lindex $senses 0] \
                    edges {rise fall} sides $sides]
            }
        }
    }
    return $result
}

proc arcs::of {cell} {
    switch -- [kind $cell] {
        sabl {return [sabl $cell]}
        static {return [static $cell]}
        physical {return {}}
    }
}

proc arcs::describe {state} {
    if {![dict size $state]} {
        return "no side pin"
    }
    return [join [lmap {pin value} $state {string cat $pin = $value}] " "]
}

# Liberty condition of a state
proc arcs::when {state} {
    return [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] " & "]
}
