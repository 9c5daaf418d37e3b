# fisbox_clkbuf_4 placement
source [file join [file dirname [info script]] lib.tcl]
source [file join $fisbox::root gen views.tcl]

namespace eval clkbuf {
    # contact columns: the first stage's VSS or VDD and Y1, a diffusion
    # break, then the second stage's rails and X drains in turn
    variable pitch 0.51
    variable first 0.87
    variable roles {rail y1 rail x rail x rail}

    # tops of the NMOS and PMOS actives, their contact rows and the gap level
    # of the poly bar, the contacts and the pin bars between them
    variable ntop 1.42
    variable ptop 3.30
    variable ncont {{1.19 1.35}}
    variable pcont {{2.20 2.36} {2.625 2.785} {3.05 3.21}}
    variable gap {1.62 1.78}

    # fingers of each device and the finger widths that the placement draws:
    # an NMOS keeps its contact row 0.07 um inside its active (Cnt.c) and
    # 0.30 um from the next row's ties (pSD.j), a PMOS keeps 0.31 um inside
    # the NWell (NW.c) and its lowest contact row inside its active
    variable fingers {MP1 1 MN1 1 MP2 4 MN2 4}
    variable ranges {nmos {0.30 0.94} pmos {1.17 1.24}}
}

proc clkbuf::column {index} {
    variable pitch
    variable first
    return [expr {$first + $index * $pitch}]
}

# Finger width of every device, refused where this placement cannot draw it
proc clkbuf::widths_checked {path} {
    variable fingers
    variable ranges
    set description [views::read_cell $path]
    set widths {}
    foreach device [dict get $description devices] {
        set name [dict get $device name]
        if {![dict exists $fingers $name]} {
            error "fisbox_clkbuf_4: $name is not a device of this placement"
        }
        set count [dict get $fingers $name]
        set finger [expr {[dict get $device w] / $count}]
        lassign [dict get $ranges [dict get $device type]] low high
        if {$finger < $low - 1e-9 || $finger > $high + 1e-9} {
            error "fisbox_clkbuf_4: $name is [dict get $device w] um in the description,\
                $count fingers of $low to $high um are drawn"
        }
        dict set widths $name $finger
    }
    return $widths
}

proc clkbuf::draw {} {
    variable roles
    variable ntop
    variable ptop
    variable ncont
    variable pcont
    variable gap
    set widths [clkbuf::widths_checked [fisbox::description fisbox_clkbuf_4]]

    fisbox::begin fisbox_clkbuf_4 4.80
    fisbox::frame
    lassign $gap gbottom gtop

    # actives: the first stage on columns 0 and 1, the second on 2 to 6
    foreach {from to stage} {0 1 1 2 6 2} {
        set x1 [expr {[column $from] - 0.15}]
        set x2 [expr {[column $to] + 0.15}]
        fisbox::rect ndiff $x1 [expr {$ntop - [dict get $widths MN$stage]}] $x2 $ntop
        fisbox::rect pdiff $x1 [expr {$ptop - [dict get $widths MP$stage]}] $x2 $ptop
    }
    set nbottom [expr {$ntop - max([dict get $widths MN1], [dict get $widths MN2])}]

    # diffusion contacts of every column
    for {set index 0} {$index < [llength $roles]} {incr index} {
        set x [column $index]
        foreach row $ncont {
            fisbox::rect ndc [expr {$x - 0.08}] [lindex $row 0] [expr {$x + 0.08}] [lindex $row 1]
        }
        foreach row $pcont {
            fisbox::rect pdc [expr {$x - 0.08}] [lindex $row 0] [expr {$x + 0.08}] [lindex $row 1]
        }
    }

    # rails to VSS and VDD, drains joined from NMOS to PMOS
    set nlow [expr {[lindex $ncont 0 0] - 0.05}]
    set nhigh [expr {[lindex $ncont end 1] + 0.05}]
    set plow [expr {[lindex $pcont 0 0] - 0.05}]
    set phigh [expr {[lindex $pcont end 1] + 0.05}]
    for {set index 0} {$index < [llength $roles]} {incr index} {
        set x [column $index]
        if {[lindex $roles $index] eq "rail"} {
            fisbox::rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] $nhigh
            fisbox::rect metal1 [expr {$x - 0.08}] $plow [expr {$x + 0.08}] $fisbox::height
        } else {
            fisbox::rect metal1 [expr {$x - 0.08}] $nlow [expr {$x + 0.08}] $phigh
        }
    }

    # gates between the columns, none across the diffusion break
    set gates {}
    foreach {left} {0 2 3 4 5} {
        set x [expr {([column $left] + [column [expr {$left + 1}]]) / 2.0}]
        lappend gates $x
        fisbox::rect poly [expr {$x - 0.065}] [expr {$nbottom - 0.18}] [expr {$x + 0.065}] [expr {$ptop + 0.18}]
    }

    # A: a poly stub from the first gate to a contact over column 0
    set x0 [column 0]
    set g0 [lindex $gates 0]
    fisbox::rect poly [expr {$x0 - 0.15}] [expr {$gbottom - 0.07}] [expr {$g0 + 0.065}] [expr {$gtop + 0.07}]
    fisbox::rect pc [expr {$x0 - 0.08}] $gbottom [expr {$x0 + 0.08}] $gtop

    # Y1: a poly bar over the second stage's gates, contacted over column 2
    # and joined to the Y1 drains of column 1 on Metal1
    set x2 [column 2]
    fisbox::rect poly [expr {$x2 - 0.15}] [expr {$gbottom - 0.07}] [expr {[lindex $gates 1] + 0.065}] [expr {$gtop + 0.07}]
    fisbox::rect poly [expr {$x2 - 0.15}] [expr {$gbottom - 0.07}] [expr {[lindex $gates end] + 0.065}] [expr {$gbottom + 0.06}]
    fisbox::rect pc [expr {$x2 - 0.08}] $gbottom [expr {$x2 + 0.08}] $gtop
    fisbox::rect metal1 [expr {[column 1] - 0.08}] $gbottom [expr {$x2 + 0.13}] [expr {$gbottom + 0.21}]

    # pin bars on the gap level: A over column 0, X across its two drains
    set bar [expr {$gbottom + 0.21}]
    fisbox::rect metal1 [expr {$x0 - 0.58}] $gbottom [expr {$x0 + 0.13}] $bar
    fisbox::rect metal1 [expr {[column 3] - 0.08}] $gbottom [expr {[column 5] + 0.08}] $bar
    fisbox::pin X metal1 [expr {[column 3] - 0.08}] $gbottom [expr {[column 5] + 0.08}] $bar output
    fisbox::pin A metal1 [expr {$x0 - 0.58}] $gbottom [expr {$x0 + 0.13}] $bar input

    fisbox::finish
}

clkbuf::draw
