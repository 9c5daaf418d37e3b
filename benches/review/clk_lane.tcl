#!/usr/bin/env tclsh
# CLK lane bench

package require Tcl 8.6
package require fileutil

source [file join [file dirname [file normalize [info script]]] review.tcl]

namespace eval clk_lane {
    variable cells {fisbox_and2_1 fisbox_xor2_1}

    # clock and input timing in ns, and the input values AB after a warm-up
    variable period 4.0
    variable high 2.0
    variable edge 0.06
    variable start 1.0
    variable lead 0.1
    variable step_ps 1
    variable values {3 0 1 2 3}
}

proc clk_lane::clock_rise {cycle} {
    variable start
    variable period
    return [expr {$start + $cycle * $period}]
}

proc clk_lane::clock_fall {cycle} {
    variable high
    return [expr {[clock_rise $cycle] + $high}]
}

# Sheet resistance of gate poly in ohm from the kit's typical ITF
proc clk_lane::poly_sheet {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]
    if {![file isfile $path]} {
        error "no kit file $path"
    }
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^\s*CONDUCTOR\s+GatPoly\s+\{(.*)\}} $line -> fields]} {
            if {![regexp {RPSQ=([0-9]+\.?[0-9]*)} $fields -> sheet]} {
                error "$path: no RPSQ for GatPoly"
            }
            return $sheet
        }
    }
    error "$path: no GatPoly conductor"
}

# Copy of the kit's Magic technology with gate poly resistance added. The
# kit's extraction rules give poly no sheet resistance, so Magic's
# extresist would join every CLK gate into one node.
proc clk_lane::technology {folder} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic]
    file mkdir $folder
    foreach path [glob -nocomplain -directory $kit *.tech] {
        file copy -force $path $folder
    }
    set path [file join $folder ihp-sg13g2-extract.tech]
    if {![file isfile $path]} {
        error "no kit file [file join $kit ihp-sg13g2-extract.tech]"
    }
    set text [fileutil::cat $path]
    set milliohm [expr {round([poly_sheet] * 1000)}]
    set anchor "\n resist (allm1)/metal1           110\n"
    set at [string first $anchor $text]
    if {$at < 0 || [string first $anchor $text [expr {$at + 1}]] >= 0} {
        error "$path: the typical Metal1 resist line is not found exactly once"
    }
    set text [string replace $text $at [expr {$at + [string length $anchor] - 1}] \
        "$anchor resist (*poly)/active $milliohm\n"]
    fileutil::writeFile $path $text
    return [file join $folder ihp-sg13g2.tech]
}

# Extract one layout copy with Magic's extresist into CELL.spice
proc clk_lane::extract {cell layout folder technology} {
    file mkdir $folder
    file copy -force $layout [file join $folder $cell.mag]
    set script [join [list \
        "crashbackups stop" \
        "if {\[catch {" \
        "tech load [list [file normalize $technology]]" \
        "if {\[tech filename\] ne {[file normalize $technology]}} {error \"the copied technology did not load\"}" \
        "drc off" \
        "load $cell" \
        "select top cell" \
        "extract do local" \
        "extract all" \
        "extresist tolerance 1e-6" \
        "extresist all" \
        "ext2spice lvs" \
        "ext2spice cthresh 0" \
        "ext2spice extresist on" \
        "ext2spice -o $cell.spice" \
        "} problem\]} {puts \"extraction failed: \$problem\"} else {puts \"extracted: $cell\"}" \
        "quit -noprompt"] \n]
    fileutil::writeFile [file join $folder extract.tcl] $script\n
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    review::progress "extracting $cell with resistance in $folder"
    set command [list sh -c "cd '$folder' && exec magic -dnull -noconsole -rcfile '$rc' extract.tcl < /dev/null > extract.log 2>&1"]
    if {[catch {exec {*}$command} message]} {
        error "$cell: Magic failed ($message), see [file join $folder extract.log]"
    }
    set log [fileutil::cat [file join $folder extract.log]]
    if {![regexp -line "^extracted: $cell\$" $log]} {
        error "$cell: the extraction did not finish, see [file join $folder extract.log]"
    }
    return [file join $folder $cell.spice]
}

# Base net of a node that extresist split, CLK for CLK.t3
proc clk_lane::base {node} {
    return [lindex [split $node .] 0]
}

