# Layout drawing procedures for Magic

namespace eval fisbox {
    variable height 3.78
    variable site 0.48
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Circuit description of a cell, from FISBOX_CELLS_DIR when it is set
proc fisbox::description {cell} {
    variable root
    set folder [file join $root cells]
    if {[info exists ::env(FISBOX_CELLS_DIR)]} {
        set folder $::env(FISBOX_CELLS_DIR)
    }
    return [file join $folder $cell.tcl]
}

# Paint one rectangle, coordinates in um
proc fisbox::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Start an empty cell
proc fisbox::begin {name width} {
    variable site
    if {abs($width / $site - round($width / $site)) > 1e-6} {
        error "$name: width $width um is not a whole number of sites"
    }
    drc off
    load $name -silent
    select top cell
    erase *
    set ::fisbox::cell $name
    set ::fisbox::width $width
    set ::fisbox::ports 0
}

# Rails and NWell shared by every row cell
proc fisbox::frame {} {
    variable height
    set width $::fisbox::width
    rect nwell -0.24 1.75 [expr {$width + 0.24}] 4.17
    rect metal1 0 -0.22 $width 0.22
    rect metal1 0 [expr {$height - 0.22}] $width [expr {$height + 0.22}]
}

# Rail ports, after the signal ports
proc fisbox::rail_pins {} {
    variable height
    set width $::fisbox::width
    pin VDD metal1 0 [expr {$height - 0.22}] $width [expr {$height + 0.22}] inout power
    pin VSS metal1 0 -0.22 $width 0.22 inout ground
}

# Label a port on the shape under it
proc fisbox::pin {name layer x1 y1 x2 y2 direction {use signal}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make [incr ::fisbox::ports]
    port class $direction
    port use $use
    select clear
}

# Save the cell with its boundary and LEF properties
proc fisbox::finish {{class CORE}} {
    variable height
    variable root
    set name $::fisbox::cell
    rail_pins
    box values 0um 0um ${::fisbox::width}um ${height}um
    units internal
    property FIXED_BBOX [box values]
    units microns
    property LEFclass $class
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    select clear
    set folder [file join $root layout]
    if {[info exists ::env(FISBOX_MAG_DIR)]} {
        set folder $::env(FISBOX_MAG_DIR)
    }
    set path [file join $folder $name.mag]
    save $path

    # Fix the timestamp at 0 so that the same script always writes the same
    # file. Magic warns on every later load that the timestamp is zero.
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "layout: $name [format %.2f $::fisbox::width] um wide"
}
