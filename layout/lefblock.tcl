# Edge pins of a block's LEF abstract

namespace eval lefblock {
    # a signal pin keeps only its shapes within this distance of the edge
    variable band 0.42
}

proc lefblock::number {text} {
    if {![string is double -strict $text]} {
        error "not a number: '$text'"
    }
    return $text
}

# Return the LEF text of a block written with `lef write -hide` in which
# every signal pin keeps only the part of its Metal2 shapes within the band
# of the block's edge, and the rest of those shapes joins the Metal2 OBS, so
# that a router reaches the pin at the edge and nowhere inside. Supply pins
# keep their shapes.
proc lefblock::edge_pins {text} {
    variable band
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "no SIZE in the LEF text"
    }
    set width [number $width]
    set height [number $height]
    set lines [split $text \n]
    set kept {}
    set hidden {}
    set state outside
    set use SIGNAL
    set layer ""
    set pin ""
    set clipped 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        switch -- $state {
            outside {
                if {$first eq "PIN"} {
                    set state pin
                    set pin [lindex $words 1]
                    set use SIGNAL
                    set clipped 0
                } elseif {$first eq "OBS"} {
                    set state obs
                    lappend kept $line
                    continue
                }
            }
            pin {
                if {$first eq "USE"} {
                    set use [lindex $words 1]
                } elseif {$first eq "PORT"} {
                    set state port
                } elseif {$first eq "END"} {
                    if {$use eq "SIGNAL" && !$clipped} {
                        error "pin $pin has no Metal2 shape at the edge"
                    }
                    set state outside
                }
            }
            port {
                if {$first eq "END"} {
                    set state pin
                } elseif {$first eq "LAYER"} {
                    set layer [lindex $words 1]
                } elseif {$first eq "RECT" && $use eq "SIGNAL"} {
                    if {[llength $words] != 6 || [lindex $words end] ne ";"} {
                        error "pin $pin: cannot read '[string trim $line]'"
                    }
                    lassign [lmap value [lrange $words 1 4] {number $value}] x1 y1 x2 y2
                    if {$layer ne "Metal2"} {
                        error "pin $pin has a shape on $layer, a block's signal pins are on Metal2"
                    }
                    set parts [clip $x1 $y1 $x2 $y2 $width $height]
                    lassign $parts edge rest
                    foreach piece $rest {
                        lappend hidden $piece
                    }
                    if {$edge eq ""} {
                        continue
                    }
                    set clipped 1
                    set line "        RECT [join [lmap value $edge {format %.3f $value}] { }] ;"
                }
            }
            obs {
                if {$first eq "LAYER" && [lindex $words 1] eq "Metal2" && [llength $hidden]} {
                    lappend kept $line
                    foreach piece $hidden {
                        lappend kept "        RECT [join [lmap value $piece {format %.3f $value}] { }] ;"
                    }
                    set hidden {}
                    continue
                }
                if {$first eq "END"} {
                    if {[llength $hidden]} {
                        lappend kept "      LAYER Metal2 ;"
                        foreach piece $hidden {
                            lappend kept "        RECT [join [lmap value $piece {format %.3f $value}] { }] ;"
                        }
                        set hidden {}
                    }
                    set state done
                }
            }
        }
        lappend kept $line
    }
    if {$state ne "done"} {
        error "no OBS in the LEF text"
    }
    return [join $kept \n]
}

# Split a rectangle into its part within the band of the nearest edge that it
# touches, and the rest; a rectangle that touches no edge is all rest
proc lefblock::clip {x1 y1 x2 y2 width height} {
    variable band
    set eps 1e-6
    if {$y2 >= $height - $eps} {
        set cut [expr {max($y1, $height - $band)}]
        set rest [expr {$cut > $y1 + $eps ? [list [list $x1 $y1 $x2 $cut]] : {}}]
        return [list [list $x1 $cut $x2 $y2] $rest]
    }
    if {$y1 <= $eps} {
        set cut [expr {min($y2, $band)}]
        set rest [expr {$cut < $y2 - $eps ? [list [list $x1 $cut $x2 $y2]] : {}}]
        return [list [list $x1 $y1 $x2 $cut] $rest]
    }
    if {$x2 >= $width - $eps} {
        set cut [expr {max($x1, $width - $band)}]
        set rest [expr {$cut > $x1 + $eps ? [list [list $x1 $y1 $cut $y2]] : {}}]
        return [list [list $cut $y1 $x2 $y2] $rest]
    }
    if {$x1 <= $eps} {
        set cut [expr {min($x2, $band)}]
        set rest [expr {$cut < $x2 - $eps ? [list [list $cut $y1 $x2 $y2]] : {}}]
        return [list [list $x1 $y1 $cut $y2] $rest]
    }
    return [list {} [list [list $x1 $y1 $x2 $y2]]]
}
