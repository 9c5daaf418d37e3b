#!/usr/bin/env tclsh
# Sizing on extracted gates

package require Tcl 8.6
package require fileutil

namespace eval sizing_extracted {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build sizing_extracted]
    variable gates {fisbox_and2_1 fisbox_xor2_1}

    # candidate sizings, each a dict of w_ROLE overrides of cells/sabl_common.tcl
    # in um; every one sets each width that the library has changed since the
    # first drawn gates, so that it keeps its sizes whatever the library draws.
    # invp220_dpdn071_pre032_invn060 is the library's sizing, and first is
    # that of the first drawn gates.
    variable candidates {
        first                {invp 0.75 dpdn 0.50 xp 0.35 pre 0.50 invn 0.35}
        invp110              {invp 1.10 dpdn 0.50 xp 0.35 pre 0.50 invn 0.35}
        invp110_invn094      {invp 1.10 dpdn 0.50 xp 0.35 pre 0.50 invn 0.94}
        invp110_dpdn071      {invp 1.10 dpdn 0.71 xp 0.35 pre 0.50 invn 0.35}
        invp220_dpdn071      {invp 2.20 dpdn 0.71 xp 0.35 pre 0.50 invn 0.35}
        invp220_dpdn071_pre032 {invp 2.20 dpdn 0.71 xp 0.35 pre 0.32 invn 0.35}
        invp220_dpdn071_pre032_invn060 {invp 2.20 dpdn 0.71 xp 0.35 pre 0.32 invn 0.60}
        invp220_dpdn071_pre032_invn094 {invp 2.20 dpdn 0.71 xp 0.35 pre 0.32 invn 0.94}
    }

    # sizes that the placement does not draw, simulated from their schematics
    # only (-schematic) to show how far sizing alone can go
    variable undrawn {
        dpdn094              {invp 2.20 dpdn 0.94 xp 0.35 pre 0.50 invn 0.35}
        dpdn094_foot376      {invp 2.20 dpdn 0.94 xp 0.35 pre 0.50 foot 3.76 invn 0.35}
        dpdn100_foot376      {invp 2.20 dpdn 1.00 xp 0.35 pre 0.50 foot 3.76 invn 0.35}
        dpdn150_foot376      {invp 2.20 dpdn 1.50 xp 0.35 pre 0.50 foot 3.76 invn 0.35}
        dpdn150_foot564_invp330 {invp 3.30 dpdn 1.50 xp 0.35 pre 0.50 foot 5.64 invn 0.50}
        foot376              {invp 2.20 dpdn 0.71 xp 0.35 pre 0.50 foot 3.76 invn 0.35}
    }

    # corners of the specification, the slow one unless -corner is given
    variable corners {
        ss {lib mos_ss vdd 1.08 temp 125}
        tt {lib mos_tt vdd 1.2 temp 25}
    }
    variable corner_name ss
    variable corner [dict get $corners ss]

    # clock timing in ns
    # The high phase is longer than the drawn gates need, so that a slow
    # candidate is still measured instead of losing its outputs at CLK fall.
    variable start 1.0
    variable high 4.0
    variable low 2.0
    variable edge 0.06
    variable step_ps 5

    # input sequence: a warm-up cycle, then the 16 measured inputs
    variable warmup 15
    variable inputs {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # a rail that must stay low stays under this fraction of VDD
    variable low_fraction 0.1

    # budget wire of every rail between gates: a Metal1 rail of the channel
    # pitch, between its partner rail and a VSS wire, as long as a channel.
    # A channel is as long as the widest slice (AND, tap, XOR and the clock
    # driver, which the floorplan budget gives 8 sites until it is drawn);
    # the length of the 24-site gates stands for undrawn candidates.
    variable wire_width 0.16
    variable wire_pitch 0.48
    variable wire_length 27.84
    variable fixed_length ""
    variable reuse 0
    variable coupled 1
    variable driver_sites 8
    variable driver sg13g2_buf_8
    variable wires {}

    # gates of equation (1) in evaluation order: output, cell, pin A, pin B
    # The late input of each XOR (T1 to T4) and y1 of T4 go to pin B.
    variable sbox {
        t1 and x3 x2
        t2 and x2 x1
        y3 xor x1 t1
        y2 xor x0 t2
        t3 and y3 y2
        y1 xor x3 t3
        t4 and y2 y1
        y0 xor x2 t4
    }
    variable outputs {y0 y1 y2 y3}
    variable ports {x0 x1 x2 x3}
}

proc sizing_extracted::progress {text} {
    puts stderr $text
    flush stderr
}

