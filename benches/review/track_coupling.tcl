#!/usr/bin/env tclsh
# Free track coupling bench

package require Tcl 8.6
package require fileutil

source [file join [file dirname [file normalize [info script]]] review.tcl]

namespace eval track_coupling {
    # Metal1 wires of the channels in um: minimum width (rule M1.a), the
    # channel's track pitch, and the free tracks between the two wires
    variable width 0.16
    variable pitch 0.34
    variable free 1
    variable length 25.0
}

# Spacing between the two wires' edges in um
proc track_coupling::spacing {} {
    variable width
    variable pitch
    variable free
    return [expr {($free + 1) * $pitch - $width}]
}

# Draw the two wires in a scratch cell and extract their capacitance
proc track_coupling::extract {folder} {
    variable width
    variable length
    set top [expr {$width + [spacing]}]
    set script [join [list \
        "crashbackups stop" \
        "if {\[catch {" \
        "drc off" \
        "load track_coupling -silent" \
        "box values 0um 0um ${length}um ${width}um" \
        "paint metal1" \
        "label W1 c metal1" \
        "box values 0um ${top}um ${length}um [expr {$top + $width}]um" \
        "paint metal1" \
        "label W2 c metal1" \
        "select top cell" \
        "extract do local" \
        "extract all" \
        "ext2spice cthresh 0" \
        "ext2spice -o track_coupling.spice" \
        "} problem\]} {puts \"extraction failed: \$problem\"} else {puts \"extracted: track_coupling\"}" \
        "quit -noprompt"] \n]
    file mkdir $folder
    fileutil::writeFile [file join $folder draw.tcl] $script\n
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    review::progress [format "drawing two Metal1 wires %.2f um wide and %.1f um long, %.2f um apart, in %s" \
        $width $length [spacing] $folder]
    set command [list sh -c "cd '$folder' && exec magic -dnull -noconsole -rcfile '$rc' draw.tcl < /dev/null > draw.log 2>&1"]
    if {[catch {exec {*}$command} message]} {
        error "Magic failed ($message), see [file join $folder draw.log]"
    }
    if {![regexp -line {^extracted: track_coupling$} [fileutil::cat [file join $folder draw.log]]]} {
        error "the extraction did not finish, see [file join $folder draw.log]"
    }
    return [file join $folder track_coupling.spice]
}

# Coupling capacitance in fF between W1 and W2 of an extracted netlist
proc track_coupling::coupling {path} {
    set found [capacitors::between [capacitors::parse $path] W1 W2]
    if {[llength $found] != 1} {
        error "$path: expected one coupling capacitor between W1 and W2, found [llength $found]"
    }
    return [lindex $found 0]
}

# Max of one [[spec]] row of the limits file
proc track_coupling::limit {path row} {
    if {![file isfile $path]} {
        error "no limits file $path"
    }
    set blocks [lrange [split [string map [list {[[spec]]} \x01] [fileutil::cat $path]] \x01] 1 end]
    foreach block $blocks {
        if {[regexp -line "^name\\s*=\\s*\"$row\"\\s*\$" $block]} {
            if {![regexp -line {^max\s*=\s*([0-9]+\.?[0-9]*)\s*$} $block -> max]} {
                error "$path: spec row $row has no max"
            }
            return $max
        }
    }
    error "$path: no spec row $row"
}

proc track_coupling::main {argv} {
    variable free
    variable length
    set given ""
    set dir [file join $review::root build review track_coupling]
    set usage "usage: track_coupling.tcl ?-free N? ?-length UM? ?-netlist FILE? ?-dir DIR?"
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -free {set argv [lassign $argv free]}
            -length {set argv [lassign $argv length]}
            -netlist {set argv [lassign $argv given]}
            -dir {set argv [lassign $argv dir]}
            default {error $usage}
        }
    }
    if {![string is integer -strict $free] || $free < 0} {
        error "the free track count must be a whole number, not '$free'"
    }
    if {![string is double -strict $length] || $length <= 0} {
        error "the length must be a positive number of um, not '$length'"
    }
    set limit [limit [file join $review::root signoff fisbox.limits.toml] coupling_balance]

    # Draw and extract the wires, or read the given netlist
    if {$given ne ""} {
        set path [review::require $given]
    } else {
        file delete -force $dir
        set path [extract $dir]
    }
    set coupling [coupling $path]
    set per_um [expr {$coupling / $length}]
    puts [format "coupling_ff = %.4f" $coupling]
    puts [format "coupling_ff_per_um = %.4f" $per_um]
    puts [format "length_to_limit_um = %.2f" [expr {$limit / $per_um}]]
    review::progress [format "a rail beside another pair's rail over %.2f um reaches the %s fF of coupling_balance" \
        [expr {$limit / $per_um}] $limit]
}

# Run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {track_coupling::main $argv} message]} {
        puts stderr "track_coupling: $message"
        exit 1
    }
}
