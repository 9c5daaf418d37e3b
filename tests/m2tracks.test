# Free Metal2 track tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bpse
configure {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases m2tracks]

# Load the tool without running it
source [file join $root layout m2tracks.tcl]

proc kit_tech {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

proc kit_tracks {} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    return [file join $::env(FLOW_HOME) platforms ihp-sg13g2 make_tracks.tcl]
}

# Report every macro of a case LEF with the kit's rules and tracks
proc report_case {name} {
    set rules [m2tracks::read_rules [kit_tech]]
    set grid [m2tracks::read_tracks [kit_tracks]]
    set lines {}
    dict for {macro record} [m2tracks::read_lef [file join $::cases $name]] {
        lappend lines [m2tracks::report $macro [dict get $record width] [m2tracks::count $record $rules $grid]]
    }
    return [join $lines \n]
}

# List the free tracks of one macro at one phase, in nm
proc free_case {name macro phase} {
    set rules [m2tracks::read_rules [kit_tech]]
    set grid [m2tracks::read_tracks [kit_tracks]]
    set record [dict get [m2tracks::read_lef [file join $::cases $name]] $macro]
    return [m2tracks::free_tracks $record $rules $grid $phase]
}

# Run the tool and return its exit code, stdout and stderr
proc run {args} {
    close [file tempfile errors]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] layout/m2tracks.tcl {*}$args 2> $errors} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "tclsh did not run: $output"
            }
            set status [lindex $code 2]
            set output [regsub {\n?child process exited abnormally$} $output {}]
        }
        set channel [open $errors r]
        set stderr [read -nonewline $channel]
        close $channel
    } finally {
        file delete $errors
    }
    return [list $status $output $stderr]
}

puts "kit rules and tracks"

test kit-rules {the kit gives Metal2 a 0.20 um wire and 0.21 um spacing} -body {
    m2tracks::read_rules [kit_tech]
} -result {width 200 spacing 210}

test kit-tracks {the platform puts Metal2 tracks at a 0.42 um pitch from 0} -body {
    m2tracks::read_tracks [kit_tracks]
} -result {pitch 420 offset 0}

test kit-phases {a cell meets seven phases along a row} -body {
    m2tracks::phases [m2tracks::read_tracks [kit_tracks]]
} -result {0 60 120 180 240 300 360}

test offset-phases {a track offset moves every phase} -body {
    m2tracks::phases [m2tracks::read_tracks [file join $cases tracks_offset.tcl]]
} -result {30 90 150 210 270 330 390}

test plain-spacing {a plain SPACING is read and its ENDOFLINE form is not} -body {
    m2tracks::read_rules [file join $cases tech_spacing.lef]
} -result {width 300 spacing 250}

puts "track limits"

test tracks-edge {the track on the right edge belongs to the next cell} -body {
    m2tracks::tracks 3360 420 0
} -result {0 420 840 1260 1680 2100 2520 2940}

test tracks-past {a cell 1 nm wider takes the track on that edge} -body {
    lindex [m2tracks::tracks 3361 420 0] end
} -result 3360

test tracks-left {the track on the left edge is counted and none left of it} -body {
    list [m2tracks::tracks 960 420 0] [m2tracks::tracks 960 420 60]
} -result {{0 420 840} {360 780}}

puts "spacing limit"

# Phase 0 tracks of a 0.96 um cell are at 0, 0.42 and 0.84 um. The wire on
# 0.42 um spans 0.32..0.52, so a strip from 0.73 um is exactly 0.21 um away.
# The wire on 0.84 um spans 0.74..0.94, so a strip ending at 0.53 um is too.
test spacing-right-at {a strip exactly at the spacing right of a track leaves it free} -body {
    free_case spacing.lef right_at 0
} -result {0 420}

test spacing-right-closer {a strip 5 nm closer on the right blocks the track} -body {
    free_case spacing.lef right_closer 0
} -result 0

test spacing-left-at {a strip exactly at the spacing left of a track leaves it free} -body {
    free_case spacing.lef left_at 0
} -result {0 840}

test spacing-left-closer {a strip 5 nm closer on the left blocks the track} -body {
    free_case spacing.lef left_closer 0
} -result 0

puts "hand case"