proc sizing_extracted::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Common description with the overrides of one candidate
proc sizing_extracted::common_text {text overrides} {
    foreach {role width} $overrides {
        if {![regexp -line "^set w_$role\\s" $text]} {
            error "unknown sizing role '$role', expected one of [join [roles $text] {, }]"
        }
        if {![is_number $width] || $width <= 0} {
            error "the width of $role must be a positive number of um, not '$width'"
        }
        regsub -line "^set w_$role\\s+\\S+" $text [format "set w_%-5s %s" $role $width] text
    }
    return $text
}

proc sizing_extracted::roles {text} {
    return [lmap {- role} [regexp -all -line -inline {^set w_(\w+)\s} $text] {set role}]
}

# Write the descriptions of one candidate into its own folder
proc sizing_extracted::write_descriptions {folder overrides} {
    variable root
    variable gates
    set cells [file join $folder cells]
    file mkdir $cells
    foreach cell $gates {
        file copy -force [file join $root cells $cell.tcl] $cells
    }
    set text [fileutil::cat [file join $root cells sabl_common.tcl]]
    fileutil::writeFile [file join $cells sabl_common.tcl] [common_text $text $overrides]
    return $cells
}

# Draw both gates from the candidate's descriptions with the layout generator
proc sizing_extracted::draw {folder} {
    variable root
    variable gates
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file mkdir [file join $folder layout]
    foreach cell $gates {
        set log [file join $folder draw_$cell.log]
        set script [file join $root layout $cell.tcl]
        set command [list env FISBOX_CELLS_DIR=[file join $folder cells] FISBOX_MAG_DIR=[file join $folder layout] \
            sh -c "exec magic -dnull -noconsole -rcfile '$rc' '$script' < /dev/null > '$log' 2>&1"]
        if {[catch {exec {*}$command} message]} {
            error "$cell: Magic failed ($message), see $log"
        }
        set text [fileutil::cat $log]
        if {![regexp -line "^layout: $cell .*\$" $text line]} {
            set reason [lindex [regexp -all -inline -line {^.*error.*$} $text] 0]
            error "$cell: not drawn ($reason), see $log"
        }
        progress "  $line"
    }
}

# Write the candidate's schematics with the view generator
proc sizing_extracted::schematics {folder} {
    variable root
    variable gates
    set paths [lmap cell $gates {file join $folder cells $cell.tcl}]
    if {[catch {exec tclsh [file join $root gen views.tcl] -out $folder {*}$paths 2>@1} message]} {
        error "the view generator failed: $message"
    }
}

# Sign-off configuration that extracts the candidate's gates
proc sizing_extracted::configuration {folder name} {
    variable root
    variable gates
    set relative [string range $folder [string length $root/] end]
    set cells [join [lmap cell $gates {format {"%s"} $cell}] {, }]
    set text [join [list \
        "# sizing candidate $name" \
        {include = "signoff/fisbox.limits.toml"} \
        "name = \"sizing_$name\"" \
        "" \
        {[library]} \
        "cells = \[$cells\]" \
        "layout = \"$relative/layout/{cell}.mag\"" \
        "schematic = \"$relative/spice/{cell}.spice\"" \
        {tap = "fisbox_tap_1"} \
        "" \
        {[[cell]]} \
        {name = "fisbox_tap_1"} \
        {layout = "layout/fisbox_tap_1.mag"} \
        {schematic = "spice/fisbox_tap_1.spice"}] \n]
    set path [file join $folder signoff.toml]
    fileutil::writeFile $path $text\n
    return $relative/signoff.toml
}

# Extract both gates into the candidate folder
proc sizing_extracted::extract {folder name} {
    variable root
    variable gates
    set config [configuration $folder $name]
    set log [file join $folder extract.log]
    set command [list sh -c "cd '$root' && exec signoff extract -j 1 --to '$folder/extracted' --out '$folder/signoff' '$config' $gates > '$log' 2>&1"]
    if {[catch {exec {*}$command} message]} {
        error "signoff extract failed ($message), see $log"
    }
    foreach cell $gates {
        set netlist [file join $folder extracted $cell.spice]
        if {![file isfile $netlist]} {
            error "signoff extract wrote no $netlist, see $log"
        }
    }
}

