# Free Metal2 tracks over row cells

namespace eval m2tracks {
    variable layer Metal2

    # CoreSite width in nm
    variable site_width 480
}

# Split a line into words, with every semicolon a word of its own
proc m2tracks::words {line} {
    set line [regsub {#.*} $line {}]
    return [regexp -all -inline {\S+} [string map {; " ; "} $line]]
}

# Convert a length in um to whole nm
proc m2tracks::nanometres {value} {
    return [expr {round($value * 1000)}]
}

proc m2tracks::read_lines {path kind} {
    if {![file isfile $path]} {
        error "$path: no such $kind"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Group the lines of a layer block into statements that each end at a semicolon
proc m2tracks::statements {lines first} {
    set statements {}
    set current {}
    set start 0
    set number $first
    foreach line $lines {
        incr number
        foreach word [words $line] {
            if {![llength $current]} {
                set start $number
            }
            if {$word eq ";"} {
                lappend statements [list $start $current]
                set current {}
            } else {
                lappend current $word
            }
        }
    }
    return $statements
}

# Read the default width and least spacing of Metal2 from the tech LEF, in nm
proc m2tracks::read_rules {path} {
    variable layer
    set lines [read_lines $path "tech LEF"]

    # Find the layer block
    set start 0
    set end 0
    set number 0
    foreach line $lines {
        incr number
        set words [words $line]
        if {$words eq [list LAYER $layer]} {
            if {$start} {
                error "$path:$number: a second LAYER $layer"
            }
            set start $number
        } elseif {$start && !$end && $words eq [list END $layer]} {
            set end $number
        }
    }
    if {!$start} {
        error "$path: no LAYER $layer"
    }
    if {!$end} {
        error "$path:$start: LAYER $layer has no END $layer"
    }

    # Read the statements that matter
    set direction ""
    set width ""
    set spacings {}
    foreach statement [statements [lrange $lines $start [expr {$end - 2}]] $start] {
        lassign $statement number words
        set text [join $words]
        switch -- [lindex $words 0] {
            DIRECTION {
                set direction [lindex $words 1]
            }
            WIDTH {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    error "$path:$number: cannot read '$text ;'"
                }
                set width [nanometres [lindex $words 1]]
            }
            SPACING {
                # Other SPACING forms add rules for ends of line and ranges
                if {[llength $words] == 2} {
                    if {![string is double -strict [lindex $words 1]]} {
                        error "$path:$number: cannot read '$text ;'"
                    }
                    lappend spacings [nanometres [lindex $words 1]]
                }
            }
            SPACINGTABLE {
                lappend spacings {*}[table_spacings $path $number $words]
            }
        }
    }

    # Check that every value was found
    if {$direction eq ""} {
        error "$path:$start: LAYER $layer has no DIRECTION"
    }
    if {$direction ne "VERTICAL"} {
        error "$path:$start: LAYER $layer is $direction, not VERTICAL"
    }
    if {$width eq ""} {
        error "$path:$start: LAYER $layer has no WIDTH"
    }
    if {$width <= 0} {
        error "$path:$start: LAYER $layer has WIDTH $width nm"
    }
    if {![llength $spacings]} {
        error "$path:$start: LAYER $layer has no SPACING or SPACINGTABLE"
    }
    return [dict create width $width spacing [tcl::mathfunc::min {*}$spacings]]
}

# Return every spacing of a PARALLELRUNLENGTH table
proc m2tracks::table_spacings {path number words} {
    set text "[join $words] ;"
    if {[lindex $words 1] ne "PARALLELRUNLENGTH"} {
        error "$path:$number: cannot read '$text'"
    }

    # Count the run lengths
    set index 2
    set lengths 0
    while {$index < [llength $words] && [lindex $words $index] ne "WIDTH"} {
        if {![string is double -strict [lindex $words $index]]} {
            error "$path:$number: cannot read '$text'"
        }
        incr lengths
        incr index
    }
    if {!$lengths} {
        error "$path:$number: cannot read '$text'"
    }

    # Read each WIDTH row
    set spacings {}
    set rows [lrange $words $index end]
    if {![llength $rows] || [llength $rows] % ($lengths + 2)} {
        error "$path:$number: cannot read '$text'"
    }
    for {set row 0} {$row < [llength $rows]} {incr row [expr {$lengths + 2}]} {
        set values [lrange $rows $row [expr {$row + $lengths + 1}]]
        if {[lindex $values 0] ne "WIDTH"} {
            error "$path:$number: cannot read '$text'"
        }
        foreach value [lrange $values 1 end] {
            if {![string is double -strict $value]} {
                error "$path:$number: cannot read '$text'"
            }
        }
        foreach value [lrange $values 2 end] {
            lappend spacings [nanometres $value]
        }
    }
    return $spacings
}

# Read the pitch and offset of the vertical Metal2 tracks from make_tracks.tcl, in nm
proc m2tracks::read_tracks {path} {
    variable layer
    set found ""
    set number 0
    foreach line [read_lines $path "make_tracks file"] {
        incr number
        set words [words $line]
        if {[lrange $words 0 1] ne [list make_tracks $layer]} {
            continue
        }
        if {$found ne ""} {
            error "$path:$number: a second make_tracks for $layer"
        }
        set options [lrange $words 2 end]
        if {[llength $options] % 2} {
            error "$path:$number: cannot read '[string trim $line]'"
        }
        foreach name {-x_offset -x_pitch} {
            if {![dict exists $options $name]} {
                error "$path:$number: make_tracks $layer has no $name"
            }
            if {![string is double -strict [dict get $options $name]]} {
                error "$path:$number: cannot read '[string trim $line]'"
            }
        }
        set pitch [nanometres [dict get $options -x_pitch]]
        if {$pitch <= 0} {
            error "$path:$number: make_tracks $layer has -x_pitch [dict get $options -x_pitch]"
        }
        set found [dict create pitch $pitch offset [nanometres [dict get $options -x_offset]]]
    }
    if {$found eq ""} {
        error "$path: no make_tracks for $layer"
    }
    return $found
}

# Check a RECT line and return its corners in nm, left and bottom first
proc m2tracks::rectangle {path number line words} {
    if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
        error "$path:$number: cannot read '[string trim $line]'"
    }
    foreach value [lrange $words 1 4] {
        if {![string is double -strict $value]} {
            error "$path:$number: cannot read '[string trim $line]'"
        }
    }
    lassign [lmap value [lrange $words 1 4] {nanometres $value}] x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Read the size and Metal2 rectangles of every macro of a cell LEF, in nm
proc m2tracks::read_lef {path} {
    variable layer
    set macros {}
    set macro ""
    set geometry 0
    set current ""
    set number 0
    foreach line [read_lines $path "LEF file"] {
        incr number
        set words [words $line]
        set keyword [lindex $words 0]
        if {$macro eq ""} {
            if {$keyword eq "MACRO"} {
                if {[llength $words] != 2} {
                    error "$path:$number: cannot read '[string trim $line]'"
                }
                set macro [lindex $words 1]
                if {[dict exists $macros $macro]} {
                    error "$path:$number: a second MACRO $macro"
                }
                dict set macros $macro [dict create line $number origin {0 0} shapes {}]
                set geometry 0
            } elseif {$keyword eq "RECT"} {
                rectangle $path $number $line $words
            }
            continue
        }

        switch -- $keyword {
            SIZE {
                if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                    || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 3]]
                    || [lindex $words 1] <= 0 || [lindex $words 3] <= 0} {
                    error "$path:$number: cannot read '[string trim $line]'"
                }
                dict set macros $macro width [nanometres [lindex $words 1]]
                dict set macros $macro height [nanometres [lindex $words 3]]
            }
            ORIGIN {
                if {[llength $words] != 4 || [lindex $words 3] ne ";"
                    || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 2]]} {
                    error "$path:$number: cannot read '[string trim $line]'"
                }
                dict set macros $macro origin \
                    [list [nanometres [lindex $words 1]] [nanometres [lindex $words 2]]]
            }
            PORT - OBS {
                set geometry 1
                set current ""
            }
            LAYER {
                set current [lindex $words 1]
            }
            RECT {
                set box [rectangle $path $number $line $words]
                if {!$geometry || $current eq ""} {
                    error "$path:$number: RECT outside a LAYER of a PORT or OBS"
                }
                if {$current eq $layer} {
                    dict with macros $macro {
                        lappend shapes $box
                    }
                }
            }
            POLYGON - VIA {
                # Fail rather than leave out shapes that are not counted
                if {$geometry} {
                    error "$path:$number: $keyword shapes cannot be read: '[string trim $line]'"
                }
            }
            END {
                if {[llength $words] == 1} {
                    set geometry 0
                    set current ""
                } elseif {[lindex $words 1] eq $macro} {
                    finish_macro $path macros $macro
                    set macro ""
                }
            }
            MACRO {
                error "$path:$number: MACRO inside MACRO $macro"
            }
        }
    }
    if {$macro ne ""} {
        error "$path:$number: the file ends inside MACRO $macro"
    }
    if {![dict size $macros]} {
        error "$path: no MACRO found"
    }
    return $macros
}

