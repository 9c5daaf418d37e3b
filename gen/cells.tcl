#!/usr/bin/env tclsh
# Cell list of the library

package require Tcl 8.6

namespace eval cells {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Cell names of the [library] table of a sign-off configuration
proc cells::list_of {config} {
    if {![file isfile $config]} {
        error "$config: no such configuration"
    }
    set channel [open $config r]
    set text [read $channel]
    close $channel

    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\[\[?([^\]]+)\]\]?\s*(#.*)?$} $line -> name]} {
            set table $name
            continue
        }
        if {$table ne "library" || ![regexp {^\s*cells\s*=} $line]} {
            continue
        }
        if {![regexp {^\s*cells\s*=\s*\[([^\]]*)\]\s*(#.*)?$} $line -> items]} {
            error "$config:$number: the cell list must be one line of quoted names in brackets"
        }
        set names {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {![regexp {^"(fisbox_[a-z0-9]+(_[0-9]+)?)"$} $item -> name]} {
                error "$config:$number: '$item' is not a quoted cell name"
            }
            if {$name in $names} {
                error "$config:$number: $name is listed twice"
            }
            lappend names $name
        }
        if {![llength $names]} {
            error "$config:$number: the cell list is empty"
        }
        return $names
    }
    error "$config: no cells in a \[library\] table"
}

# Row cells, whose circuit description holds devices and no instances
proc cells::leaves {config} {
    variable root
    uplevel #0 [list source [file join $root gen views.tcl]]
    set leaves {}
    foreach name [list_of $config] {
        set description [views::read_cell [file join $root cells $name.tcl]]
        if {![llength [dict get $description instances]]} {
            lappend leaves $name
        }
    }
    return $leaves
}

# Macros, whose circuit description holds instances of the row cells
proc cells::macros {config} {
    set leaves [leaves $config]
    return [lmap name [list_of $config] {expr {$name in $leaves ? [continue] : $name}}]
}

# Row cells whose circuit description has an output, the gates with logic
proc cells::gates {config} {
    variable root
    set gates {}
    foreach name [leaves $config] {
        set description [views::read_cell [file join $root cells $name.tcl]]
        if {[llength [dict get $description outputs]]} {
            lappend gates $name
        }
    }
    return $gates
}

# Gates built in SABL, whose circuit description has a pull-down network
proc cells::sabl {config} {
    variable root
    set found {}
    foreach name [gates $config] {
        set description [views::read_cell [file join $root cells $name.tcl]]
        if {"dpdn" in [lmap device [dict get $description devices] {dict get $device role}]} {
            lappend found $name
        }
    }
    return $found
}

# print the list unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: cells.tcl ?-leaves|-macros|-gates|-sabl? CONFIG"
    if {[llength $argv] == 2 && [lindex $argv 0] in {-leaves -macros -gates -sabl}} {
        set command cells::[string range [lindex $argv 0] 1 end]
        set config [lindex $argv 1]
    } elseif {[llength $argv] == 1} {
        set command cells::list_of
        set config [lindex $argv 0]
    } else {
        puts stderr $usage
        exit 1
    }
    if {[catch {$command $config} names]} {
        puts stderr "cells: $names"
        exit 1
    }
    puts [join $names \n]
}