# Width of a drawn cell in sites, from its FIXED_BBOX in the kit's 10 nm
# units, divided by its magscale where it has one
proc sizing_extracted::sites {mag} {
    set text [fileutil::cat $mag]
    set scale 0.01
    if {[regexp -line {^magscale (\S+) (\S+)$} $text -> numerator denominator]} {
        if {![string is integer -strict $numerator] || ![string is integer -strict $denominator]
                || $numerator < 1 || $denominator < 1} {
            error "$mag: cannot read the magscale '$numerator $denominator'"
        }
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x1 y1 x2 y2]} {
        error "$mag: no FIXED_BBOX"
    }
    set width [expr {($x2 - $x1) * $scale}]
    set count [expr {$width / 0.48}]
    if {abs($count - round($count)) > 1e-6} {
        error "$mag: width $width um is not a whole number of sites"
    }
    return [expr {round($count)}]
}

# Total transistor width of one gate in um
proc sizing_extracted::total_width {description} {
    set sum 0.0
    foreach device [dict get [views::read_cell $description] devices] {
        set sum [expr {$sum + [dict get $device w]}]
    }
    return $sum
}

# Capacitance of the budget rail in fF: Magic extracts the channel's VSS
# wire, the rail, its partner and the next VSS wire with the kit's rules
proc sizing_extracted::wire_ff {folder wire_length} {
    variable wire_width
    variable wire_pitch
    file delete -force $folder
    file mkdir $folder
    set lines {"crashbackups stop" "drc off" "load rail_wire -silent"}
    foreach net {VSS R R_N VSS2} track {0 1 2 3} {
        set y1 [expr {$track * $wire_pitch}]
        lappend lines "box values 0um ${y1}um ${wire_length}um [expr {$y1 + $wire_width}]um" \
            "paint metal1" "label $net c metal1"
    }
    lappend lines "select top cell" "extract do local" "extract all" \
        "ext2spice cthresh 0" "ext2spice -o rail_wire.spice" \
        {puts "extracted: rail_wire"} "quit -noprompt"
    fileutil::writeFile [file join $folder draw.tcl] [join $lines \n]\n
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set command [list sh -c "cd '$folder' && exec magic -dnull -noconsole -rcfile '$rc' draw.tcl < /dev/null > draw.log 2>&1"]
    if {[catch {exec {*}$command} message]} {
        error "Magic failed on the budget rail ($message), see [file join $folder draw.log]"
    }
    return [rail_ff [file join $folder rail_wire.spice] R]
}

# Sum of the capacitors between two nets of an extracted netlist, in fF
proc sizing_extracted::pair_ff {path a b} {
    set values [capacitors::between [capacitors::parse $path] $a $b]
    if {![llength $values]} {
        error "$path: no capacitor between $a and $b"
    }
    return [tcl::mathop::+ {*}$values]
}

# Sum of every capacitor on one net of an extracted netlist, in fF
proc sizing_extracted::rail_ff {path net} {
    set sum 0.0
    set found 0
    foreach capacitor [capacitors::parse $path] {
        lassign $capacitor a b value
        if {$net in [list $a $b]} {
            set sum [expr {$sum + $value}]
            incr found
        }
    }
    if {$found == 0} {
        error "$path: no capacitor on $net"
    }
    return $sum
}

# Values of every gate output and port of equation (1) for input x3 x2 x1 x0
proc sizing_extracted::sbox_values {value} {
    variable sbox
    set values {}
    foreach port {x0 x1 x2 x3} bit {0 1 2 3} {
        dict set values $port [expr {($value >> $bit) & 1}]
    }
    foreach {out cell a b} $sbox {
        set va [dict get $values $a]
        set vb [dict get $values $b]
        dict set values $out [expr {$cell eq "and" ? $va & $vb : $va ^ $vb}]
    }
    return $values
}

proc sizing_extracted::clock_rise {cycle} {
    variable start
    variable high
    variable low
    return [expr {$start + $cycle * ($high + $low)}]
}

proc sizing_extracted::clock_fall {cycle} {
    variable high
    return [expr {[clock_rise $cycle] + $high}]
}

# Every cycle's input, the warm-up first
proc sizing_extracted::cycles {} {
    variable warmup
    variable inputs
    return [concat $warmup $inputs]
}

# Piecewise-linear source that is high in the given cycles
proc sizing_extracted::pwl {cycles vdd} {
    variable edge
    set points {0 0}
    foreach cycle $cycles {
        set rise [clock_rise $cycle]
        set fall [clock_fall $cycle]
        lappend points [format %.4fn $rise] 0 [format %.4fn [expr {$rise + $edge}]] $vdd \
            [format %.4fn $fall] $vdd [format %.4fn [expr {$fall + $edge}]] 0
    }
    return "PWL([join $points])"
}