# Check the size of a macro and move its shapes to its origin
proc m2tracks::finish_macro {path variable macro} {
    upvar 1 $variable macros
    set record [dict get $macros $macro]
    if {![dict exists $record width]} {
        error "$path:[dict get $record line]: MACRO $macro has no SIZE"
    }
    lassign [dict get $record origin] x y
    set shapes [lmap box [dict get $record shapes] {
        lassign $box x1 y1 x2 y2
        list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
    }]
    dict set macros $macro shapes $shapes
}

# List the offsets of a cell's left edge from the track grid over all sites, in nm
proc m2tracks::phases {grid} {
    variable site_width
    set pitch [dict get $grid pitch]
    set phases {}
    for {set site 0} {1} {incr site} {
        set phase [expr {($site * $site_width - [dict get $grid offset]) % $pitch}]
        if {$phase in $phases} {
            break
        }
        lappend phases $phase
    }
    return [lsort -integer $phases]
}

# List the tracks with 0 <= x < width over a cell at one phase, in nm from its left edge
proc m2tracks::tracks {width pitch phase} {
    set tracks {}
    for {set x [expr {-$phase % $pitch}]} {$x < $width} {incr x $pitch} {
        lappend tracks $x
    }
    return $tracks
}

# Tell whether a wire centred on x keeps the spacing from every shape
proc m2tracks::is_free {x shapes rules} {
    set width [dict get $rules width]
    set spacing [dict get $rules spacing]

    # Work in half nm, so that an odd wire width stays exact
    set left [expr {2 * $x - $width}]
    set right [expr {2 * $x + $width}]
    foreach box $shapes {
        lassign $box x1 y1 x2 y2
        set gap [expr {max(2 * $x1 - $right, $left - 2 * $x2)}]
        if {$gap < 2 * $spacing} {
            return 0
        }
    }
    return 1
}