# Devices, resistors and other cards of one extracted subcircuit
proc clk_lane::read_netlist {path cell} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set ports {}
    set devices {}
    set resistors {}
    set capacitors {}
    set inside 0
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [string index [lindex $words 0] 0]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            if {[lindex $words 1] eq $cell} {
                set ports [lrange $words 2 end]
                set inside 1
            }
            continue
        }
        if {[string equal -nocase [lindex $words 0] .ends]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -- $card {
            x {
                if {[llength $words] < 6} {
                    error "$path:$number: a device needs four nets and a model: '$line'"
                }
                lassign $words name drain gate source body model
                lappend devices [dict create name $name drain $drain gate $gate source $source body $body \
                    model $model rest [lrange $words 6 end]]
            }
            r - c {
                if {[llength $words] != 4 || ![regexp {^[0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?[a-zA-Z]*$} [lindex $words 3]]} {
                    error "$path:$number: cannot read '$line'"
                }
                if {$card eq "r"} {
                    lappend resistors [lrange $words 1 3]
                } else {
                    lappend capacitors [lrange $words 1 3]
                }
            }
            default {
                error "$path:$number: unknown card '$line'"
            }
        }
    }
    if {![llength $ports]} {
        error "$path: no subcircuit $cell"
    }
    return [dict create ports $ports devices $devices resistors $resistors capacitors $capacitors]
}

# Resistance in ohm of a number with an optional SPICE scale
proc clk_lane::ohm {text} {
    if {![regexp {^([0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number unit]} {
        error "not a value: '$text'"
    }
    set scale [dict create "" 1 m 1e-3 k 1e3 meg 1e6 ohm 1]
    set unit [string tolower $unit]
    if {![dict exists $scale $unit]} {
        error "unknown scale '$unit' in '$text'"
    }
    return [expr {$number * [dict get $scale $unit]}]
}

# The two precharge PMOS: gate on CLK, one drain at the sense node of Q and
# one at that of Q_N, found through the output inverters
proc clk_lane::precharges {netlist} {
    set found {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device model] eq "sg13_lv_pmos" && [base [dict get $device gate]] eq "CLK"} {
            lappend found $device
        }
    }
    if {[llength $found] != 2} {
        error "expected two PMOS gated by CLK, found [llength $found]"
    }
    set sides {}
    foreach device $found {
        set sense ""
        foreach terminal {drain source} {
            if {[base [dict get $device $terminal]] ne "VDD"} {
                set sense [dict get $device $terminal]
            }
        }
        set output ""
        foreach inverter [dict get $netlist devices] {
            if {[dict get $inverter model] eq "sg13_lv_pmos" && [base [dict get $inverter gate]] eq [base $sense]} {
                foreach terminal {drain source} {
                    if {[base [dict get $inverter $terminal]] in {Q Q_N}} {
                        set output [base [dict get $inverter $terminal]]
                    }
                }
            }
        }
        if {$output eq ""} {
            error "precharge [dict get $device name] drives no output inverter"
        }
        if {[dict exists $sides $output]} {
            error "both precharge PMOS serve $output"
        }
        dict set sides $output [dict create device [dict get $device name] gate [dict get $device gate] sense $sense]
    }
    return $sides
}

# Resistance between two nodes of the CLK resistor network, by nodal
# analysis with 1 A into the target and the pin at zero
proc clk_lane::resistance {resistors from to} {
    set neighbours {}
    foreach resistor $resistors {
        lassign $resistor a b value
        if {[base $a] ne "CLK" || [base $b] ne "CLK"} {
            continue
        }
        dict lappend neighbours $a [list $b [ohm $value]]
        dict lappend neighbours $b [list $a [ohm $value]]
    }
    if {$from eq $to} {
        return 0.0
    }

    # Find the nodes reached from the pin
    set reached [list $from]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach pair [dict get $neighbours $node] {
            set next [lindex $pair 0]
            if {$next ni $reached} {
                lappend reached $next
                lappend queue $next
            }
        }
    }
    if {$to ni $reached} {
        error "no resistive path from $from to $to"
    }

    # Fill the conductance matrix with the pin as ground
    set nodes [lsearch -all -inline -not -exact $reached $from]
    set count [llength $nodes]
    set index {}
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set matrix [lrepeat $count [lrepeat [expr {$count + 1}] 0.0]]
    foreach node $nodes {
        set i [dict get $index $node]
        foreach pair [dict get $neighbours $node] {
            lassign $pair next value
            if {$value <= 0} {
                error "resistor of $value ohm between $node and $next"
            }
            set g [expr {1.0 / $value}]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {[dict exists $index $next]} {
                set j [dict get $index $next]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            }
        }
    }
    lset matrix [dict get $index $to] $count 1.0

    # Solve by Gaussian elimination with partial pivoting
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $row
        set head [lindex $row $k]
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $head}]
            if {$factor == 0} {
                continue
            }
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set voltages [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $voltages $j]}]
        }
        lset voltages $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return [lindex $voltages [dict get $index $to]]
}

