# SABL gate placement shared by the AND and the XOR

source [file join [file dirname [info script]] lib.tcl]
source [file join $fisbox::root gen views.tcl]

namespace eval sabl {
    # cell width in sites, and its centre line; a second inverter PMOS
    # finger outside the Q column takes one more site on each side
    variable sites 24
    variable xc [expr {$sites * 0.48 / 2}]
    variable finger_sites {1 24 2 26}

    # widest inverter PMOS finger, above the OUT tap on level B
    variable invp_finger 1.10

    # NMOS band: top of every NMOS active, contact row and two tracks below it
    variable ntop 1.42
    variable t2 {1.19 1.35}
    variable t0 {0.46 0.62}
    variable t1 {0.80 0.96}

    # PMOS band: top of the outer PMOS actives and their contact row, and the
    # cross-coupled pair, lower to leave room for the EQ contact
    variable ptop 3.30
    variable pcont {3.05 3.21}
    variable xtop 3.07
    variable xcont {2.82 2.98}

    # gap band levels between the NMOS and the PMOS
    variable levels {A {1.56 1.72} B {1.90 2.11} C {2.29 2.50} D {2.68 2.89} E {3.07 3.28}}

    # Metal2 lines of N1, N2, B_N and B, and the Via1 row on the NMOS contacts
    variable n1line {0.70 0.90}
    variable n2line {1.63 1.83}
    variable bnline {2.68 2.89}
    variable bline {3.10 3.31}
    variable viay 1.275

    # CLK lane under the NMOS actives
    variable bridge {0.22 0.35}
}

proc sabl::x {rel} {
    variable xc
    return [expr {$xc + $rel}]
}

proc sabl::level {name} {
    variable levels
    return [dict get $levels $name]
}

