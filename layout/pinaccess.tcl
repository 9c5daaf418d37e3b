# Pin access of row cells in OpenROAD

namespace eval pinaccess {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable orientations {R0 MX MY R180}

    # CoreSite and the platform's make_tracks pitches, in um
    variable site_width 0.48
    variable row_height 3.78
    variable metal1_pitch 0.48
    variable metal2_pitch 0.42

    # A cell meets seven Metal2 phases along a row and eight Metal1 phases
    # across the rows, because 3.78 um is not a multiple of 0.48 um. Flipped
    # orientations sit in the odd rows, as initialize_floorplan builds them.
    variable phases 7
    variable rows {R0 {0 2 4 6} MY {0 2 4 6} MX {1 3 5 7} R180 {1 3 5 7}}
}

proc pinaccess::platform {} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    return [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
}

# Read the kit's LEFs and the project LEF, return the project library
proc pinaccess::read_libraries {lef} {
    set platform [platform]
    set paths [list [file join $platform lef sg13g2_tech.lef] \
        [file join $platform lef sg13g2_stdcell.lef] $lef]
    foreach path $paths {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
    }
    set before {}
    foreach path $paths {
        if {$path eq $lef} {
            set before [[ord::get_db] getLibs]
        }
        if {[catch {read_lef $path} message]} {
            error "$path: cannot be read ($message)"
        }
    }

    # Take the library that the project LEF added
    set added {}
    foreach library [[ord::get_db] getLibs] {
        if {$library ni $before} {
            lappend added $library
        }
    }
    if {[llength $added] != 1} {
        error "$lef: expected one library, found [llength $added]"
    }
    return [lindex $added 0]
}

# List the row cells of a library that have signal pins
proc pinaccess::cells {library} {
    set cells {}
    foreach master [$library getMasters] {
        if {![string match CORE* [$master getType]]} {
            continue
        }
        if {[llength [signal_pins $master]]} {
            lappend cells [$master getName]
        }
    }
    return $cells
}

proc pinaccess::signal_pins {master} {
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL"} {
            lappend pins [$mterm getName]
        }
    }
    return $pins
}

# Write a netlist of one instance with a net on every signal pin
proc pinaccess::write_netlist {master path} {
    set wires {}
    set connections {}
    foreach pin [signal_pins $master] {
        lappend wires net_$pin
        lappend connections ".$pin\(net_$pin\)"
    }
    set channel [open $path w]
    puts $channel "module top ();"
    puts $channel "  wire [join $wires {, }];"
    puts $channel "  [$master getName] cell ([join $connections {, }]);"
    puts $channel "endmodule"
    close $channel
}

proc pinaccess::offset {distance pitch} {
    set steps [expr {round($distance * 1000) % round($pitch * 1000)}]
    return [format %.2f [expr {$steps / 1000.0}]]
}

proc pinaccess::describe {placement} {
    variable site_width
    variable row_height
    variable metal1_pitch
    variable metal2_pitch
    lassign $placement cell orientation phase row
    set across [offset [expr {$phase * $site_width}] $metal2_pitch]
    set up [offset [expr {$row * $row_height}] $metal1_pitch]
    return "$cell $orientation phase $phase ($across um) row $row ($up um)"
}

# Place one cell in one orientation and phase and run pin access on it
proc pinaccess::probe {lef netlist placement} {
    variable site_width
    variable row_height
    variable phases
    lassign $placement cell orientation phase row

    set library [read_libraries $lef]
    set master [$library findMaster $cell]
    if {$master eq "NULL"} {
        error "$lef has no cell $cell"
    }
    read_verilog $netlist
    link_design top

    # Size the die to hold the cell at every phase in eight rows
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set sites [expr {[$master getWidth] / round($site_width * $dbu) + $phases + 1}]
    set width [expr {$sites * $site_width}]
    set height [expr {8 * $row_height}]
    initialize_floorplan -site CoreSite -die_area [list 0 0 $width $height] \
        -core_area [list 0 0 $width $height]
    source [file join [platform] make_tracks.tcl]

    set x [expr {$phase * $site_width}]
    set y [expr {$row * $row_height}]
    place_inst -name cell -location [list $x $y] -orientation $orientation -status PLACED

    # Check that the cell landed where it was meant to
    set instance [[ord::get_db_block] findInst cell]
    set box [$instance getBBox]
    if {[$box xMin] != round($x * $dbu) || [$box yMin] != round($y * $dbu)
        || [$instance getOrient] ne $orientation} {
        error "placed at [$box xMin] [$box yMin] [$instance getOrient]"
    }
    set metal2 [[ord::get_db_tech] findLayer Metal2]
    if {[[ord::get_db_block] findTrackGrid $metal2] eq "NULL"} {
        error "make_tracks left Metal2 without tracks"
    }

    set_routing_layers -signal Metal2-Metal5
    if {[catch {pin_access -verbose 0} message]} {
        return "error $message"
    }

    # Require an access point on every signal pin
    set missing {}
    foreach iterm [$instance getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] eq "SIGNAL" && ![llength [$iterm getPrefAccessPoints]]} {
            lappend missing [$mterm getName]
        }
    }
    if {[llength $missing]} {
        return "error no access point on [join $missing {, }]"
    }
    return ok
}