# Names of the measurements of one deck
proc sizing_extracted::measurement_names {} {
    variable sbox
    set names {}
    set count [llength [cycles]]
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        lappend names clk_$cycle clk_slew_$cycle
        foreach {out cell a b} $sbox {
            lappend names ${out}_rise_$cycle ${out}_stray_$cycle
        }
    }
    return $names
}

# Extracted netlist of the drawn clock driver, from signoff extract
proc sizing_extracted::driver_netlist {} {
    variable root
    variable driver
    set netlist [file join $root build extracted $driver.spice]
    if {![file isfile $netlist]} {
        error "$netlist: no extracted netlist of the clock driver (run signoff extract signoff/fisbox.toml $driver)"
    }
    return $netlist
}

# Deck of the eight gates joined by equation (1) at the chosen corner
proc sizing_extracted::deck {netlists wire_ff {partner_ff 0}} {
    variable corner
    variable sbox
    variable outputs
    variable ports
    variable step_ps
    dict with corner {}
    set half [expr {$vdd / 2.0}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set lines [list "* eight gates of equation (1) at $lib" \
        ".lib [file join $models cornerMOSlv.lib] $lib" ".temp $temp" \
        ".include $stdcells"]
    foreach cell [dict keys $netlists] {
        lappend lines ".include [file normalize [dict get $netlists $cell]]"
    }
    if {$sizing_extracted::driver ne "sg13g2_buf_8"} {
        lappend lines ".include [driver_netlist]"
    }
    set pins [dict create and [gate_charge::ports [dict get $netlists fisbox_and2_1] fisbox_and2_1] \
        xor [gate_charge::ports [dict get $netlists fisbox_xor2_1] fisbox_xor2_1]]
    set count [llength [cycles]]
    set every {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend every $cycle
    }

    # supply, the ideal clock and the kit buffer that drives CLK
    lappend lines "" "VDD vdd 0 $vdd" "VLOAD vload 0 $vdd"
    lappend lines "VCLKIN clk_in 0 [pwl $every $vdd]" "VRZ rz 0 [pwl $every $vdd]"
    variable driver
    if {$driver eq "sg13g2_buf_8"} {
        lappend lines "XCLK clk clk_in vdd 0 sg13g2_buf_8"
    } else {
        lappend lines [gate_charge::instance clk $driver [gate_charge::ports [driver_netlist] $driver] \
            {X clk A clk_in VDD vdd VSS 0}]
    }

    # port pairs from SABL ANDs on the same clock, their B pair set as a follower
    foreach port $ports {
        foreach rail [list $port ${port}_n] sense {1 0} {
            set high {}
            foreach value [cycles] cycle $every {
                if {[dict get [sbox_values $value] $port] == $sense} {
                    lappend high $cycle
                }
            }
            lappend lines "VIN_$rail in_$rail 0 [pwl $high $vdd]"
        }
        lappend lines [gate_charge::instance drive_$port fisbox_and2_1 [dict get $pins and] \
            [dict create Q $port Q_N ${port}_n A in_$port A_N in_${port}_n B rz B_N 0 CLK clk VDD vdd VSS 0]]
    }

    # the eight gates
    foreach {out cell a b} $sbox {
        lappend lines [gate_charge::instance $out fisbox_${cell}2_1 [dict get $pins $cell] \
            [dict create Q $out Q_N ${out}_n A $a A_N ${a}_n B $b B_N ${b}_n CLK clk VDD vdd VSS 0]]
    }

    # a gate input on each output pair, clocked and supplied apart
    foreach out $outputs {
        lappend lines [gate_charge::instance load_$out fisbox_and2_1 [dict get $pins and] \
            [dict create Q load_$out Q_N load_${out}_n A $out A_N ${out}_n B rz B_N 0 CLK rz VDD vload VSS 0]]
    }

    # the budget wire on every rail between gates, the part that couples to
    # its partner rail between the two rails unless -grounded
    foreach net [concat $ports [lmap {out cell a b} $sbox {set out}]] {
        foreach rail [list $net ${net}_n] {
            lappend lines [format "CW_%s %s 0 %.4ff" $rail $rail [expr {$wire_ff - $partner_ff}]]
        }
        if {$partner_ff > 0} {
            lappend lines [format "CP_%s %s %s_n %.4ff" $net $net $net $partner_ff]
        }
    }

    # measure every cycle after the warm-up
    lappend lines "" ".control" "set num_threads=1" \
        "tran ${step_ps}p [format %.4fn [clock_rise $count]] 0 ${step_ps}p"
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set values [sbox_values [lindex [cycles] $cycle]]
        set from [format %.4fn [clock_rise $cycle]]
        set to [format %.4fn [clock_fall $cycle]]
        lappend lines "meas tran clk_$cycle when v(clk)=$half rise=1 td=$from"
        lappend lines [format "meas tran clk_slew_%d trig v(clk) val=%.4f rise=1 td=%s targ v(clk) val=%.4f rise=1 td=%s" \
            $cycle [expr {0.2 * $vdd}] $from [expr {0.8 * $vdd}] $from]
        foreach {out cell a b} $sbox {
            lassign [expr {[dict get $values $out] ? [list $out ${out}_n] : [list ${out}_n $out]}] right wrong
            lappend lines "meas tran ${out}_rise_$cycle when v($right)=$half rise=1 td=$from"
            lappend lines "meas tran ${out}_stray_$cycle max v($wrong) from=$from to=$to"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Measurements of one ngspice log: every expected name must print a number
proc sizing_extracted::measurements {text names context} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*)\s+=\s*(\S*)} $line -> name value] && $name in $names} {
            if {![is_number $value]} {
                error "$context: measurement $name is not a number: '$value'"
            }
            if {[dict exists $values $name]} {
                error "$context: measurement $name is printed twice"
            }
            dict set values $name $value
        } elseif {[regexp {^\s*meas\s+tran\s+([a-z][a-z0-9_]*)\s.*failed!\s*$} $line -> name] && $name in $names} {
            error "$context: ngspice could not measure $name"
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$context: no measurement $name in the ngspice output"
        }
    }
    return $values
}

