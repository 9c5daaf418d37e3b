# Pin access spots in LEF views

namespace eval pinspots {
    # a Via1 on any Metal2 track at 0.42 um pitch, as Via1_XY or Via1_YX
    variable spots {{0.71 0.21} {0.63 0.29}}
}

# Read the Metal1 rectangles of every pin of every macro
proc pinspots::read_lef {path} {
    if {![file isfile $path]} {
        error "$path: no such LEF file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set pins {}
    set macro ""
    set pin ""
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} [regsub {#.*} $line {}]]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
            }
            PIN {
                if {$macro eq ""} {
                    error "$path:$number: PIN outside a MACRO"
                }
                set pin [lindex $words 1]
                dict set pins $macro $pin [dict create use SIGNAL rects {}]
            }
            USE {
                if {$pin ne ""} {
                    dict set pins $macro $pin use [string trimright [lindex $words 1] ";"]
                }
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$pin eq "" || $layer ne "Metal1"} {
                    continue
                }
                if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
                    error "$path:$number: cannot read '$line'"
                }
                set box [lrange $words 1 4]
                foreach value $box {
                    if {![string is double -strict $value]} {
                        error "$path:$number: cannot read '$line'"
                    }
                }
                dict with pins $macro $pin {
                    lappend rects $box
                }
            }
            END {
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    set pin ""
                    set layer ""
                } elseif {$macro ne "" && [lindex $words 1] eq $macro} {
                    set macro ""
                }
            }
        }
    }
    if {$pin ne "" || $macro ne ""} {
        error "$path: the file ends inside MACRO $macro PIN $pin"
    }
    if {![dict size $pins]} {
        error "$path: no pin found"
    }
    return $pins
}

# True when one rectangle holds a Via1 landing spot
proc pinspots::holds_spot {box} {
    variable spots
    lassign $box x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    foreach spot $spots {
        lassign $spot w h
        if {$width >= $w - 1e-6 && $height >= $h - 1e-6} {
            return 1
        }
    }
    return 0
}

# Return one line per signal pin without a spot
proc pinspots::check {path} {
    set misses {}
    dict for {macro pins} [read_lef $path] {
        dict for {pin info} $pins {
            if {[dict get $info use] ne "SIGNAL"} {
                continue
            }
            set found 0
            foreach box [dict get $info rects] {
                if {[holds_spot $box]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                lappend misses "$macro/$pin: no Metal1 rectangle of 0.71 x 0.21 or 0.63 x 0.29 um"
            }
        }
    }
    return $misses
}

proc pinspots::main {paths} {
    if {![llength $paths]} {
        error "usage: tclsh layout/pinspots.tcl LEF..."
    }
    set failed 0
    foreach path $paths {
        set misses [check $path]
        foreach miss $misses {
            puts "miss $miss"
        }
        if {[llength $misses]} {
            set failed 1
        } else {
            puts "pins: $path has a Via1 spot on every signal pin it has"
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pinspots::main $argv} failed]} {
        puts stderr "pins: $failed"
        exit 1
    }
    exit $failed
}