# Node name for a flat deck: the subcircuit's nodes become top-level nets,
# with the dots of split nodes replaced
proc clk_lane::node {name wells} {
    if {[dict exists $wells [base $name]]} {
        return [dict get $wells [base $name]]
    }
    return [string map {. _} $name]
}

# Flat deck of the extracted gate with ideal sources at its pins. The gate is
# tapless and its wells are tied by the row's tap, so every body net other
# than VDD and VSS is tied to the supply of its device type.
proc clk_lane::deck {cell description netlist header vdd sides} {
    variable high
    variable edge
    variable lead
    variable period
    variable step_ps
    variable values

    set wells {sub VSS}
    foreach device [dict get $netlist devices] {
        set body [base [dict get $device body]]
        if {$body ni {VDD VSS}} {
            dict set wells $body [expr {[dict get $device model] eq "sg13_lv_pmos" ? "VDD" : "VSS"}]
        }
    }

    set lines [list "* CLK lane of $cell" $header ""]
    set count 0
    foreach device [dict get $netlist devices] {
        set nets [lmap terminal {drain gate source body} {node [dict get $device $terminal] $wells}]
        lappend lines [join [list [dict get $device name] {*}$nets [dict get $device model] {*}[dict get $device rest]]]
    }
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b value
        lappend lines "R[incr count] [node $a $wells] [node $b $wells] $value"
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        lappend lines "C[incr count] [node $a $wells] [node $b $wells] $value"
    }
    lappend lines ""

    # Drive the supplies, the CLK pin and the input rails
    lappend lines "VVDD VDD 0 $vdd" "VVSS VSS 0 0"
    set clock {}
    set pulses {A {} A_N {} B {} B_N {}}
    for {set cycle 0} {$cycle < [llength $values]} {incr cycle} {
        set value [lindex $values $cycle]
        lappend clock [clock_rise $cycle] [clock_fall $cycle]
        set rails [list [expr {$value & 2 ? "A" : "A_N"}] [expr {$value & 1 ? "B" : "B_N"}]]
        foreach rail $rails {
            dict lappend pulses $rail [expr {[clock_rise $cycle] + $lead}] [clock_fall $cycle]
        }
    }
    lappend lines "VCLK CLK 0 [review::pwl $clock $vdd $edge]"
    foreach rail {A A_N B B_N} {
        lappend lines "V$rail $rail 0 [review::pwl [dict get $pulses $rail] $vdd $edge]"
    }
    lappend lines ""

    # Measure both precharge gates at each CLK edge, and the discharged
    # sense node back at 90 % of VDD after CLK falls
    set half [format %.4f [expr {$vdd / 2.0}]]
    set full [format %.4f [expr {$review::high_fraction * $vdd}]]
    lappend lines ".control" "set num_threads=1" \
        [format "tran %dp %.4fn 0 %dp" $step_ps [clock_rise [llength $values]] $step_ps]
    for {set cycle 1} {$cycle < [llength $values]} {incr cycle} {
        set rise [clock_rise $cycle]
        set fall [clock_fall $cycle]
        foreach {edge_name time} [list rise $rise fall $fall] {
            lappend lines [format "meas tran pin_%s_%d when v(CLK)=%s %s=1 td=%.4fn" $edge_name $cycle $half $edge_name $time]
            dict for {output side} $sides {
                lappend lines [format "meas tran %s_%s_%d when v(%s)=%s %s=1 td=%.4fn" [string tolower $output] \
                    $edge_name $cycle [node [dict get $side gate] $wells] $half $edge_name $time]
            }
        }
        set right [review::right_rail $description [lindex $values $cycle]]
        lappend lines [format "meas tran pre_%d trig v(CLK) val=%s fall=1 td=%.4fn targ v(%s) val=%s rise=1 td=%.4fn" \
            $cycle $half $fall [node [dict get $sides $right sense] $wells] $full $fall]
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Worst skew between the two precharge gates, worst pin-to-gate delay of
# each, and worst precharge time, all in ps
proc clk_lane::read_log {text context} {
    variable values
    set names {}
    for {set cycle 1} {$cycle < [llength $values]} {incr cycle} {
        foreach edge_name {rise fall} {
            lappend names pin_${edge_name}_$cycle q_${edge_name}_$cycle q_n_${edge_name}_$cycle
        }
        lappend names pre_$cycle
    }
    set measured [review::measurements $text $names $context]
    set figures {skew_ps 0.0 delay_q_ps 0.0 delay_q_n_ps 0.0 precharge_ps 0.0}
    for {set cycle 1} {$cycle < [llength $values]} {incr cycle} {
        foreach edge_name {rise fall} {
            set pin [review::number $measured pin_${edge_name}_$cycle $context]
            set q [review::number $measured q_${edge_name}_$cycle $context]
            set q_n [review::number $measured q_n_${edge_name}_$cycle $context]
            dict set figures skew_ps [expr {max([dict get $figures skew_ps], 1e12 * abs($q - $q_n))}]
            dict set figures delay_q_ps [expr {max([dict get $figures delay_q_ps], 1e12 * ($q - $pin))}]
            dict set figures delay_q_n_ps [expr {max([dict get $figures delay_q_n_ps], 1e12 * ($q_n - $pin))}]
        }
        set precharge [review::number $measured pre_$cycle $context]
        dict set figures precharge_ps [expr {max([dict get $figures precharge_ps], 1e12 * $precharge)}]
    }
    return $figures
}

proc clk_lane::main {argv} {
    variable cells
    variable period
    variable high
    set corner ss
    set layouts [file join $review::root layout]
    set given ""
    set dir [file join $review::root build review clk_lane]
    set chosen {}
    set usage "usage: clk_lane.tcl ?-corner tt|ss? ?-layouts DIR? ?-netlist FILE? ?-dir DIR? ?CELL ...?"
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -corner {set argv [lassign $argv corner]}
            -layouts {set argv [lassign $argv layouts]}
            -netlist {set argv [lassign $argv given]}
            -dir {set argv [lassign $argv dir]}
            default {
                if {[string match -* $word]} {
                    error $usage
                }
                lappend chosen $word
            }
        }
    }
    if {[llength $chosen]} {
        set cells $chosen
    }
    if {$given ne "" && [llength $cells] != 1} {
        error "-netlist takes exactly one cell"
    }
    if {![dict exists $gate_charge::corners $corner]} {
        error "unknown corner '$corner', expected one of [join [dict keys $gate_charge::corners] {, }]"
    }
    foreach cell $cells {
        if {$given ne ""} {
            review::require $given
        } elseif {![file isfile [file join $layouts $cell.mag]]} {
            error "no layout [file join $layouts $cell.mag]"
        }
    }
    review::progress "CLK lane bench at $corner on [review::commit]"
    file delete -force $dir

    # Extract each gate with resistance, or take the given netlist
    set sheet [poly_sheet]
    review::progress "gate poly at $sheet ohm per square"
    if {$given eq ""} {
        set technology [technology [file join $dir technology]]
    }
    set header [gate_charge::header $corner]
    set vdd [dict get $gate_charge::corners $corner vdd]
    set runs {}
    set lanes {}
    foreach cell $cells {
        if {$given ne ""} {
            set path $given
        } else {
            set path [extract $cell [file join $layouts $cell.mag] [file join $dir $cell] $technology]
        }
        set netlist [read_netlist $path $cell]
        set sides [precharges $netlist]
        dict for {output side} $sides {
            set ohm [resistance [dict get $netlist resistors] CLK [dict get $side gate]]
            review::progress [format "%s: CLK pin to the %s precharge %s, %.1f ohm" $cell $output [dict get $side device] $ohm]
            dict set lanes $cell $output $ohm
        }

        set description [views::read_cell [file join $review::root cells $cell.tcl]]
        set folder [review::folder [file join $dir $cell run]]
        fileutil::writeFile [file join $folder deck.cir] [deck $cell $description $netlist $header $vdd $sides]\n
        lappend runs $cell $folder
    }
    review::simulate $runs

    # Print the figures, then the failed checks
    set failures {}
    foreach {cell folder} $runs {
        puts [format "%s_lane_q_ohm = %.1f" $cell [dict get $lanes $cell Q]]
        puts [format "%s_lane_q_n_ohm = %.1f" $cell [dict get $lanes $cell Q_N]]
        set figures [read_log [review::log $folder] $cell]
        dict for {name value} $figures {
            puts [format "%s_%s = %.2f" $cell $name $value]
        }
        set low [expr {1000 * ($period - $high)}]
        if {[dict get $figures precharge_ps] >= $low} {
            lappend failures [format "%s: the precharge takes %.1f ps of the %.0f ps CLK low phase" \
                $cell [dict get $figures precharge_ps] $low]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# Run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clk_lane::main $argv} message]} {
        puts stderr "clk_lane: $message"
        exit 1
    }
}
