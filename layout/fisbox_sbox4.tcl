# fisbox_sbox4 placement and routing
source [file join [file dirname [info script]] lib.tcl]

namespace eval sbox {
    variable height 3.78
    variable cells {fisbox_and2_1 12.48 fisbox_tap_1 0.96 fisbox_xor2_1 12.48 fisbox_clkbuf_4 4.80 fisbox_fill_1 0.48}

    # channel tracks: Metal1 at the platform's 0.48 um pitch, the first one
    # 0.32 um clear of the 0.44 um rail of each slice
    variable pitch 0.48
    variable edge 0.62

    # column lines: Metal2 at the platform's 0.42 um pitch
    variable line_pitch 0.42

    # slices from the bottom: orientation (v is flipped), AND, XOR, what fills
    # the end of the row, and the order of the gates. Slice y1 puts its AND on
    # the right, under the XORs that drive it, and its XOR on the left, over
    # the AND that it drives, which keeps Y2, Y3 and Y1 short.
    variable slices {
        y0 {{} UT4 UY0 clock and}
        y1 {v  UT3 UY1 fill xor}
        y2 {{} UT2 UY2 fill and}
        y3 {v  UT1 UY3 fill and}
    }

    # channels: its tracks from the bottom, then each net's taps: a pin of an
    # instance, L or R for the left or right column, or E or W for the
    # macro's pin at the right or the left edge. CLK reaches every gate
    # from the side away from its B pins, where no pin of a pair lies near
    # either CLK bar but A, so the clock has channels of its own above and
    # below the slices.
    variable stack {C4 y0 C3 y1 C2 y2 C1 y3 C0}
    variable channels {
        C4 {VSS CLKI VSS} {
            CLKI {R {UT4 CLK} {UY0 CLK}}
        }
        C3 {VSS T4 VSS T4_N VSS Y0 VSS Y0_N VSS X2 VSS X2_N VSS Y1 VSS Y1_N VSS Y2 VSS Y2_N VSS T3 VSS T3_N VSS} {
            T4 {{UT4 Q} {UY0 B}}
            Y0 {{UY0 Q} E}
            X2 {L {UY0 A}}
            Y1 {{UY1 Q} {UT4 B} W}
            Y2 {R {UT3 B} {UT4 A}}
            T3 {{UT3 Q} {UY1 B}}
        }
        C2 {VSS Y3 VSS Y3_N VSS X3 VSS X3_N VSS CLKI VSS X2 VSS X2_N VSS X0 VSS X0_N VSS Y2 VSS Y2_N VSS} {
            Y3 {R {UT3 A}}
            X3 {L {UY1 A}}
            CLKI {R {UT2 CLK} {UY2 CLK} {UT3 CLK} {UY1 CLK}}
            X2 {L {UT2 A}}
            X0 {L {UY2 A}}
            Y2 {{UY2 Q} R E}
        }
        C1 {VSS T2 VSS T2_N VSS X1 VSS X1_N VSS X2 VSS X2_N VSS X3 VSS X3_N VSS T1 VSS T1_N VSS Y3 VSS Y3_N VSS} {
            T2 {{UT2 Q} {UY2 B}}
            X1 {L {UY3 A} {UT2 B}}
            X2 {L {UT1 B}}
            X3 {L {UT1 A}}
            T1 {{UT1 Q} {UY3 B}}
            Y3 {{UY3 Q} R E}
        }
        C0 {VSS CLKI VSS} {
            CLKI {R {UT1 CLK} {UY3 CLK}}
        }
    }

    # pin access of a gate for each side (t: the side of its VDD rail when
    # upright, b: of its VSS rail): x of the Metal2 line, and the y of its
    # Via1, or of the Metal2 line it joins (merge, the far edge)
    variable access {
        Q   {t {1.565 via 2.395} b {1.565 via 2.395}}
        A   {t {2.805 via 2.785} b {3.25 via 2.785}}
        CLK {b {2.8 via 2.395} bt {3.3 via 2.395}}
        B   {t {4.6 merge 3.10}}
        B_N {t {4.02 merge 2.68}}
    }