# strip_late, 1.92 um wide, has one Metal2 strip at x 0.85..1.05 and Metal1
# and Metal3 bars across it that do not count. A 0.20 um wire keeps 0.21 um
# from the strip with its centre at most 0.85 - 0.21 - 0.10 = 0.54 or at
# least 1.05 + 0.21 + 0.10 = 1.36, so the tracks strictly between are blocked.
#   phase 0.00: 0 0.42 (0.84 1.26) 1.68            3 free of 5
#   phase 0.06: 0.36 (0.78 1.20) 1.62              2 free of 4
#   phase 0.12: 0.30 (0.72 1.14) 1.56              2 free of 4
#   phase 0.18: 0.24 (0.66 1.08) 1.50              2 free of 4, 1.92 is the edge
#   phase 0.24: 0.18 (0.60 1.02) 1.44 1.86         3 free of 5
#   phase 0.30: 0.12 0.54 (0.96) 1.38 1.80         4 free of 5, 0.54 at the spacing
#   phase 0.36: 0.06 0.48 (0.90 1.32) 1.74         3 free of 5
# strip_early has its strip at 0.73..0.93 on a pin, blocking 0.42 < x < 1.24.
#   phase 0.00: 0 0.42 (0.84) 1.26 1.68            4 free of 5, 0.42 at the spacing
#   phase 0.06: 0.36 (0.78 1.20) 1.62              2 free of 4
#   phase 0.12: 0.30 (0.72 1.14) 1.56              2 free of 4
#   phase 0.18: 0.24 (0.66 1.08) 1.50              2 free of 4
#   phase 0.24: 0.18 (0.60 1.02) 1.44 1.86         3 free of 5
#   phase 0.30: 0.12 (0.54 0.96) 1.38 1.80         3 free of 5
#   phase 0.36: 0.06 (0.48 0.90) 1.32 1.74         3 free of 5
# The least comes before the most in strip_late and after it in strip_early.
test hand-strips {two strip cells give the counts worked out by hand} -body {
    report_case strip.lef
} -result [join {
    {strip_late width 1.92 um: free Metal2 tracks 2 to 4 of 4 to 5 (phases 0.00..0.36: 3 2 2 2 3 4 3 of 5 4 4 4 5 5 5)}
    {strip_early width 1.92 um: free Metal2 tracks 2 to 4 of 4 to 5 (phases 0.00..0.36: 4 2 2 2 3 3 3 of 5 4 4 4 5 5 5)}
} \n]

test hand-origin {a macro origin moves its shapes} -body {
    report_case origin.lef
} -result {strip_origin width 1.92 um: free Metal2 tracks 2 to 4 of 4 to 5 (phases 0.00..0.36: 3 2 2 2 3 4 3 of 5 4 4 4 5 5 5)}

puts "least and most"

test range-rising {the least and most are picked from rising counts} -body {
    m2tracks::range {20 22 21}
} -result {20 22}

test range-falling {the least and most are picked from falling counts} -body {
    m2tracks::range {22 20 21}
} -result {20 22}

test report-rising {the report picks the least and most of rising counts} -body {
    m2tracks::report cell 11520 {{0 27 20} {60 27 21} {120 28 22}}
} -result {cell width 11.52 um: free Metal2 tracks 20 to 22 of 27 to 28 (phases 0.00..0.12: 20 21 22 of 27 27 28)}

test report-falling {the report picks the least and most of falling counts} -body {
    m2tracks::report cell 11520 {{0 28 22} {60 27 21} {120 27 20}}
} -result {cell width 11.52 um: free Metal2 tracks 20 to 22 of 27 to 28 (phases 0.00..0.12: 22 21 20 of 28 27 27)}

puts "inputs that cannot be read"

test missing-lef {a missing LEF fails} -body {
    m2tracks::read_lef [file join $cases no_such_cell.lef]
} -returnCodes error -result {tests/cases/m2tracks/no_such_cell.lef: no such LEF file}

test garbled-rect {a garbled RECT fails with its line} -body {
    m2tracks::read_lef [file join $cases garbled_rect.lef]
} -returnCodes error -result {tests/cases/m2tracks/garbled_rect.lef:8: cannot read 'RECT 0.850 0.500 1.O50 3.000 ;'}

test no-size {a macro without SIZE fails} -body {
    m2tracks::read_lef [file join $cases no_size.lef]
} -returnCodes error -result {tests/cases/m2tracks/no_size.lef:3: MACRO strip_unsized has no SIZE}

test no-macro {a LEF without a macro fails} -body {
    m2tracks::read_lef [file join $cases no_macro.lef]
} -returnCodes error -result {tests/cases/m2tracks/no_macro.lef: no MACRO found}

test unterminated {a LEF that ends inside a macro fails} -body {
    m2tracks::read_lef [file join $cases unterminated.lef]
} -returnCodes error -result {tests/cases/m2tracks/unterminated.lef:10: the file ends inside MACRO strip_cut}

test polygon {a Metal2 polygon fails rather than go uncounted} -body {
    m2tracks::read_lef [file join $cases polygon.lef]
} -returnCodes error -result {tests/cases/m2tracks/polygon.lef:8: POLYGON shapes cannot be read: 'POLYGON 0.850 0.500 1.050 0.500 1.050 3.000 0.850 3.000 ;'}

test tech-no-spacing {a tech LEF without Metal2 spacing fails} -body {
    m2tracks::read_rules [file join $cases tech_no_spacing.lef]
} -returnCodes error -result {tests/cases/m2tracks/tech_no_spacing.lef:7: LAYER Metal2 has no SPACING or SPACINGTABLE}