# A rail that must stay low stays under the low fraction of VDD
proc sizing_extracted::check_low {name level vdd} {
    variable low_fraction
    if {$level >= $low_fraction * $vdd} {
        error [format "%s reached %.4f V, not under %.0f %% of VDD" $name $level [expr {100 * $low_fraction}]]
    }
}

# Evaluation time of every measured cycle in ns, after checking each gate:
# its right rail rises before CLK falls and its other rail stays low
proc sizing_extracted::evaluations {values vdd context} {
    variable sbox
    variable outputs
    set count [llength [cycles]]
    set times {}
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set input [lindex [cycles] $cycle]
        set clk [dict get $values clk_$cycle]
        set last 0.0
        foreach {out cell a b} $sbox {
            set rise [dict get $values ${out}_rise_$cycle]
            if {$rise > [clock_fall $cycle] * 1e-9} {
                error [format "%s: input %d: %s did not rise before CLK fell" $context $input $out]
            }
            check_low "$context: input $input: the low rail of $out" [dict get $values ${out}_stray_$cycle] $vdd
            if {$out in $outputs} {
                set last [expr {max($last, $rise)}]
            }
        }
        lappend times $input [expr {($last - $clk) * 1e9}]
    }
    return $times
}

# Worst evaluation time over the inputs, and the input that gives it
proc sizing_extracted::worst {times} {
    if {[llength $times] == 0} {
        error "no evaluation times"
    }
    set worst ""
    foreach {input time} $times {
        if {![is_number $time]} {
            error "evaluation time of input $input is not a number: '$time'"
        }
        if {$worst eq "" || $time > $worst} {
            set worst $time
            set at $input
        }
    }
    return [list $worst $at]
}

# Highest level in V that a rail which must stay low reached in any measured
# cycle, and the gate and input where it did
proc sizing_extracted::low_rail {values} {
    variable sbox
    set count [llength [cycles]]
    set level ""
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        foreach {out cell a b} $sbox {
            set value [dict get $values ${out}_stray_$cycle]
            if {![is_number $value]} {
                error "the low rail of $out in cycle $cycle is not a number: '$value'"
            }
            if {$level eq "" || $value > $level} {
                set level $value
                set where [list $out [lindex [cycles] $cycle]]
            }
        }
    }
    if {$level eq ""} {
        error "no measured cycle"
    }
    return [list $level {*}$where]
}

# Mean CLK slew of the measured cycles in ns
proc sizing_extracted::clock_slew {values} {
    set count [llength [cycles]]
    set sum 0.0
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set sum [expr {$sum + [dict get $values clk_slew_$cycle]}]
    }
    return [expr {1e9 * $sum / ($count - 1)}]
}

# Gate charge figures printed by benches/gate_charge.tcl
proc sizing_extracted::gate_charge_figures {text context} {
    set names {ned_pct ned_a_late_pct mean_fc}
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s*(\S*)} $line -> name value] && $name in $names} {
            if {![is_number $value]} {
                error "$context: $name is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$context: the gate charge bench printed no $name"
        }
    }
    return $figures
}

