# Layout script tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch [file join build tests layout]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run one placement script into the scratch folder
proc place {script} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set ::env(FISBOX_MAG_DIR) [file normalize $::scratch]
    try {
        exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1
    } finally {
        unset ::env(FISBOX_MAG_DIR)
    }
}

# Take the cells from the sign-off configuration, the library's one list
source [file join $root gen cells.tcl]
set cells [cells::list_of signoff/fisbox.toml]

# Compare every committed layout with a fresh placement
foreach cell $cells {
    test layout-1.$cell "layout/$cell.mag is what layout/$cell.tcl places" -body {
        set output [place layout/$cell.tcl]
        if {![regexp "layout: $cell " $output]} {
            error "placement did not finish: $output"
        }
        expr {[slurp [file join $scratch $cell.mag]] eq [slurp layout/$cell.mag]}
    } -result 1
}

# Refuse a description whose sizes the placement does not draw
test layout-2.1 {a gate with a size the placement does not draw is refused} -setup {
    file mkdir [file join $scratch cells]
    set text [string map {"set w_foot  1.88" "set w_foot  2.0"} [slurp cells/sabl_common.tcl]]
    set channel [open [file join $scratch cells sabl_common.tcl] w]
    puts -nonewline $channel $text
    close $channel
    file copy -force cells/fisbox_and2_1.tcl [file join $scratch cells]
} -body {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set probe [file join $scratch probe.tcl]
    set channel [open $probe w]
    puts $channel "source [file join $root layout sabl.tcl]"
    puts $channel "if {\[catch {sabl::widths_checked fisbox_and2_1 [file join $scratch cells fisbox_and2_1.tcl]} message\]} {puts \"refused: \$message\"}"
    puts $channel "quit -noprompt"
    close $channel
    exec magic -dnull -noconsole -rcfile $rc $probe </dev/null 2>@1
} -match glob -result "*refused: *MN_FOOT is 2.0 um in the description, the placement does not draw it*"

# Run commands in Magic after the layout library and the SABL placement, and
# return the verdict that the probe prints for the last one
proc verdict {command} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set probe [file join $::scratch verdict.tcl]
    set channel [open $probe w]
    puts $channel [list source [file join $::root layout sabl.tcl]]
    puts $channel "if {\[catch {$command} message\]} {puts \"refused: \$message\"} else {puts accepted}"
    puts $channel "quit -noprompt"
    close $channel
    set ::env(FISBOX_MAG_DIR) [file normalize $::scratch]
    try {
        set output [exec magic -dnull -noconsole -rcfile $rc $probe </dev/null 2>@1]
    } finally {
        unset ::env(FISBOX_MAG_DIR)
    }
    set verdicts [regexp -all -inline -line {^(?:refused: .*|accepted)$} $output]
    if {[llength $verdicts] != 1} {
        error "no verdict from Magic: $output"
    }
    return [lindex $verdicts 0]
}

puts "width and site checks"

test layout-3.1 {a device whose role and type the placement does not draw is refused} -body {
    verdict "sabl::widths_checked fisbox_undrawn_1 [file join $root tests cases fisbox_undrawn_1.tcl]"
} -result "refused: fisbox_undrawn_1: MN is 0.5 um in the description,\
    the placement does not draw it (no precharge nmos)"

test layout-3.2 {the widths of fisbox_and2_1 are accepted by the same probe} -body {
    verdict "sabl::widths_checked fisbox_and2_1 [file join $root cells fisbox_and2_1.tcl]"
} -result accepted

test layout-3.3 {a cell width that is not a whole number of sites is refused and not saved} -body {
    set case [file join $root tests cases layout fisbox_offsite_1.tcl]
    list [verdict [list source $case]] [file exists [file join $scratch fisbox_offsite_1.mag]]
} -result {{refused: fisbox_offsite_1: width 1.00 um is not a whole number of sites} 0}

test layout-3.4 {a width of two sites is accepted by the same probe} -body {
    verdict "fisbox::begin fisbox_twosites_1 0.96"
} -result accepted

puts "inverter fingers"

# Write the AND's descriptions with one width changed into a scratch folder
proc sized_cells {name role width} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [regsub -line "^set w_$role\\s+\\S+" [slurp cells/sabl_common.tcl] "set w_$role $width"]
    set channel [open [file join $folder sabl_common.tcl] w]
    puts -nonewline $channel $text
    close $channel
    file copy -force cells/fisbox_and2_1.tcl $folder
    return [file join $folder fisbox_and2_1.tcl]
}

test layout-4.1 {an inverter PMOS of 2.20 um, two full fingers, is accepted} -body {
    verdict "sabl::widths_checked fisbox_and2_1 [sized_cells invp220 invp 2.20]"
} -result accepted

test layout-4.2 {an inverter PMOS just past 2.20 um is refused} -body {
    verdict "sabl::widths_checked fisbox_and2_1 [sized_cells invp221 invp 2.21]"
} -result "refused: fisbox_and2_1: MP_Q is 2.21 um in the description,\
    the placement does not draw it (inverter pmos from 0.32 to 2.20 um)"

test layout-4.5 {a PMOS just under 0.32 um, which would leave its contact 0.06 um of active (Cnt.c), is refused} -body {
    list [verdict "sabl::widths_checked fisbox_and2_1 [sized_cells pre031 pre 0.31]"] \
        [verdict "sabl::widths_checked fisbox_and2_1 [sized_cells xp031 xp 0.31]"] \
        [verdict "sabl::widths_checked fisbox_and2_1 [sized_cells pre032 pre 0.32]"]
} -result [list \
    "refused: fisbox_and2_1: MP_PRE1 is 0.31 um in the description, the placement does not draw it (precharge pmos from 0.32 to 0.5 um)" \
    "refused: fisbox_and2_1: MP_X1 is 0.31 um in the description, the placement does not draw it (cross pmos from 0.32 to 0.42 um)" \
    accepted]

test layout-4.3 {one finger up to 1.10 um, two past it} -body {
    verdict {set counts [list [sabl::fingers 1.10] [sabl::fingers 1.11] [sabl::fingers 2.20]]
        if {$counts ne {1 2 2}} {error "fingers $counts"}}
} -result accepted

# Width in sites of the AND placed from a scratch description folder
proc placed_sites {cells} {
    set ::env(FISBOX_CELLS_DIR) [file dirname $cells]
    try {
        set output [place layout/fisbox_and2_1.tcl]
    } finally {
        unset ::env(FISBOX_CELLS_DIR)
    }
    if {![regexp {layout: fisbox_and2_1 ([0-9.]+) um wide} $output -> width]} {
        error "placement did not finish: $output"
    }
    return [expr {round($width / 0.48)}]
}

test layout-4.4 {a 1.10 um inverter PMOS keeps 24 sites, a 1.11 um one takes 26} -body {
    list [placed_sites [sized_cells invp110 invp 1.10]] [placed_sites [sized_cells invp111 invp 1.11]]
} -result {24 26}

cleanupTests
