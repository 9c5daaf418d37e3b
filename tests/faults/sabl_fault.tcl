# SABL gate redraw for planted faults

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout sabl.tcl]

namespace eval fault {}

# Draw the clean gate and keep it open for editing. The placement refuses a
# faulty pull-down, so its DPDN drains are given here as the clean
# description has them (XA/B, XA/B_N, XB/B, XB/B_N).
proc fault::draw {cell drains} {
    proc ::sabl::drains {cell description} [list return $drains]
    rename ::fisbox::finish ::fault::finish
    proc ::fisbox::finish {args} {}
    sabl::draw $cell
    rename ::fisbox::finish {}
    rename ::fault::finish ::fisbox::finish
}

# Erase layers inside a box, x from the cell's centre line
proc fault::clear {layers x1 y1 x2 y2} {
    box values [sabl::x $x1]um ${y1}um [sabl::x $x2]um ${y2}um
    foreach layer $layers {
        erase $layer
    }
}

# Remove the Via1 of a DPDN contact column and its Metal2 stub, keeping the
# line. Erasing the cut takes its Metal1 too, so the pad is painted again.
proc fault::remove_via {rel line} {
    set y $sabl::viay
    lassign $line y1 y2
    clear via1 [expr {$rel - 0.10}] [expr {$y - 0.10}] [expr {$rel + 0.10}] [expr {$y + 0.10}]
    paint metal1
    foreach {low high} [list [expr {$y - 0.145}] $y1 $y2 [expr {$y + 0.145}]] {
        if {$high > $low} {
            clear metal2 [expr {$rel - 0.10}] $low [expr {$rel + 0.10}] $high
        }
    }
}

# Cut a Metal2 line between two x
proc fault::cut_line {line x1 x2} {
    clear metal2 $x1 [lindex $line 0] $x2 [lindex $line 1]
}

# Remove a DPDN contact and its Metal1 pad
proc fault::remove_contact {rel} {
    lassign $sabl::t2 y1 y2
    set y $sabl::viay
    clear ndc [expr {$rel - 0.08}] $y1 [expr {$rel + 0.08}] $y2
    clear metal1 [expr {$rel - 0.145}] [expr {$y - 0.105}] [expr {$rel + 0.145}] [expr {$y + 0.215}]
}

# Remove the NMOS active between two x
proc fault::remove_active {x1 x2} {
    clear ndiff $x1 [expr {$sabl::ntop - 1.0}] $x2 $sabl::ntop
}

# Remove a DPDN gate, keeping its poly from 0.18 um above the active
proc fault::remove_gate {rel} {
    clear poly [expr {$rel - 0.065}] [lindex $sabl::bridge 1] [expr {$rel + 0.065}] [expr {$sabl::ntop + 0.18}]
}