# Run shell commands, one core each and at most the worker count at once
proc sizing_extracted::run_all {jobs} {
    set scripts {}
    foreach {name script} $jobs {
        lappend scripts $name "export FISBOX_WORKERS=1; $script"
    }
    progress "running [expr {[llength $jobs] / 2}] jobs, at most [gate_charge::workers] at once"
    set failed [gate_charge::pool $scripts]
    if {[llength $failed]} {
        error "failed: [join $failed {; }]"
    }
}

# Name the last commit that changed the bench's inputs, so that a rerun on a
# clean checkout writes the committed report again
proc sizing_extracted::source_revision {} {
    variable root
    set inputs {benches/sizing_extracted/run.tcl benches/gate_charge.tcl cells gen/views.tcl
        layout/lib.tcl layout/sabl.tcl layout/fisbox_and2_1.tcl layout/fisbox_xor2_1.tcl
        layout/fisbox_tap_1.mag spice/fisbox_tap_1.spice signoff/fisbox.limits.toml}
    if {[catch {exec git -C $root log -1 --format=%h -- {*}$inputs} commit] || $commit eq ""} {
        return "uncommitted tree"
    }
    if {[exec git -C $root status --porcelain -- {*}$inputs] ne ""} {
        return "inputs at commit $commit with uncommitted changes"
    }
    return "inputs at commit $commit"
}

# Prepare one candidate: descriptions, layouts, schematics, extraction and
# decks; with level schematic, the schematics alone
proc sizing_extracted::prepare {name overrides {level extracted}} {
    variable build
    variable gates
    variable root
    variable wires
    variable wire_length
    variable fixed_length
    variable driver_sites
    variable reuse
    set folder [file join $build $name]
    if {$reuse} {
        if {![file isfile [file join $folder sbox sbox.log]]} {
            error "$name: no run to report in $folder"
        }
        progress "$name: the run already in $folder"
    } else {
        file delete -force $folder
        file mkdir $folder
        progress "$name: [expr {[llength $overrides] ? $overrides : {no overrides}}]"
        write_descriptions $folder $overrides
        if {$level eq "extracted"} {
            draw $folder
        }
        schematics $folder
        if {$level eq "extracted"} {
            extract $folder $name
        }
    }

    # budget wire of the candidate's slice
    set length $wire_length
    if {$fixed_length ne ""} {
        set length $fixed_length
    } elseif {$level eq "extracted"} {
        set gate [sites [file join $folder layout fisbox_and2_1.mag]]
        set tap [sites [file join $root layout fisbox_tap_1.mag]]
        set length [expr {(2 * $gate + $tap + $driver_sites) * 0.48}]
    }
    variable coupled
    set wire_ff [wire_ff [file join $folder wire] $length]
    set partner_ff 0
    if {$coupled} {
        set partner_ff [pair_ff [file join $folder wire rail_wire.spice] R R_N]
    }
    dict set wires $name [list $length $wire_ff $partner_ff]
    progress [format "%s: budget wire %.2f fF a rail, %.2f fF of it to the partner rail (%.2f um of Metal1)" \
        $name $wire_ff $partner_ff $length]
    if {$reuse} {
        return {}
    }

    # write the Sbox deck and its run folder
    set netlists {}
    foreach cell $gates {
        dict set netlists $cell [file join $folder [expr {$level eq "extracted" ? "extracted" : "spice"}] $cell.spice]
    }
    set run [file join $folder sbox]
    file mkdir $run
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    fileutil::writeFile [file join $run .spiceinit] "[string trimright $init]\nset num_threads=1\n"
    fileutil::writeFile [file join $run sbox.cir] [deck $netlists $wire_ff $partner_ff]\n

    # one job for the Sbox and one for the gate charge of each gate
    set jobs [list $name/sbox "cd '$run' && exec ngspice -b sbox.cir > sbox.log 2>&1"]
    foreach cell $gates {
        set log [file join $folder gate_charge_$cell.txt]
        set bench [file join $root benches gate_charge.tcl]
        lappend jobs $name/gate_charge_$cell \
            "exec tclsh '$bench' -corner $::sizing_extracted::corner_name -netlist '[dict get $netlists $cell]' -dir '$folder/gate_charge/$cell' $cell > '$log' 2> '$log.err'"
    }
    return $jobs
}

