# SABL gate placement shared by the AND and the XOR

source [file join [file dirname [info script]] lib.tcl]
source [file join $fisbox::root gen views.tcl]

namespace eval sabl {
    # cell width in sites, and its centre line
    variable sites 25
    variable xc [expr {$sites * 0.48 / 2}]

    # NMOS band: top of every NMOS active, contact row and two tracks below it
    variable ntop 1.42
    variable t2 {1.19 1.35}
    variable t0 {0.46 0.62}
    variable t1 {0.80 0.96}

    # PMOS band: top of every PMOS active and its contact row
    variable ptop 3.30
    variable pcont {3.05 3.21}

    # gap band levels between the NMOS and the PMOS
    variable levels {A {1.56 1.72} B {1.90 2.11} C {2.29 2.50} D {2.68 2.89} E {3.07 3.28}}

    # Metal2 lines of N1 and N2 and the Via1 row on the NMOS contacts
    variable n1line {0.70 0.90}
    variable n2line {1.63 1.83}
    variable viay 1.275

    # CLK bridge under the NMOS actives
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

# Poly contact with its poly pad and Metal1 pad widened along x
proc sabl::pcont {rel y1} {
    set y2 [expr {$y1 + 0.16}]
    fisbox::rect poly [x [expr {$rel - 0.15}]] [expr {$y1 - 0.07}] [x [expr {$rel + 0.15}]] [expr {$y2 + 0.07}]
    fisbox::rect pc [x [expr {$rel - 0.08}]] $y1 [x [expr {$rel + 0.08}]] $y2
    fisbox::rect metal1 [x [expr {$rel - 0.13}]] $y1 [x [expr {$rel + 0.13}]] $y2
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

# Via1 on an NMOS contact column, with its Metal1 pad and a Metal2 stub to a line
proc sabl::via {rel line} {
    variable viay
    m1 [expr {$rel - 0.215}] [expr {$viay - 0.105}] [expr {$rel + 0.215}] [expr {$viay + 0.105}]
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

# Device widths from the circuit description, refused where the placement draws others
proc sabl::widths_checked {cell path} {
    set drawn {
        precharge/pmos 0.5 cross/pmos 0.35 cross/nmos 0.5 equaliser/nmos 0.5
        footer/nmos 1.88 inverter/pmos 0.75 inverter/nmos 0.35 dpdn/nmos 0.5
    }
    set description [views::read_cell $path]
    set widths {}
    foreach device [dict get $description devices] {
        set name [dict get $device name]
        set w [dict get $device w]
        set key [dict get $device role]/[dict get $device type]
        if {![dict exists $drawn $key] || $w != [dict get $drawn $key]} {
            error "$cell: $name is $w um in the description, the placement does not draw it"
        }
        dict set widths $name $w
    }
    return $widths
}

# Draw one gate; tops gives the nets of the DPDN top drains d0, d2 and d4
proc sabl::draw {cell tops} {
    variable sites
    variable ntop
    variable ptop
    variable t0
    variable t1
    variable t2
    variable pcont
    variable n1line
    variable n2line
    variable bridge

    set w [widths_checked $cell [file join $fisbox::root cells $cell.tcl]]

    fisbox::begin $cell [expr {$sites * $fisbox::site}]
    fisbox::frame

    set wpre [dict get $w MP_PRE1]
    set wxp [dict get $w MP_X1]
    set wqp [dict get $w MP_Q]
    set wxn [dict get $w MN_X1]
    set weq [dict get $w MN_EQ]
    set wfoot [expr {[dict get $w MN_FOOT] / 2.0}]
    set wqn [dict get $w MN_Q]
    set wd [dict get $w MN_A]

    # PMOS pull-up, mirrored about the centre line
    strip p $ptop {-1.98 -1.47 -0.90 0 0.90 1.47 1.98} \
        [list $wqp $wpre $wxp $wxp $wpre $wqp]
    foreach rel {-1.98 -1.47 -0.90 0 0.90 1.47 1.98} {
        dcont p $rel {*}$pcont
    }
    foreach rel {-1.725 1.725} {
        gate $rel 1.83 [expr {$ptop + 0.18}]
    }

    # precharge gates run down to the CLK bridge
    foreach rel {-1.185 1.185} {
        gate $rel [lindex $bridge 0] [expr {$ptop + 0.18}]
    }

    # VDD contacts to the rail, EQ gate tied on the centre contact
    foreach rel {-1.47 1.47} {
        strap $rel [expr {[lindex $pcont 0] - 0.05}] 3.78
    }
    strap 0 2.44 3.78

    # sense amplifier NMOS under the pull-up
    strip n $ntop {-0.90 -0.39 0.39 0.90} [list $wxn $weq $wxn]
    foreach rel {-0.90 -0.39 0.39 0.90} {
        dcont n $rel {*}$t2
    }

    # cross-coupled gates shared by NMOS and PMOS
    foreach rel {-0.645 0.645} {
        gate $rel [expr {$ntop - $wxn - 0.18}] [expr {$ptop + 0.18}]
    }
    gate 0 [expr {$ntop - $weq - 0.18}] 2.72
    pcont 0 2.49

    # OUT and OUT_N walls from the NMOS drains to the PMOS drains
    strap -0.90 [expr {[lindex $t2 0] - 0.05}] [expr {[lindex $pcont 1] + 0.05}]
    strap 0.90 [expr {[lindex $t2 0] - 0.05}] [expr {[lindex $pcont 1] + 0.05}]

    # X1 gate to OUT_N on level A, X2 gate to OUT on level B
    lassign [level A] ya1 ya2
    lassign [level B] yb1 yb2
    fisbox::rect poly [x -0.645] [expr {$ya1 - 0.07}] [x -0.25] [expr {$ya2 + 0.07}]
    pcont -0.40 $ya1
    m1 -0.53 $ya1 0.98 $ya2
    fisbox::rect poly [x 0.25] [expr {$yb1 - 0.07}] [x 0.645] [expr {$yb1 + 0.23}]
    pcont 0.40 $yb1

    # OUT line on level B from X2 to the inverters on the left
    m1 -5.35 $yb1 0.53 [expr {$yb1 + 0.16}]

    # OUT_N line on level B from its wall to the inverters on the right
    lassign [level C] yc1 yc2
    m1 0.82 $yb1 5.35 [expr {$yb1 + 0.16}]

    # inverter PMOS gates, contacts on the OUT and OUT_N lines
    pcont -1.725 $yb1
    pcont 1.725 $yb1

    # DPDN tops: d0 B d1 B_N d2 B d3 B_N d4
    set pcols {-4.62 -4.11 -3.60 -3.09 -2.58}
    set pgates {-4.365 -3.855 -3.345 -2.835}
    strip n $ntop $pcols [list $wd $wd $wd $wd]
    foreach rel $pcols {
        dcont n $rel {*}$t2
    }

    # A pair: XB' A_N COM A XA'
    set acols {2.58 3.09 3.60}
    strip n $ntop {2.58 3.09 3.60} [list $wd $wd]
    foreach rel $acols {
        dcont n $rel {*}$t2
    }

    # footer fingers and the right inverter: VSS CLK COM CLK VSS OUT_N Q_N
    set fcols {4.11 4.62 5.13 5.64}
    strip n $ntop $fcols [list $wfoot $wfoot $wqn]
    foreach rel $fcols {
        dcont n $rel {*}$t2
    }

    # left inverter: Q OUT VSS
    strip n $ntop {-5.64 -5.13} [list $wqn]
    dcont n -5.64 {*}$t2
    dcont n -5.13 {*}$t2

    # NMOS gates with their bottom end caps
    foreach rel $pgates {
        gate $rel [expr {$ntop - $wd - 0.18}] [expr {$ntop + 0.18}]
    }
    foreach rel {2.835 3.345} {
        gate $rel [expr {$ntop - $wd - 0.18}] [expr {$ntop + 0.18}]
    }
    foreach rel {4.365 4.875} {
        gate $rel [lindex $bridge 0] [expr {$ntop + 0.18}]
    }
    foreach rel {-5.385 5.385} {
        gate $rel [expr {$ntop - $wqn - 0.18}] [expr {$ntop + 0.18}]
    }

    # CLK bridge from PRE1 to the footer
    lassign $bridge yb yt
    fisbox::rect poly [x -1.25] $yb [x 4.94] $yt

    # VSS straps to the rail
    foreach rel {-5.13 5.13} {
        strap $rel -0.22 [expr {[lindex $t2 1] + 0.05}]
    }
    strap 4.11 -0.22 [lindex $t2 1]
    xpad 4.11 {*}$t2

    # XA on T0 from d1 to XA', XB on T1 from d3 to XB'
    strap -4.11 [lindex $t0 0] [expr {[lindex $t2 1] + 0.05}]
    strap 3.60 [lindex $t0 0] [lindex $t2 1]
    xpad 3.60 {*}$t2
    m1 -4.19 [lindex $t0 0] 3.68 [lindex $t0 1]
    strap -3.09 [lindex $t1 0] [expr {[lindex $t2 1] + 0.05}]
    strap 2.58 [lindex $t1 0] [expr {[lindex $t2 1] + 0.05}]
    m1 -3.17 [lindex $t1 0] 2.66 [lindex $t1 1]

    # COM from the A pair up to level A and down to the footer
    strap 3.09 [expr {[lindex $t2 0] - 0.05}] $ya2
    strap 4.62 [expr {[lindex $t2 0] - 0.05}] $ya2
    m1 3.01 $ya1 4.70 $ya2

    # N1 and N2 on Metal2 from the sense amplifier to the DPDN tops
    lassign $tops d0 d2 d4
    set columns [dict create N1 {-0.39} N2 {0.39}]
    dict lappend columns $d0 -4.62
    dict lappend columns $d2 -3.60
    dict lappend columns $d4 -2.58
    foreach net {N1 N2} line [list $n1line $n2line] {
        set xs [dict get $columns $net]
        foreach rel $xs {
            via $rel $line
        }
        m2line $line [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # Q and Q_N on level E beside the VDD rail, away from OUT and OUT_N
    lassign [level D] yd1 yd2
    lassign [level E] ye1 ye2
    foreach rel {-1.98 1.98} {
        xpad $rel [expr {[lindex $pcont 0] - 0.05}] [expr {[lindex $pcont 1] + 0.05}]
    }
    m1 -5.72 $ye1 -1.85 $ye2
    m1 1.85 $ye1 5.72 $ye2
    strap -5.64 [expr {[lindex $t2 0] - 0.05}] $ye2
    strap 5.64 [expr {[lindex $t2 0] - 0.05}] $ye2

    # inverter NMOS gates on the OUT and OUT_N lines
    gate -5.385 $ntop [expr {$yb1 + 0.23}]
    pcont -5.22 $yb1
    gate 5.385 $ntop [expr {$yb1 + 0.23}]
    pcont 5.22 $yb1

    # B on level C over g1 and g3; B_N joined under the DPDN, its bar beside
    # the B bar, so that level D stays empty under Q
    foreach rel {-4.365 -3.345} {
        gate $rel $ntop [expr {$yc1 + 0.23}]
        pcont $rel [expr {$yc1 + 0.025}]
    }
    m1 -4.50 $yc1 -3.21 $yc2
    foreach rel {-3.855 -2.835} {
        gate $rel [lindex $bridge 0] [expr {$ntop - $wd}]
    }
    fisbox::rect poly [x -3.92] [lindex $bridge 0] [x -2.77] [lindex $bridge 1]
    gate -2.835 $ntop [expr {$yc1 + 0.23}]
    pcont -2.835 [expr {$yc1 + 0.025}]
    m1 -3.03 $yc1 -2.32 $yc2

    # A_N, A and CLK on level C, with equal poly on the A pair
    foreach rel {2.835 3.345 4.365} {
        gate $rel $ntop [expr {$yc1 + 0.23}]
        pcont $rel [expr {$yc1 + 0.025}]
    }
    m1 2.06 $yc1 2.965 $yc2
    m1 3.145 $yc1 3.86 $yc2
    m1 4.20 $yc1 4.95 $yc2

    # ports in the schematic's order
    fisbox::pin Q metal1 [x -5.72] $ye1 [x -1.85] $ye2 output
    fisbox::pin Q_N metal1 [x 1.85] $ye1 [x 5.72] $ye2 output
    fisbox::pin A metal1 [x 3.145] $yc1 [x 3.86] $yc2 input
    fisbox::pin A_N metal1 [x 2.06] $yc1 [x 2.965] $yc2 input
    fisbox::pin B metal1 [x -4.50] $yc1 [x -3.21] $yc2 input
    fisbox::pin B_N metal1 [x -3.03] $yc1 [x -2.32] $yc2 input
    fisbox::pin CLK metal1 [x 4.20] $yc1 [x 4.95] $yc2 input

    fisbox::finish
}