# Start one placement in its own OpenROAD process
proc pinaccess::start {lef netlist placement} {
    set ::env(PINACCESS_LEF) $lef
    set ::env(PINACCESS_PLACEMENT) $placement
    set ::env(PINACCESS_NETLIST) $netlist
    set command [list openroad -exit -no_init -no_splash $pinaccess::script]
    set channel [open |[concat $command [list 2>@1]] r]
    unset ::env(PINACCESS_PLACEMENT) ::env(PINACCESS_NETLIST)
    return [list $channel $placement]
}

# Wait for one placement and return its line
proc pinaccess::finish {job} {
    lassign $job channel placement
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "($message)"
        }
    }

    if {![regexp -line {^pinaccess-result (.*)$} $output -> result]} {
        set result "OpenROAD ended with status $status and no result"
    } elseif {$result eq "ok"} {
        if {$status == 0} {
            return [list 1 ok]
        }
        set result "OpenROAD ended with status $status after its result"
    } else {
        regsub {^error } $result {} result
    }

    # Prefer the first error that OpenROAD logged
    if {[regexp -line {^\[ERROR (\S+)\] (.*)$} $output -> code text]} {
        regsub { for\s*$} $text {} text
        set result "$code $text"
    }
    return [list 0 $result]
}

proc pinaccess::main {} {
    variable root
    variable orientations
    variable phases
    variable rows

    if {![info exists ::env(PINACCESS_LEF)] || $::env(PINACCESS_LEF) eq ""} {
        error "usage: PINACCESS_LEF=CELL.lef \[PINACCESS_ROWS=\"0 1\"\] \[PINACCESS_JOBS=N\] openroad -exit -no_init -no_splash layout/pinaccess.tcl"
    }
    set lef [file normalize $::env(PINACCESS_LEF)]
    # Run as many placements at once as the machine has cores
    if {[catch {exec nproc} jobs]} {
        set jobs 2
    }
    if {[info exists ::env(PINACCESS_JOBS)]} {
        set jobs $::env(PINACCESS_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "PINACCESS_JOBS must be a positive count, not '$jobs'"
        }
    }

    set selected {0 1 2 3 4 5 6 7}
    if {[info exists ::env(PINACCESS_ROWS)]} {
        set selected $::env(PINACCESS_ROWS)
        foreach row $selected {
            if {![string is integer -strict $row] || $row < 0 || $row > 7} {
                error "PINACCESS_ROWS must list rows 0 to 7, not '$selected'"
            }
        }
    }

    set library [read_libraries $lef]
    set cells [cells $library]
    if {![llength $cells]} {
        error "$lef: no row cell with signal pins"
    }

    # Write one netlist a cell for the placements to share
    set build [file join $root build pinaccess]
    file mkdir $build
    set netlists {}
    foreach cell $cells {
        set netlist [file join $build $cell-[pid].v]
        write_netlist [$library findMaster $cell] $netlist
        dict set netlists $cell $netlist
    }

    set placements {}
    foreach cell $cells {
        foreach orientation $orientations {
            foreach row [dict get $rows $orientation] {
                if {$row ni $selected} {
                    continue
                }
                for {set phase 0} {$phase < $phases} {incr phase} {
                    lappend placements [list $cell $orientation $phase $row]
                }
            }
        }
    }
    puts "pinaccess: $lef, [llength $placements] placements of [join $cells {, }] on $jobs jobs"
    puts "pinaccess: a phase is the cell's offset from a Metal2 track, a row's the offset from a Metal1 track"

    # Run the placements, a few at a time, and report them in order
    set failures {}
    set tried 0
    set running {}
    set index 0
    while {$index < [llength $placements] || [llength $running]} {
        if {$index < [llength $placements] && [llength $running] < $jobs} {
            set placement [lindex $placements $index]
            lappend running [start $lef [dict get $netlists [lindex $placement 0]] $placement]
            incr index
            continue
        }
        set job [lindex $running 0]
        set running [lrange $running 1 end]
        lassign [finish $job] good result
        incr tried
        set line "[describe [lindex $job 1]]: $result"
        puts $line
        flush stdout
        if {!$good} {
            lappend failures $line
        }
    }

    foreach netlist [dict values $netlists] {
        file delete $netlist
    }

    puts "pinaccess: $tried placements tried, [llength $failures] without access"
    if {!$tried} {
        error "no placement was tried"
    }
    return [expr {[llength $failures] > 0}]
}

# Run as one placement or as the whole sweep
if {[info exists ::env(PINACCESS_PLACEMENT)]} {
    if {[catch {pinaccess::probe $::env(PINACCESS_LEF) $::env(PINACCESS_NETLIST) \
            $::env(PINACCESS_PLACEMENT)} result]} {
        puts "pinaccess-result error $result"
        exit 1
    }
    puts "pinaccess-result $result"
    exit 0
}
if {[catch {pinaccess::main} failed]} {
    puts stderr "pinaccess: $failed"
    exit 1
}
exit $failed