# Figures of one candidate after its runs
proc sizing_extracted::figures {name {level extracted}} {
    variable build
    variable gates
    variable corner
    set folder [file join $build $name]
    set log [file join $folder sbox sbox.log]
    if {![file isfile $log]} {
        error "$name: no ngspice log $log"
    }
    set values [measurements [fileutil::cat $log] [measurement_names] $name]
    set times [evaluations $values [dict get $corner vdd] $name]
    lassign [worst $times] eval_ns at
    set figures [dict create eval_ns $eval_ns worst_input $at clk_slew_ns [clock_slew $values] \
        low_rail_v [lindex [low_rail $values] 0]]
    if {$level eq "extracted"} {
        dict set figures sites [sites [file join $folder layout fisbox_and2_1.mag]]
        if {[sites [file join $folder layout fisbox_xor2_1.mag]] != [dict get $figures sites]} {
            error "$name: the AND and the XOR differ in width"
        }
    }
    dict set figures width_um [total_width [file join $folder cells fisbox_and2_1.tcl]]
    foreach cell $gates {
        set text [fileutil::cat [file join $folder gate_charge_$cell.txt]]
        dict for {figure value} [gate_charge_figures $text "$name $cell"] {
            dict set figures $cell $figure $value
        }
    }
    return $figures
}

# Positive number of an option, or an error naming it
proc sizing_extracted::option_value {option value unit} {
    if {![is_number $value] || $value <= 0} {
        error "$option must be a positive number of $unit, not '$value'"
    }
    return $value
}

