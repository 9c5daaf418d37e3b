# OpenROAD pin access tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases pinaccess]

# Run the sweep on one LEF, echoing its lines, and return the status and output
proc sweep {lef {rows ""}} {
    set ::env(PINACCESS_LEF) $lef
    if {$rows ne ""} {
        set ::env(PINACCESS_ROWS) $rows
    }
    try {
        set channel [open |[list openroad -exit -no_init -no_splash layout/pinaccess.tcl 2>@1] r]
    } finally {
        unset -nocomplain ::env(PINACCESS_LEF) ::env(PINACCESS_ROWS)
    }

    set output ""
    while {[gets $channel line] >= 0} {
        append output $line \n
        if {[string match "pinaccess: *" $line] || [string match "* row *: *" $line]} {
            puts "    $line"
            flush stdout
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "openroad did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Read the placement lines and the closing count, failing on any gap
proc placements {output} {
    set found {}
    foreach line [split $output \n] {
        if {![string match "* row *: *" $line]} {
            continue
        }
        set pattern {^(\S+) (R0|MX|MY|R180) phase (\d) \(\S+ um\) row (\d) \(\S+ um\): (.+)$}
        if {![regexp $pattern $line -> cell orientation phase row result]} {
            error "unparsed placement line \"$line\""
        }
        lappend found [list $cell $orientation $phase $row $result]
    }
    if {![regexp -line {^pinaccess: (\d+) placements tried, (\d+) without access$} $output -> tried failed]} {
        error "the sweep printed no closing count"
    }
    set misses [lmap placement $found {
        if {[lindex $placement end] eq "ok"} continue
        set placement
    }]
    if {$tried != [llength $found] || $failed != [llength $misses]} {
        error "the closing count ($tried tried, $failed failed) does not match the lines"
    }
    return $found
}

# Summarise a run as its status, its count and each placement without access
proc outcome {run} {
    lassign $run status output
    set found [placements $output]
    set misses {}
    foreach placement $found {
        lassign $placement cell orientation phase row result
        if {$result ne "ok"} {
            lappend misses [list $orientation $phase $row [lindex $result 0]]
        }
    }
    return [list $status [llength $found] $misses]
}

# The committed gates, in every orientation, Metal2 phase and row
source [file join $root gen cells.tcl]
foreach cell [cells::gates signoff/fisbox.toml] {
    test pinaccess-1.$cell "lef/$cell.lef has pin access in all 112 placements" -body {
        puts "  sweeping lef/$cell.lef"
        outcome [sweep lef/$cell.lef]
    } -result {0 112 {}}
}

# The gates of commit 9cb3986, where CLK and A compete for one Metal2 track.
# Rows 0 and 1 hold every orientation and keep the run short.
foreach cell {fisbox_and2_1 fisbox_xor2_1} {
    test pinaccess-2.$cell "$cell of commit 9cb3986 fails at phases 5 and 6" -body {
        puts "  sweeping $cell of commit 9cb3986"
        outcome [sweep [file join $cases $cell.lef] {0 1}]
    } -result {1 28 {{R0 5 0 DRT-0085} {R0 6 0 DRT-0085} {MY 5 0 DRT-0085} {MY 6 0 DRT-0085} {R180 5 1 DRT-0085} {R180 6 1 DRT-0085}}}
}

# Inputs that cannot be swept
test pinaccess-3.1 {a missing LEF fails} -body {
    lassign [sweep [file join $cases no_such_cell.lef]] status output
    list $status [string match "*no_such_cell.lef: no such file*" $output]
} -result {1 1}

test pinaccess-3.2 {a garbled LEF fails} -body {
    lassign [sweep [file join $cases garbled.lef]] status output
    list $status [string match "*garbled.lef: cannot be read*" $output]
} -result {1 1}

test pinaccess-3.3 {a LEF without signal pins tries no placement and fails} -body {
    lassign [sweep [file join $cases no_signal_pins.lef]] status output
    list $status [string match "*no row cell with signal pins*" $output]
} -result {1 1}

test pinaccess-3.4 {a row outside the eight is refused} -body {
    lassign [sweep lef/fisbox_and2_1.lef 8] status output
    list $status [string match "*PINACCESS_ROWS must list rows 0 to 7*" $output]
} -result {1 1}

test pinaccess-3.5 {the script fails without a LEF} -body {
    lassign [sweep ""] status output
    list $status [string match "*usage:*" $output]
} -result {1 1}

cleanupTests