# Active of one strip: each device spans its contact columns and 0.04 um past them for its
# diffusion overhang; each column takes its narrower neighbour
proc sabl::strip {type top columns widths} {
    set layer [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    for {set i 0} {$i < [llength $widths]} {incr i} {
        set w [lindex $widths $i]
        fisbox::rect $layer [x [expr {[lindex $columns $i] - 0.04}]] [expr {$top - $w}] \
            [x [expr {[lindex $columns [expr {$i + 1}]] + 0.04}]] $top
    }
    for {set i 0} {$i < [llength $columns]} {incr i} {
        set w 100
        foreach j [list [expr {$i - 1}] $i] {
            if {$j >= 0 && $j < [llength $widths]} {
                set w [expr {min($w, [lindex $widths $j])}]
            }
        }
        set c [lindex $columns $i]
        fisbox::rect $layer [x [expr {$c - 0.15}]] [expr {$top - $w}] [x [expr {$c + 0.15}]] $top
    }
}

# Gate poly of one device, from y1 to y2
proc sabl::gate {rel y1 y2} {
    fisbox::rect poly [x [expr {$rel - 0.065}]] $y1 [x [expr {$rel + 0.065}]] $y2
}

# Diffusion contact centred at rel, cut between y1 and y2; its strap, track or pad gives the Metal1 overlap
proc sabl::dcont {type rel y1 y2} {
    set layer [expr {$type eq "n" ? "ndc" : "pdc"}]
    fisbox::rect $layer [x [expr {$rel - 0.08}]] $y1 [x [expr {$rel + 0.08}]] $y2
}

# Poly contact with its poly pad and a Metal1 pad widened along x, or along y
proc sabl::pcont {rel y1 {along x}} {
    set y2 [expr {$y1 + 0.16}]
    fisbox::rect poly [x [expr {$rel - 0.15}]] [expr {$y1 - 0.07}] [x [expr {$rel + 0.15}]] [expr {$y2 + 0.07}]
    fisbox::rect pc [x [expr {$rel - 0.08}]] $y1 [x [expr {$rel + 0.08}]] $y2
    if {$along eq "x"} {
        fisbox::rect metal1 [x [expr {$rel - 0.13}]] $y1 [x [expr {$rel + 0.13}]] $y2
    } else {
        fisbox::rect metal1 [x [expr {$rel - 0.08}]] [expr {$y1 - 0.05}] [x [expr {$rel + 0.08}]] [expr {$y2 + 0.05}]
    }
}

# Metal1 rectangle in relative x
proc sabl::m1 {x1 y1 x2 y2} {
    fisbox::rect metal1 [x $x1] $y1 [x $x2] $y2
}

# Metal1 overlap of a contact cut along x
proc sabl::xpad {rel y1 y2} {
    m1 [expr {$rel - 0.13}] $y1 [expr {$rel + 0.13}] $y2
}

# Vertical Metal1 strap at a column
proc sabl::strap {rel y1 y2} {
    m1 [expr {$rel - 0.08}] $y1 [expr {$rel + 0.08}] $y2
}

# Via1 on an NMOS contact column, with its Metal1 pad and a Metal2 stub to a line;
# the pad is wide under the sense amplifier, and narrower beside the DPDN gates,
# where it runs up the contact column instead
proc sabl::via {rel line} {
    variable viay
    if {abs($rel) < 1.0} {
        m1 [expr {$rel - 0.215}] [expr {$viay - 0.105}] [expr {$rel + 0.215}] [expr {$viay + 0.105}]
    } else {
        m1 [expr {$rel - 0.145}] [expr {$viay - 0.105}] [expr {$rel + 0.145}] [expr {$viay + 0.215}]
    }
    fisbox::rect via1 [x [expr {$rel - 0.10}]] [expr {$viay - 0.10}] [x [expr {$rel + 0.10}]] [expr {$viay + 0.10}]
    lassign $line y1 y2
    set low [expr {min($y1, $viay - 0.145)}]
    set high [expr {max($y2, $viay + 0.145)}]
    fisbox::rect metal2 [x [expr {$rel - 0.10}]] $low [x [expr {$rel + 0.10}]] $high
}

# Metal2 line between two columns
proc sabl::m2line {line x1 x2} {
    lassign $line y1 y2
    fisbox::rect metal2 [x [expr {$x1 - 0.10}]] $y1 [x [expr {$x2 + 0.10}]] $y2
}

# Device widths from the circuit description, refused where the placement
# cannot draw them. Every NMOS needs 0.3 um for its contact, and every PMOS
# 0.32 um, because its contact row sits 0.09 um below the top of its active
# and Cnt.c asks for 0.07 um of active below the contact. NMOS gates must
# end 0.18 um above the CLK lane and every NMOS finger keeps 0.30 um from the
# next row's ties (pSD.j), the precharge PMOS keeps 0.07 um from the A poly and
# the cross-coupled PMOS from the EQ contact (Gat.d), and each inverter PMOS
# finger from the poly of its OUT contact. An inverter PMOS over 1.10 um is
# drawn as two equal fingers.
proc sabl::widths_checked {cell path} {
    set drawable {
        precharge/pmos {0.32 0.5} cross/pmos {0.32 0.42} cross/nmos {0.3 0.71}
        equaliser/nmos {0.3 0.71} footer/nmos {0.6 1.88} inverter/pmos {0.32 2.20}
        inverter/nmos {0.3 0.94} dpdn/nmos {0.3 0.71}
    }
    set description [views::read_cell $path]
    set widths {}
    foreach device [dict get $description devices] {
        set name [dict get $device name]
        set w [dict get $device w]
        set role [dict get $device role]
        set type [dict get $device type]
        if {![dict exists $drawable $role/$type]} {
            error "$cell: $name is $w um in the description, the placement does not draw it (no $role $type)"
        }
        lassign [dict get $drawable $role/$type] low high
        if {$w < $low || $w > $high} {
            error "$cell: $name is $w um in the description, the placement does not draw it ($role $type from $low to $high um)"
        }
        dict set widths $name $w
    }
    return [list $widths [drains $cell $description]]
}

# Nets of the DPDN drains c1, c3 of the XA side and c1, c3 of the XB side,
# from the description: B sits between c1 and X, B_N between X and c3
proc sabl::drains {cell description} {
    set found {}
    foreach device [dict get $description devices] {
        if {[dict get $device role] ne "dpdn"} {
            continue
        }
        lassign [dict get $device nets] drain gate source
        if {$source ni {XA XB} || $gate ni {B B_N}} {
            continue
        }
        set key $source/$gate
        if {[dict exists $found $key]} {
            error "$cell: two DPDN devices join $gate to $source"
        }
        if {$drain ni {N1 N2}} {
            error "$cell: [dict get $device name] drains to $drain, not to N1 or N2"
        }
        dict set found $key $drain
    }
    set tops {}
    foreach key {XA/B XA/B_N XB/B XB/B_N} {
        if {![dict exists $found $key]} {
            error "$cell: no DPDN device joins [lindex [split $key /] 1] to [lindex [split $key /] 0]"
        }
        lappend tops [dict get $found $key]
    }
    return $tops
}

# Draw one gate from its circuit description
proc sabl::draw {cell} {
    variable sites
    variable xc
    variable finger_sites
    variable ntop
    variable xtop
    variable t0
    variable t1
    variable t2
    variable xcont
    variable n1line
    variable n2line
    variable bnline
    variable bline
    variable bridge

    lassign [widths_checked $cell [fisbox::description $cell]] w tops
    set sites [dict get $finger_sites [fingers [dict get $w MP_Q]]]
    set xc [expr {$sites * $fisbox::site / 2}]

    fisbox::begin $cell [expr {$sites * $fisbox::site}]
    fisbox::frame

    set wxp [dict get $w MP_X1]
    set wxn [dict get $w MN_X1]
    set weq [dict get $w MN_EQ]
    lassign [level A] ya1 ya2
    lassign [level B] yb1 yb2
    lassign [level C] yc1 yc2
    lassign [level D] yd1 yd2
    lassign [level E] ye1 ye2

    # cross-coupled PMOS
    strip p $xtop {-0.90 0 0.90} [list $wxp $wxp]
    foreach rel {-0.90 0 0.90} {
        dcont p $rel {*}$xcont
    }

    # sense amplifier NMOS under it
    strip n $ntop {-0.90 -0.39 0.39 0.90} [list $wxn $weq $wxn]
    foreach rel {-0.90 -0.39 0.39 0.90} {
        dcont n $rel {*}$t2
    }

    # cross-coupled gates shared by NMOS and PMOS
    foreach rel {-0.645 0.645} {
        gate $rel [expr {$ntop - $wxn - 0.18}] [expr {$xtop + 0.18}]
    }

    # EQ gate tied to the centre VDD contact
    gate 0 [expr {$ntop - $weq - 0.18}] 2.58
    pcont 0 2.35
    strap 0 2.35 3.78

    # OUT and OUT_N walls from the NMOS drains to the PMOS drains
    strap -0.90 [expr {[lindex $t2 0] - 0.05}] [expr {[lindex $xcont 1] + 0.05}]
    strap 0.90 [expr {[lindex $t2 0] - 0.05}] [expr {[lindex $xcont 1] + 0.05}]

    # X1 gate to OUT_N on level A, X2 gate to OUT on level B
    fisbox::rect poly [x -0.645] [expr {$ya1 - 0.07}] [x -0.25] [expr {$ya2 + 0.07}]
    pcont -0.40 $ya1
    m1 -0.53 $ya1 0.98 $ya2
    fisbox::rect poly [x 0.25] [expr {$yb1 - 0.07}] [x 0.645] [expr {$yb1 + 0.23}]
    pcont 0.40 $yb1

    # OUT on level B from X2 out to the left inverter, OUT_N from its wall to the right one
    m1 -4.50 $yb1 0.53 [expr {$yb1 + 0.16}]
    m1 0.82 $yb1 4.50 [expr {$yb1 + 0.16}]

    # both halves, the XA side on the left and the XB side on the right
    foreach side {-1 1} {
        half $side $w
    }

    # CLK lane under the NMOS from one footer finger to the other
    fisbox::rect poly [x -4.25] [lindex $bridge 0] [x 4.25] [lindex $bridge 1]

    # XA and XB jumpers on T1, COM across the cell on T0
    foreach side {-1 1} {
        mirror $side strap 1.92 [lindex $t1 0] [expr {[lindex $t2 1] + 0.05}]
        mirror $side strap 3.42 [lindex $t1 0] [expr {[lindex $t2 1] + 0.05}]
        mirror $side m1 1.84 [lindex $t1 0] 3.50 [lindex $t1 1]
        mirror $side strap 3.93 [lindex $t0 0] [expr {[lindex $t2 1] + 0.05}]
    }
    m1 -4.01 [lindex $t0 0] 4.01 [lindex $t0 1]

    # N1 and N2 from the sense amplifier to the DPDN drains: the inner drain of
    # the XA side on T1, the rest on Metal2, the longer line below the via row
    lassign $tops a1 a3 b1 b3
    set core [dict create N1 -0.39 N2 0.39]
    set inner [dict get $core $a1]
    strap $inner [lindex $t1 0] [lindex $t2 1]
    xpad $inner {*}$t2
    strap -1.41 [lindex $t1 0] [expr {[lindex $t2 1] + 0.05}]
    m1 [expr {min(-1.41, $inner) - 0.08}] [lindex $t1 0] [expr {max(-1.41, $inner) + 0.08}] [lindex $t1 1]
    set columns [dict create N1 {} N2 {}]
    foreach net [list $a3 $b1 $b3] rel {-2.43 1.41 2.43} {
        dict lappend columns $net $rel
    }
    set lines {}
    foreach net {N1 N2} {
        set xs [dict get $columns $net]
        if {[llength $xs]} {
            lappend lines [expr {[llength $xs] + 1}] $net [linsert $xs 0 [dict get $core $net]]
        }
    }
    set lines [lsort -stride 3 -integer -decreasing $lines]
    foreach {count net xs} $lines line [list $n1line $n2line] {
        if {$net eq ""} {
            break
        }
        foreach rel $xs {
            via $rel $line
        }
        m2line $line [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # B and B_N on Metal2 between their two gates
    m2line $bnline -2.175 2.175
    m2line $bline -1.665 1.665

    # ports in the schematic's order
    fisbox::pin Q metal1 [x -5.03] $yc1 [x -4.32] $yc2 output
    fisbox::pin Q_N metal1 [x 4.32] $yc1 [x 5.03] $yc2 output
    fisbox::pin A metal1 [x -3.58] $yd1 [x -2.80] $yd2 input
    fisbox::pin A_N metal1 [x 2.80] $yd1 [x 3.58] $yd2 input
    fisbox::pin B metal1 [x -2.03] $ye1 [x -1.30] $ye2 input
    fisbox::pin B_N metal1 [x 2.06] $ye1 [x 2.77] $ye2 input
    fisbox::pin CLK metal1 [x -3.67] $yc1 [x -2.45] $yc2 input

    fisbox::finish
}

# Call a drawing procedure with its first x argument mirrored to one side
proc sabl::mirror {side command args} {
    switch -- $command {
        strap - pcont - xpad - gate {
            set args [lreplace $args 0 0 [expr {$side * [lindex $args 0]}]]
        }
        m1 {
            lassign $args x1 y1 x2 y2
            set a [expr {$side * $x1}]
            set b [expr {$side * $x2}]
            set args [list [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2]
        }
        poly {
            lassign $args x1 y1 x2 y2
            set a [expr {$side * $x1}]
            set b [expr {$side * $x2}]
            fisbox::rect poly [x [expr {min($a, $b)}]] $y1 [x [expr {max($a, $b)}]] $y2
            return
        }
        default {
            error "mirror: unknown command $command"
        }
    }
    $command {*}$args
}

# Fingers of the inverter PMOS
proc sabl::fingers {width} {
    variable invp_finger
    return [expr {$width > $invp_finger + 1e-9 ? 2 : 1}]
}

# One half of the gate: its DPDN side, A device, footer finger, inverter and pins
proc sabl::half {side w} {
    variable ntop
    variable ptop
    variable t2
    variable pcont
    variable bridge

    set wpre [dict get $w MP_PRE1]
    set fingers [fingers [dict get $w MP_Q]]
    set wqp [expr {[dict get $w MP_Q] / $fingers}]
    set wfoot [expr {[dict get $w MN_FOOT] / 2.0}]
    set wqn [dict get $w MN_Q]
    set wd [dict get $w MN_A]
    lassign [level B] yb1 yb2
    lassign [level C] yc1 yc2
    lassign [level D] yd1 yd2
    lassign [level E] ye1 ye2

    # DPDN side: c1 [B] X [B_N] c3
    set dcols [lmap rel {1.41 1.92 2.43} {expr {$side * $rel}}]
    strip n $ntop [lsort -real $dcols] [list $wd $wd]
    foreach rel $dcols {
        dcont n $rel {*}$t2
    }

    # X', A, COM, footer finger, VSS, inverter and Q
    set ocols [lmap rel {3.42 3.93 4.44 4.95} {expr {$side * $rel}}]
    set owidths [list $wd $wfoot $wqn]
    if {$side < 0} {
        set owidths [lreverse $owidths]
    }
    strip n $ntop [lsort -real $ocols] $owidths
    foreach rel $ocols {
        dcont n $rel {*}$t2
    }

    # precharge and inverter PMOS above the footer finger and the inverter,
    # the second inverter finger outside Q with its own VDD column
    set prels {3.93 4.44 4.95}
    set pwidths [list $wpre $wqp]
    if {$fingers == 2} {
        lappend prels 5.46
        lappend pwidths $wqp
    }
    set pcols [lmap rel $prels {expr {$side * $rel}}]
    if {$side < 0} {
        set pwidths [lreverse $pwidths]
    }
    strip p $ptop [lsort -real $pcols] $pwidths
    foreach rel $pcols {
        dcont p $rel {*}$pcont
    }
    mirror $side strap 4.44 [expr {[lindex $pcont 0] - 0.05}] 3.78
    if {$fingers == 2} {
        mirror $side strap 5.46 [expr {[lindex $pcont 0] - 0.05}] 3.78
    }

    # DPDN and A gates
    foreach rel {1.665 2.175 3.675} {
        mirror $side gate $rel [expr {$ntop - $wd - 0.18}] [expr {$ntop + 0.18}]
    }

    # footer finger and precharge share one poly down to the CLK lane
    mirror $side gate 4.185 [lindex $bridge 0] [expr {$ptop + 0.18}]

    # inverter NMOS and PMOS share one poly, tapped for OUT on level B
    mirror $side gate 4.695 [expr {$ntop - $wqn - 0.18}] [expr {$ptop + 0.18}]
    mirror $side poly 4.43 [expr {$yb1 - 0.07}] 4.76 [expr {$yb1 + 0.23}]
    mirror $side pcont 4.58 $yb1 y

    # second inverter PMOS finger, its poly joined to the first above the
    # PMOS, where it passes no Q wire, so that Q and Q_N couple to OUT alike
    if {$fingers == 2} {
        mirror $side gate 5.205 [expr {$ptop - $wqp - 0.18}] [expr {$ptop + 0.18}]
        mirror $side poly 4.63 [expr {$ptop + 0.07}] 5.27 [expr {$ptop + 0.20}]
    }

    # VSS to the rail, Q between the inverter drains, the precharge drain to OUT
    mirror $side strap 4.44 -0.22 [expr {[lindex $t2 1] + 0.05}]
    mirror $side strap 4.95 [expr {[lindex $t2 0] - 0.05}] [expr {[lindex $pcont 1] + 0.05}]
    mirror $side strap 3.93 $yb1 [expr {[lindex $pcont 1] + 0.05}]
    mirror $side m1 4.32 $yc1 5.03 $yc2

    # B: a contact with its Via1 to the Metal2 line on level E; its pin bar is
    # on level E of the left half, B_N's on level E of the right half
    mirror $side gate 1.665 $ntop [expr {$ye1 + 0.255}]
    mirror $side pcont 1.665 [expr {$ye1 + 0.025}]
    linevia [expr {$side * 1.665}] E $::sabl::bline
    if {$side < 0} {
        mirror $side m1 1.30 $ye1 2.03 $ye2
    }

    # B_N: a contact with its Via1 to the Metal2 line, on level D
    mirror $side gate 2.175 $ntop [expr {$yd1 + 0.23}]
    mirror $side pcont 2.175 [expr {$yd1 + 0.025}]
    linevia [expr {$side * 2.175}] D $::sabl::bnline
    if {$side > 0} {
        mirror $side gate 2.175 $ntop [expr {$ye1 + 0.255}]
        mirror $side poly 2.025 [expr {$yd1 + 0.025}] 2.325 [expr {$ye1 + 0.025}]
        mirror $side poly 2.175 [expr {$ye1 - 0.045}] 2.45 [expr {$ye1 + 0.255}]
        mirror $side pcont 2.30 [expr {$ye1 + 0.025}]
        mirror $side m1 2.06 $ye1 2.77 $ye2
    }

    # A or A_N on level D through a short poly stub
    mirror $side gate 3.675 $ntop 2.73
    mirror $side poly 3.30 2.60 3.74 2.73
    mirror $side pcont 3.45 [expr {$yd1 + 0.025}]
    mirror $side m1 2.80 $yd1 3.58 $yd2

    # CLK tapped from the lane between the DPDN side and the A device. Its bar
    # on level C lies between the A bar and OUT on level B, so that A couples
    # to CLK, which switches alike in every cycle, and not to OUT alone.
    mirror $side gate 2.925 [lindex $bridge 0] [expr {$yc1 + 0.23}]
    mirror $side pcont 2.925 [expr {$yc1 + 0.025}]
    mirror $side m1 2.45 $yc1 3.67 $yc2
}

# Via1 from a contact bar on a gap level to a Metal2 line
proc sabl::linevia {rel name line} {
    lassign $line y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    fisbox::rect via1 [x [expr {$rel - 0.10}]] [expr {$y - 0.10}] [x [expr {$rel + 0.10}]] [expr {$y + 0.10}]
    fisbox::rect metal2 [x [expr {$rel - 0.15}]] $y1 [x [expr {$rel + 0.15}]] $y2
    m1 [expr {$rel - 0.215}] [expr {$y - 0.105}] [expr {$rel + 0.215}] [expr {$y + 0.105}]
}