proc m2tracks::free_tracks {record rules grid phase} {
    set free {}
    foreach x [tracks [dict get $record width] [dict get $grid pitch] $phase] {
        if {[is_free $x [dict get $record shapes] $rules]} {
            lappend free $x
        }
    }
    return $free
}

# Count the tracks and free tracks of a macro at every phase
proc m2tracks::count {record rules grid} {
    set counts {}
    foreach phase [phases $grid] {
        set total [llength [tracks [dict get $record width] [dict get $grid pitch] $phase]]
        set free [llength [free_tracks $record $rules $grid $phase]]
        lappend counts [list $phase $total $free]
    }
    return $counts
}

proc m2tracks::range {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Describe the counts of one macro on one line
proc m2tracks::report {macro width counts} {
    set phases [lmap entry $counts {lindex $entry 0}]
    set totals [lmap entry $counts {lindex $entry 1}]
    set free [lmap entry $counts {lindex $entry 2}]
    lassign [range $free] least most
    lassign [range $totals] fewest many
    return [format "%s width %.2f um: free Metal2 tracks %d to %d of %d to %d (phases %.2f..%.2f: %s of %s)" \
        $macro [expr {$width / 1000.0}] $least $most $fewest $many \
        [expr {[lindex $phases 0] / 1000.0}] [expr {[lindex $phases end] / 1000.0}] \
        [join $free] [join $totals]]
}

proc m2tracks::main {arguments} {
    set usage "usage: tclsh layout/m2tracks.tcl \[-tech TECHLEF\] \[-tracks MAKE_TRACKS\] LEF..."
    set tech ""
    set make_tracks ""

    # Read the options
    while {[string match -* [lindex $arguments 0]]} {
        if {[llength $arguments] < 2} {
            error $usage
        }
        set arguments [lassign $arguments option value]
        switch -- $option {
            -tech {set tech $value}
            -tracks {set make_tracks $value}
            default {error "unknown option $option; $usage"}
        }
    }
    if {![llength $arguments]} {
        error $usage
    }

    # Default to the kit and the platform
    if {$tech eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set and no -tech was given"
        }
        set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    }
    if {$make_tracks eq ""} {
        if {![info exists ::env(FLOW_HOME)]} {
            error "FLOW_HOME is not set and no -tracks was given"
        }
        set make_tracks [file join $::env(FLOW_HOME) platforms ihp-sg13g2 make_tracks.tcl]
    }
    set rules [read_rules $tech]
    set grid [read_tracks $make_tracks]

    # Count every macro of every LEF
    foreach path $arguments {
        dict for {macro record} [read_lef $path] {
            puts [report $macro [dict get $record width] [count $record $rules $grid]]
            flush stdout
        }
    }
}

# Run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {m2tracks::main $argv} message]} {
        puts stderr "m2tracks: $message"
        exit 1
    }
}