    # gates whose A pins are reached from their t side
    variable a_from_t {UT1 UY3 UT4 UY0}

    # clock driver pins: x and y of each Via1
    variable driver_access {A {0.72 1.725} X {2.82 1.725}}

    # left column from the outer edge: supply spines, then the input pairs
    # with a VSS line beside each; right column from the slices outwards
    variable left_lines {VDD VSS X1_N VSS X1 VSS X0_N VSS X0 VSS X3_N VSS X3 VSS X2_N VSS X2 VSS}
    variable right_lines {VSS CLKI VSS Y3_N VSS Y3 VSS Y2_N VSS Y2 VSS VDD}
}

# Paint a Metal1 or Metal2 rectangle from two corners in any order
proc sbox::rect {layer x1 y1 x2 y2} {
    fisbox::rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Metal2 line of 0.2 um from y1 to y2 at x
proc sbox::m2v {x y1 y2} {
    rect metal2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
}

# Via1 on a channel track, with its Metal1 pad
proc sbox::track_via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc sbox::pin_via {x y} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Channels as a dict: name to its tracks and taps
proc sbox::channel_table {} {
    set table [dict create]
    foreach {name tracks taps} $::sbox::channels {
        dict set table $name [list $tracks $taps]
    }
    return $table
}

# Track count and height of a channel
proc sbox::channel_height {tracks} {
    variable edge
    variable pitch
    return [expr {2 * $edge + $pitch * ([llength $tracks] - 1)}]
}

# Place the slices and the channels between them, from the bottom; fills
# the geometry variables that the routing reads
proc sbox::floorplan {} {
    variable height
    variable slices
    variable channels
    variable stack
    variable left_lines
    variable right_lines
    variable line_pitch
    variable x0
    variable slice_y
    variable channel_y
    variable origin
    variable macro_width
    variable macro_height
    variable line_x

    # slices start after the left column, on the site and the track grids
    set x0 8.64
    set y 0.0
    set table [channel_table]
    foreach part $stack {
        if {[dict exists $table $part]} {
            dict set channel_y $part $y
            set y [expr {$y + [channel_height [lindex [dict get $table $part] 0]]}]
            continue
        }
        lassign [dict get $slices $part] orient and xor end first
        dict set slice_y $part $y
        set x $x0
        set row [list $and fisbox_and2_1 TAP_$part fisbox_tap_1 $xor fisbox_xor2_1]
        if {$first eq "xor"} {
            set row [list $xor fisbox_xor2_1 TAP_$part fisbox_tap_1 $and fisbox_and2_1]
        }
        foreach {instance cell} $row {
            place $instance $cell $orient $x $y
            dict set origin $instance [list $x $y $orient]
            set x [expr {$x + ($cell eq "fisbox_tap_1" ? 0.96 : 12.48)}]
        }
        if {$end eq "clock"} {
            place UCLK fisbox_clkbuf_4 $orient $x $y
            dict set origin UCLK [list $x $y $orient]
        } else {
            for {set index 0} {$index < 10} {incr index} {
                place FILL_${part}_$index fisbox_fill_1 $orient [expr {$x + 0.48 * $index}] $y
            }
        }
        set y [expr {$y + $height}]
    }
    set macro_height $y

    # column lines: left from the edge, right from the clock line over the
    # driver's output pin
    set line_x [dict create]
    foreach name $left_lines index [lsearch -all $left_lines *] {
        dict lappend line_x L [list $name [expr {$line_pitch * ($index + 3)}]]
    }
    variable driver_access
    set clock_index [lsearch $right_lines CLKI]
    set clock_x [expr {$x0 + 25.92 + [lindex [dict get $driver_access X] 0]}]
    foreach name $right_lines index [lsearch -all $right_lines *] {
        set x [expr {$clock_x + $line_pitch * ($index - $clock_index)}]
        if {abs($x / $line_pitch - round($x / $line_pitch)) > 1e-6} {
            error "right column line $name at $x um is off the Metal2 track grid"
        }
        dict lappend line_x R [list $name $x]
    }
    # room for the output pins at the right edge
    set macro_width [expr {[lindex [dict get $line_x R] end 1] + 2 * $line_pitch}]
}

# Place one cell with its lower left corner at x, y; a flipped cell is
# mirrored about its horizontal centre line
proc sbox::place {instance cell orient x y} {
    variable height
    if {$orient eq "v"} {
        getcell $cell v child 0 ${height}um parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $instance
}

# The side of an instance that faces a channel
proc sbox::side {instance channel_bottom} {
    lassign [dict get $::sbox::origin $instance] x y orient
    set above [expr {$channel_bottom > $y}]
    if {$orient eq "v"} {
        return [expr {$above ? "b" : "t"}]
    }
    return [expr {$above ? "t" : "b"}]
}

# y in the macro of a y inside an instance
proc sbox::inside_y {instance y_rel} {
    variable height
    lassign [dict get $::sbox::origin $instance] x y orient
    if {$orient eq "v"} {
        return [expr {$y + $height - $y_rel}]
    }
    return [expr {$y + $y_rel}]
}

# Pin access of a rail at a gate pin: x, the kind of end and its y
proc sbox::pin_end {instance pin channel_bottom} {
    variable access
    variable height
    set side [side $instance $channel_bottom]
    set base [string map {_N ""} $pin]
    if {$base eq "B" && $pin eq "B_N"} {
        set base B_N
    }
    if {$base eq "CLK" && $instance in $::sbox::a_from_t} {
        # A's via sits over the left end of the CLK bar
        set side bt
    }
    if {![dict exists $access $base $side]} {
        error "$instance $pin cannot be reached from side $side"
    }
    lassign [dict get $access $base $side] x kind y_rel
    if {$pin ne $base} {
        set x [expr {12.48 - $x}]
    }
    lassign [dict get $::sbox::origin $instance] gx
    return [list [expr {$gx + $x}] $kind [inside_y $instance $y_rel]]
}

# Add to a rail's length on a layer
proc sbox::add {rail layer length} {
    variable lengths
    set old 0.0
    if {[dict exists $lengths $rail $layer]} {
        set old [dict get $lengths $rail $layer]
    }
    dict set lengths $rail $layer [expr {$old + $length}]
}

proc sbox::line {column name} {
    foreach item [dict get $::sbox::line_x $column] {
        if {[lindex $item 0] eq $name} {
            return [lindex $item 1]
        }
    }
    error "no $column column line $name"
}

# Output pin at the right or left edge on a track: its Via1 and a Metal2 pin
# over the nearest Metal3 track of the platform
proc sbox::edge_pin {rail y side} {
    variable macro_width
    variable line_pitch
    variable edge_pins
    set x [expr {$side eq "E" ? $macro_width - 0.15 : 0.15}]
    set outer [expr {$side eq "E" ? $macro_width : 0.0}]
    set inner [expr {$side eq "E" ? $macro_width - 0.30 : 0.30}]
    pin_via $x $y
    # a router reaches a side pin on a horizontal Metal3 track (0.48 um), and
    # the pin is tall enough for the Metal2 minimum area of 0.144 um2
    set grid [expr {0.48 * round($y / 0.48)}]
    set low [expr {min($y - 0.25, $grid - 0.20)}]
    set high [expr {max($y + 0.25, $grid + 0.20)}]
    rect metal2 $inner $low $outer $high
    dict set edge_pins $rail [list [expr {min($inner, $outer)}] $low [expr {max($inner, $outer)}] $high]
    return $x
}

# Route every channel; records each rail's lengths and line taps
proc sbox::route {} {
    variable channels
    variable channel_y
    variable edge
    variable pitch
    variable lengths
    variable line_taps
    variable edge_pins
    set lengths [dict create]
    set line_taps [dict create]
    set edge_pins [dict create]
    dict for {channel layout} [channel_table] {
        lassign $layout tracks taps
        set bottom [dict get $channel_y $channel]
        set used [dict create]
        dict for {net list} $taps {
            set rails [expr {$net eq "CLKI" ? [list $net] : [list $net ${net}_N]}]
            foreach rail $rails {
                set index [lsearch -exact $tracks $rail]
                if {$index < 0} {
                    error "$channel: no track for $rail"
                }
                dict set used $index 1
                set y [expr {$bottom + $edge + $pitch * $index}]
                set xs [list]
                foreach tap $list {
                    if {$tap in {E W}} {
                        set x [edge_pin $rail $y $tap]
                    } elseif {$tap in {L R}} {
                        set x [line $tap $rail]
                        dict lappend line_taps $tap,$rail $y
                    } else {
                        lassign $tap instance pin
                        if {$rail ne $net} {
                            append pin _N
                        }
                        lassign [pin_end $instance $pin $bottom] x kind end
                        set ends [list $x]
                        if {$pin eq "CLK"} {
                            # both bars of the clock, mirror images
                            lassign [dict get $::sbox::origin $instance] gx
                            lappend ends [expr {2 * $gx + 12.48 - $x}]
                        }
                        foreach x $ends {
                            if {$kind eq "via"} {
                                pin_via $x $end
                                set low [expr {min($end, $y) - 0.145}]
                                set high [expr {max($end, $y) + 0.145}]
                            } else {
                                set low [expr {min($end, $y - 0.145)}]
                                set high [expr {max($end, $y + 0.145)}]
                            }
                            m2v $x $low $high
                            add $rail m2 [expr {$high - $low}]
                            track_via $x $y
                            lappend xs $x
                        }
                        continue
                    }
                    track_via $x $y
                    lappend xs $x
                }
                set x1 [tcl::mathfunc::min {*}$xs]
                set x2 [tcl::mathfunc::max {*}$xs]
                rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
                add $rail m1 [expr {$x2 - $x1}]
                set drawn {}
                if {[dict exists $lengths $rail tracks]} {
                    set drawn [dict get $lengths $rail tracks]
                }
                dict set lengths $rail tracks [linsert $drawn end [list $channel $y $x1 $x2]]
            }
        }

        # shields: every VSS track across the whole macro, tied to every
        # VSS line that it crosses
        foreach rail $tracks index [lsearch -all $tracks *] {
            if {$rail eq "VSS"} {
                set y [expr {$bottom + $edge + $pitch * $index}]
                dict lappend line_taps VSS $y
                dict set used $index 1
            } elseif {![dict exists $used $index]} {
                error "$channel: track $index ($rail) has no taps"
            }
        }
    }
}

# Column lines, rails and shields
proc sbox::columns {} {
    variable line_x
    variable line_taps
    variable macro_width
    variable macro_height
    variable slice_y
    variable slices
    variable height
    variable origin
    variable driver_access

    # slice rails across the whole macro, VDD and VSS by orientation
    set rails [dict create VDD {} VSS {}]
    dict for {slice row} $slices {
        lassign $row orient
        set y [dict get $slice_y $slice]
        set top [expr {$y + $height}]
        dict lappend rails [expr {$orient eq "v" ? "VDD" : "VSS"}] $y
        dict lappend rails [expr {$orient eq "v" ? "VSS" : "VDD"}] $top
    }
    set left [lindex [dict get $line_x L] 0 1]
    set right [lindex [dict get $line_x R] end 1]
    dict for {supply ys} $rails {
        foreach y $ys {
            rect metal1 [expr {$left - 0.30}] [expr {$y - 0.22}] [expr {$right + 0.30}] [expr {$y + 0.22}]
        }
    }

    # shields across the macro
    set left_vss [lindex [lsearch -index 0 -inline -all [dict get $line_x L] VSS] 0 1]
    set right_vss [lindex [lsearch -index 0 -inline -all [dict get $line_x R] VSS] end 1]
    foreach y [dict get $line_taps VSS] {
        rect metal1 [expr {$left_vss - 0.15}] [expr {$y - 0.08}] [expr {$right_vss + 0.15}] [expr {$y + 0.08}]
    }

    # every line
    foreach column {L R} {
        foreach item [dict get $line_x $column] {
            lassign $item name x
            if {$name in {VDD VSS}} {
                m2v $x 0 $macro_height
                foreach y [dict get $rails $name] {
                    track_via $x $y
                }
                if {$name eq "VSS"} {
                    foreach y [dict get $line_taps VSS] {
                        track_via $x $y
                    }
                }
                continue
            }
            if {![dict exists $line_taps $column,$name]} {
                error "line $name of column $column has no tap"
            }
            set ys [dict get $line_taps $column,$name]
            if {$column eq "L"} {
                # inputs enter at the top edge
                set low [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
                m2v $x $low $macro_height
                add $name m2 [expr {$macro_height - $low}]
            } elseif {$name eq "CLKI"} {
                # through the clock driver's output pin
                lassign [dict get $origin UCLK] gx gy
                lassign [dict get $driver_access X] px py
                if {abs($gx + $px - $x) > 1e-6} {
                    error "the CLKI line at $x misses the driver's output at [expr {$gx + $px}]"
                }
                set pin_y [expr {$gy + $py}]
                pin_via $x $pin_y
                m2v $x [expr {min($pin_y, [tcl::mathfunc::min {*}$ys]) - 0.145}] \
                    [expr {max($pin_y, [tcl::mathfunc::max {*}$ys]) + 0.145}]
            } else {
                # outputs that feed a later slice, between their channels
                set low [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
                set high [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
                m2v $x $low $high
                add $name m2 [expr {$high - $low}]
            }
        }
    }
}

# Clock input: a line from the bottom edge to the driver's input pin
proc sbox::clock_input {} {
    variable origin
    variable driver_access
    lassign [dict get $origin UCLK] gx gy
    lassign [dict get $driver_access A] px py
    set x [expr {$gx + $px}]
    pin_via $x [expr {$gy + $py}]
    m2v $x 0 [expr {$gy + $py + 0.145}]
    return $x
}

# Ports in the order of the description, internal pairs labelled on a track
proc sbox::pins {clock_x} {
    variable line_x
    variable macro_height
    variable lengths
    variable edge_pins
    foreach bit {0 1 2 3} {
        foreach rail [list Y$bit Y${bit}_N] {
            fisbox::pin $rail metal2 {*}[dict get $edge_pins $rail] output
        }
    }
    foreach bit {0 1 2 3} {
        foreach rail [list X$bit X${bit}_N] {
            set x [line L $rail]
            fisbox::pin $rail metal2 [expr {$x - 0.10}] [expr {$macro_height - 0.42}] [expr {$x + 0.10}] $macro_height input
        }
    }
    fisbox::pin CLK metal2 [expr {$clock_x - 0.10}] 0 [expr {$clock_x + 0.10}] 0.42 input
    set vdd [line L VDD]
    fisbox::pin VDD metal2 [expr {$vdd - 0.10}] 0 [expr {$vdd + 0.10}] $macro_height inout power
    set vss [line L VSS]
    fisbox::pin VSS metal2 [expr {$vss - 0.10}] 0 [expr {$vss + 0.10}] $macro_height inout ground
    foreach rail {T1 T1_N T2 T2_N T3 T3_N T4 T4_N CLKI} {
        lassign [lindex [dict get $lengths $rail tracks] 0] channel y x1 x2
        box values ${x1}um [expr {$y - 0.08}]um ${x2}um [expr {$y + 0.08}]um
        label $rail c metal1
    }
}

# Save the macro with its boundary and LEF class
proc sbox::finish {} {
    variable macro_width
    variable macro_height
    box values 0um 0um ${macro_width}um ${macro_height}um
    units internal
    property FIXED_BBOX [box values]
    units microns
    property LEFclass BLOCK
    select clear
    set path [file join $fisbox::root layout fisbox_sbox4.mag]
    if {[info exists ::env(FISBOX_MAG_DIR)]} {
        set path [file join $::env(FISBOX_MAG_DIR) fisbox_sbox4.mag]
    }
    save $path

    # no absolute paths of the subcells, and timestamps 0 as in every cell
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all -line {^(use \S+\s+\S+)\s+\S+$} $text {\1} text
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text

    # the checkpaint area depends on what an earlier run left in the file
    regsub {<< checkpaint >>\n(rect [^\n]*\n)+} $text {} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts [format "layout: fisbox_sbox4 %.2f um wide, %.2f um high" $macro_width $macro_height]
}

# Extend the shorter rail of every pair along its own track until both
# rails are equally long, first over the span of its partner's track
proc sbox::balance {} {
    variable lengths
    variable macro_width
    foreach net {X0 X1 X2 X3 T1 T2 T3 T4 Y0 Y1 Y2 Y3} {
        set totals [list]
        foreach rail [list $net ${net}_N] {
            lappend totals [expr {[dict get $lengths $rail m1] + [dict get $lengths $rail m2]}]
        }
        lassign $totals long short
        set rail ${net}_N
        set partner $net
        if {$short > $long} {
            lassign $totals short long
            lassign [list $net ${net}_N] rail partner
        }
        set missing [expr {$long - $short}]
        if {$missing < 0.005} {
            continue
        }
        set added $missing
        foreach track [dict get $lengths $rail tracks] {
            lassign $track channel y x1 x2
            set other [lsearch -inline -index 0 [dict get $lengths $partner tracks] $channel]
            lassign $other - - p1 p2
            set left [expr {max(0.0, $x1 - max($p1, 0.30))}]
            set right [expr {max(0.0, min($p2, $macro_width - 0.30) - $x2)}]
            set grow_left [expr {min($missing, $left)}]
            set grow_right [expr {min($missing - $grow_left, $right)}]
            set rest [expr {$missing - $grow_left - $grow_right}]
            set room_right [expr {max(0.0, $macro_width - 0.30 - $x2 - $grow_right)}]
            set room_left [expr {max(0.0, $x1 - $grow_left - 0.30)}]
            set more_right [expr {min($rest, $room_right)}]
            set grow_right [expr {$grow_right + $more_right}]
            set grow_left [expr {$grow_left + min($rest - $more_right, $room_left)}]
            rect metal1 [expr {$x1 - $grow_left}] [expr {$y - 0.08}] [expr {$x2 + $grow_right}] [expr {$y + 0.08}]
            set missing [expr {$missing - $grow_left - $grow_right}]
            if {$missing < 0.005} {
                break
            }
        }
        if {$missing >= 0.005} {
            error "$rail: no room on its tracks for [format %.2f $missing] um more"
        }
        add $rail m1 $added
    }
}

# Lengths of both rails of every pair, as drawn
proc sbox::report {} {
    variable lengths
    foreach net {X0 X1 X2 X3 T1 T2 T3 T4 Y0 Y1 Y2 Y3} {
        set line "sbox: $net"
        foreach rail [list $net ${net}_N] {
            set m1 [expr {[dict exists $lengths $rail m1] ? [dict get $lengths $rail m1] : 0.0}]
            set m2 [expr {[dict exists $lengths $rail m2] ? [dict get $lengths $rail m2] : 0.0}]
            append line [format "  %s m1 %.2f m2 %.2f" $rail $m1 $m2]
        }
        puts $line
    }
}

drc off
addpath [file join $fisbox::root layout]
load fisbox_sbox4 -silent

# start empty: the saved macro, if any, holds cell instances that erase keeps
box values -1000um -1000um 1000um 1000um
select area
delete
select clear
set ::fisbox::cell fisbox_sbox4
set ::fisbox::ports 0
sbox::floorplan
sbox::route
sbox::columns
set clock_x [sbox::clock_input]
sbox::balance
sbox::pins $clock_x
sbox::report
sbox::finish