test tech-horizontal {a horizontal Metal2 fails} -body {
    m2tracks::read_rules [file join $cases tech_horizontal.lef]
} -returnCodes error -result {tests/cases/m2tracks/tech_horizontal.lef:7: LAYER Metal2 is HORIZONTAL, not VERTICAL}

test tech-garbled-table {a SPACINGTABLE row with a value missing fails} -body {
    m2tracks::read_rules [file join $cases tech_garbled_table.lef]
} -returnCodes error -match glob -result {tests/cases/m2tracks/tech_garbled_table.lef:11: cannot read 'SPACINGTABLE PARALLELRUNLENGTH *'}

test tech-missing {a missing tech LEF fails} -body {
    m2tracks::read_rules [file join $cases nokit_tech.lef]
} -returnCodes error -result {tests/cases/m2tracks/nokit_tech.lef: no such tech LEF}

test tracks-no-metal2 {make_tracks.tcl without Metal2 fails} -body {
    m2tracks::read_tracks [file join $cases tracks_no_metal2.tcl]
} -returnCodes error -result {tests/cases/m2tracks/tracks_no_metal2.tcl: no make_tracks for Metal2}

test tracks-no-pitch {make_tracks Metal2 without -x_pitch fails} -body {
    m2tracks::read_tracks [file join $cases tracks_no_pitch.tcl]
} -returnCodes error -result {tests/cases/m2tracks/tracks_no_pitch.tcl:3: make_tracks Metal2 has no -x_pitch}

puts "committed AND gate"

# The Metal2 of lef/fisbox_and2_1.lef spans x 3.710..8.770: pins B
# (4.425..8.055) and B_N (3.915..8.565) and the OBS bars 3.710..3.910,
# 6.530..6.730, 7.550..7.750, 8.570..8.770 all lie inside the OBS bar
# 3.710..8.770 at y 0.700..0.900, which every track over that span crosses.
# A track is blocked when 3.710 - 0.21 - 0.10 = 3.40 < x < 8.770 + 0.21 +
# 0.10 = 9.08. Phase 0 puts 30 tracks at x = 0.42 n for n = 0..29 (12.18 <
# 12.48 um), and n = 9 (3.78) to n = 21 (8.82) are blocked: 13 tracks. That
# leaves 30 - 13 = 17 free, n = 0..8 (0..3.36) and n = 22..29 (9.24..12.18).
test and2-phase0 {fisbox_and2_1 has the 17 free tracks at phase 0 worked out by hand} -body {
    set rules [m2tracks::read_rules [kit_tech]]
    set grid [m2tracks::read_tracks [kit_tracks]]
    set record [dict get [m2tracks::read_lef lef/fisbox_and2_1.lef] fisbox_and2_1]
    set free [m2tracks::free_tracks $record $rules $grid 0]
    set counts [lindex [m2tracks::count $record $rules $grid] 0]
    list [llength $free] $free $counts
} -result {17 {0 420 840 1260 1680 2100 2520 2940 3360 9240 9660 10080 10500 10920 11340 11760 12180} {0 30 17}}

puts "command line"

test command-strips {the tool prints one line per macro} -body {
    run [file join $cases strip.lef]
} -result [list 0 [join {
    {strip_late width 1.92 um: free Metal2 tracks 2 to 4 of 4 to 5 (phases 0.00..0.36: 3 2 2 2 3 4 3 of 5 4 4 4 5 5 5)}
    {strip_early width 1.92 um: free Metal2 tracks 2 to 4 of 4 to 5 (phases 0.00..0.36: 4 2 2 2 3 3 3 of 5 4 4 4 5 5 5)}
} \n] {}]

test command-garbled {a garbled LEF exits 1 with one line on stderr} -body {
    run [file join $cases strip.lef] [file join $cases garbled_rect.lef]
} -match glob -result {1 {strip_late *
strip_early *} {m2tracks: tests/cases/m2tracks/garbled_rect.lef:8: cannot read 'RECT 0.850 0.500 1.O50 3.000 ;'}}

test command-tech {a tech LEF without Metal2 spacing exits 1} -body {
    run -tech [file join $cases tech_no_spacing.lef] [file join $cases strip.lef]
} -result {1 {} {m2tracks: tests/cases/m2tracks/tech_no_spacing.lef:7: LAYER Metal2 has no SPACING or SPACINGTABLE}}

test command-tracks {make_tracks.tcl without Metal2 exits 1} -body {
    run -tracks [file join $cases tracks_no_metal2.tcl] [file join $cases strip.lef]
} -result {1 {} {m2tracks: tests/cases/m2tracks/tracks_no_metal2.tcl: no make_tracks for Metal2}}

test command-usage {the tool fails without a LEF} -body {
    run -tech [kit_tech]
} -result {1 {} {m2tracks: usage: tclsh layout/m2tracks.tcl [-tech TECHLEF] [-tracks MAKE_TRACKS] LEF...}}

test command-option {an unknown option fails} -body {
    run -pitch 0.42 [file join $cases strip.lef]
} -match glob -result {1 {} {m2tracks: unknown option -pitch; usage: *}}

cleanupTests