proc sizing_extracted::main {argv} {
    variable root
    variable driver
    variable driver_sites
    variable wires
    variable coupled
    variable fixed_length
    variable reuse
    variable corners
    variable corner
    variable corner_name
    variable candidates
    variable undrawn
    variable build
    variable wire_length
    variable wire_pitch
    variable wire_width
    variable high
    variable low
    variable edge

    # read the options and choose the candidates
    variable defaults
    dict for {name value} $defaults {
        set $name $value
    }
    set command [join [concat tclsh benches/sizing_extracted/run.tcl $argv]]
    set chosen {}
    set level extracted
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -length - -pitch - -high - -low {
                if {![llength $argv]} {
                    error "$word needs a value"
                }
                set argv [lassign $argv value]
                set unit [expr {$word in {-high -low} ? "ns" : "um"}]
                set value [option_value $word $value $unit]
                switch -- $word {
                    -length {set fixed_length $value}
                    -pitch {set wire_pitch $value}
                    -high {set high $value}
                    -low {set low $value}
                }
            }
            -schematic {
                set level schematic
            }
            -reuse {
                set reuse 1
            }
            -grounded {
                set coupled 0
            }
            -driver {
                if {![llength $argv]} {
                    error "-driver needs a cell"
                }
                set argv [lassign $argv driver]
                if {$driver ni {sg13g2_buf_8 fisbox_clkbuf_4}} {
                    error "unknown clock driver '$driver', expected sg13g2_buf_8 or fisbox_clkbuf_4"
                }
                if {$driver ne "sg13g2_buf_8"} {
                    set driver_sites [sites [file join $root layout $driver.mag]]
                }
            }
            -corner {
                if {![llength $argv]} {
                    error "-corner needs a value"
                }
                set argv [lassign $argv corner_name]
                if {![dict exists $corners $corner_name]} {
                    error "unknown corner '$corner_name', expected one of [join [dict keys $corners] {, }]"
                }
                set corner [dict get $corners $corner_name]
            }
            -dir {
                if {![llength $argv]} {
                    error "-dir needs a folder"
                }
                set argv [lassign $argv build]
                set build [file normalize $build]
            }
            default {
                lappend chosen $word
            }
        }
    }
    if {$wire_pitch < $wire_width + 0.18 - 1e-9} {
        error "the wire pitch $wire_pitch um leaves less than the 0.18 um Metal1 space (M1.b) between $wire_width um wires"
    }
    set known $candidates
    if {$level eq "schematic"} {
        set known [dict merge $candidates $undrawn]
    }
    if {![llength $chosen]} {
        set chosen [dict keys $known]
    }
    foreach name $chosen {
        if {![dict exists $known $name]} {
            error "unknown candidate '$name', expected one of [join [dict keys $known] {, }]"
        }
    }
    foreach tool {magic ngspice signoff} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    file mkdir $build
    # prepare every candidate, then run the simulations
    set jobs {}
    foreach name $chosen {
        lappend jobs {*}[prepare $name [dict get $known $name] $level]
    }

    # start the long Sbox decks before the gate charge runs
    if {!$reuse} {
        set decks {}
        set others {}
        foreach {name script} $jobs {
            if {[string match */sbox $name]} {
                lappend decks $name $script
            } else {
                lappend others $name $script
            }
        }
        run_all [concat $decks $others]
    }

    # print the report; a candidate whose run is refused is listed with its
    # reason, and the bench then fails
    set table {}
    set refused {}
    foreach name $chosen {
        if {[catch {figures $name $level} figures]} {
            dict set refused $name $figures
            progress "$name: refused, $figures"
            continue
        }
        dict set table $name $figures
        progress [format "%s: eval_ns = %.3f" $name [dict get $table $name eval_ns]]
    }
    puts "* sizing on $level gates: $command ([source_revision])"
    if {$reuse} {
        puts "* report of the runs already in [file tail $build], simulated by the same command without -reuse"
    }
    dict with corner {
        puts "* eight $level gates of equation (1) at $corner_name ($lib, $vdd V, $temp C), 16 inputs after a warm-up cycle"
    }
    puts [format "* CLK %.2f ns high and %.2f ns low, from %s driving 12 gates, its input an ideal %.0f ps edge" \
        $high $low $driver [expr {$edge * 1000}]]
    puts [format "* every rail between gates carries the Magic extraction of a channel's Metal1 rail at a %.2f um pitch (wire_um, wire_ff)" \
        $wire_pitch]
    if {$fixed_length ne ""} {
        puts [format "* every channel is %.2f um long" $fixed_length]
    } elseif {$level eq "extracted"} {
        puts "* a channel is as long as the candidate's slice, two gates, the tap and $driver_sites sites of clock driver"
    } else {
        puts [format "* every channel is %.2f um long, the slice of the 24-site gates" $wire_length]
    }
    if {$coupled} {
        puts "* each rail couples partner_ff of its wire to its partner rail and the rest to ground"
    } else {
        puts "* each rail's whole wire goes to ground (-grounded)"
    }
    puts "* eval_ns from CLK rise to the last output rail at 50 %, worst of the 16 inputs"
    puts "* low_rail_v is the highest level of a rail that must stay low, over every gate and input"
    puts "* gate charge at $corner_name from benches/gate_charge.tcl on the candidate's $level gates"
    puts ""
    dict for {name figures} $table {
        set sites [expr {$level eq "extracted" ? [dict get $figures sites] : "undrawn"}]
        lassign [dict get $wires $name] length wire_ff partner_ff
        set line [format "candidate = %-22s overrides = %-28s sites = %s width_um = %.2f wire_um = %.2f wire_ff = %.2f partner_ff = %.2f eval_ns = %.3f worst_input = %d low_rail_v = %.4f clk_slew_ns = %.3f" \
            $name "{[dict get $known $name]}" $sites [dict get $figures width_um] $length $wire_ff $partner_ff \
            [dict get $figures eval_ns] [dict get $figures worst_input] [dict get $figures low_rail_v] \
            [dict get $figures clk_slew_ns]]
        foreach cell {fisbox_and2_1 fisbox_xor2_1} short {and xor} {
            append line [format " %s_ned_pct = %.2f %s_ned_a_late_pct = %.2f %s_mean_fc = %.2f" \
                $short [dict get $figures $cell ned_pct] $short [dict get $figures $cell ned_a_late_pct] \
                $short [dict get $figures $cell mean_fc]]
        }
        puts $line
    }
    dict for {name reason} $refused {
        lassign [dict get $wires $name] length wire_ff partner_ff
        puts [format "candidate = %-22s overrides = %-28s wire_um = %.2f wire_ff = %.2f partner_ff = %.2f refused = {%s}" \
            $name "{[dict get $known $name]}" $length $wire_ff $partner_ff $reason]
    }
    if {[dict size $refused]} {
        error "refused: [join [dict keys $refused] {, }]"
    }
}

source [file join $sizing_extracted::root gen views.tcl]
source [file join $sizing_extracted::root benches gate_charge.tcl]
source [file join $sizing_extracted::root benches capacitors.tcl]

# Options of a run start from these values in every call of main
set sizing_extracted::defaults [dict create \
    fixed_length "" reuse 0 coupled 1 wire_pitch $sizing_extracted::wire_pitch \
    high $sizing_extracted::high low $sizing_extracted::low corner_name ss \
    corner [dict get $sizing_extracted::corners ss] build $sizing_extracted::build \
    driver $sizing_extracted::driver driver_sites $sizing_extracted::driver_sites]

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing_extracted::main $argv} message]} {
        puts stderr "sizing_extracted: $message"
        exit 1
    }
}
