# Poly shapes of LEF pins moved to the obstructions

namespace eval lefpoly {}

# Return the LEF text with every GatPoly rectangle of a pin port moved into
# the macro's OBS, so that a router reaches each pin on metal only
proc lefpoly::move {text} {
    set lines [split $text \n]
    set kept {}
    set moved {}
    set state outside
    set macro ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {![llength $words]} {
            lappend kept $line
            continue
        }
        if {$first eq "MACRO"} {
            set macro [lindex $words 1]
        }

        # put the moved shapes at the head of the obstructions, or in an OBS
        # of their own where the macro has none
        if {$state eq "outside" && [llength $moved]} {
            if {$first eq "OBS"} {
                lappend kept $line "      LAYER GatPoly ;" {*}$moved
                set moved {}
                continue
            }
            if {$first eq "END" && [lindex $words 1] eq $macro} {
                lappend kept "  OBS" "      LAYER GatPoly ;" {*}$moved "  END"
                set moved {}
            }
        }

        # follow the blocks of the macro
        switch -- $state {
            outside {
                if {$first eq "PIN"} {
                    set state pin
                }
            }
            pin {
                if {$first eq "PORT"} {
                    set state port
                } elseif {$first eq "END"} {
                    set state outside
                }
            }
            port - poly {
                if {$first eq "END"} {
                    set state pin
                } elseif {$first eq "LAYER"} {
                    set state [expr {[lindex $words 1] eq "GatPoly" ? "poly" : "port"}]
                    if {$state eq "poly"} {
                        continue
                    }
                } elseif {$state eq "poly"} {
                    if {$first ne "RECT" && $first ne "POLYGON"} {
                        error "line $number: cannot move '[string trim $line]' out of a pin"
                    }
                    lappend moved "        [string trim $line]"
                    continue
                }
            }
        }
        lappend kept $line
    }
    if {$state ne "outside"} {
        error "the LEF ends inside a pin"
    }
    if {[llength $moved]} {
        error "no macro END after the pins"
    }
    return [join $kept \n]
}
