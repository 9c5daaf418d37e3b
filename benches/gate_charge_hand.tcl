#!/usr/bin/env tclsh
# Gate charge by hand

package require Tcl 8.6
package require fileutil
source [file join [file dirname [file normalize [info script]]] gate_charge.tcl]

namespace eval gate_charge_hand {
    variable root $gate_charge::root

    # the bench loads Q with the A pin of a second gate and Q_N with its A_N pin
    variable load_pins {Q A Q_N A_N}

    # node capacitance over follower width, in fF/um, at which the precharge
    # level of n1 and n2 is measured
    variable ratios {0.5 1 2 4 8}
}

# Value of a SPICE number, with its scale letter
proc gate_charge_hand::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa - - scale]} {
        error "not a SPICE number: '$text'"
    }
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    return [expr {double($mantissa) * $factor}]
}

# Devices and capacitors of one subcircuit of an extracted netlist
proc gate_charge_hand::read_netlist {path cell} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set inside 0
    set found 0
    set devices {}
    set capacitors {}
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match -nocase .ends* $line]} {
            set inside 0
            continue
        }

        # devices, then capacitors; any other card is refused
        if {[regexp -nocase {^X\S*$} [lindex $fields 0]] && [regexp {^sg13_lv_([np])mos$} [lindex $fields 5] -> type]} {
            set device [dict create name [lindex $fields 0] type $type]
            foreach terminal {drain gate source bulk} field [lrange $fields 1 4] {
                dict set device $terminal $field
            }
            foreach parameter [lrange $fields 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $parameter -> key value]} {
                    error "$path line $number: unparsed parameter '$parameter'"
                }
                dict set device $key $value
            }
            foreach key {w l} {
                if {![dict exists $device $key]} {
                    error "$path line $number: device without $key"
                }
                dict set device $key [number [dict get $device $key]]
            }
            lappend devices $device
        } elseif {[regexp -nocase {^C\S*$} [lindex $fields 0]] && [llength $fields] == 4} {
            lappend capacitors [list [lindex $fields 1] [lindex $fields 2] [number [lindex $fields 3]]]
        } else {
            error "$path line $number: unparsed line '$line'"
        }
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {![llength $devices]} {
        error "$path: no devices in $cell"
    }
    return [dict create devices $devices capacitors $capacitors]
}

# Length and layout flag shared by every device, for the test devices
proc gate_charge_hand::device_style {netlist} {
    set styles {}
    foreach device [dict get $netlist devices] {
        set flag [expr {[dict exists $device pre_layout] ? [dict get $device pre_layout] : 1}]
        dict set styles [list [dict get $device l] $flag] 1
    }
    if {[dict size $styles] != 1} {
        error "devices differ in length or layout flag: [dict keys $styles]"
    }
    return [lindex [dict keys $styles] 0]
}

# Deck that measures device charge per um of width and the precharge level
# that an NMOS follower reaches in the low half of the clock
proc gate_charge_hand::measure_deck {header vdd length flag} {
    variable ratios
    set edge $gate_charge::edge
    set low [expr {$gate_charge::period - $gate_charge::high}]
    set device "w=1u l=[format %g [expr {$length * 1e6}]]u pre_layout=$flag"
    set rise "PWL(0 0 1n 0 [format %.4f [expr {1 + $edge}]]n $vdd)"
    set fall "PWL(0 $vdd 1n $vdd [format %.4f [expr {1 + $edge}]]n 0)"
    set lines [list "* device charge per um" $header "" "VDD vdd 0 $vdd"]

    # gate of an NMOS turned on, drain and source at ground
    lappend lines "VGN gate_n 0 $rise" "XGN 0 gate_n 0 0 sg13_lv_nmos $device"

    # gate of a PMOS turned on, drain and source at the supply
    lappend lines "VGP gate_p 0 $fall" "XGP vdd gate_p vdd vdd sg13_lv_pmos $device"

    # drain of an NMOS and of a PMOS that are off, kit default diffusion
    lappend lines "VDN drain_n 0 $rise" "XDN drain_n 0 0 0 sg13_lv_nmos $device"
    lappend lines "VDP drain_p 0 $fall" "XDP drain_p vdd vdd vdd sg13_lv_pmos $device"

    # followers released from ground at 1 ns into each load
    lappend lines "VREL release 0 $fall" ".model hold sw vt=[expr {$vdd / 2.0}] ron=10 roff=1e15"
    set index 0
    foreach ratio $ratios {
        incr index
        lappend lines "XF$index vdd vdd node$index 0 sg13_lv_nmos $device" \
            "CF$index node$index 0 ${ratio}f" "SF$index node$index 0 release 0 hold"
    }
    lappend lines ""

    set stop [expr {1 + $low + 0.5}]
    lappend lines ".control" "set num_threads=1" "tran 1p ${stop}n 0 1p"
    foreach name {gate_n gate_p drain_n drain_p} source {VGN VGP VDN VDP} {
        lappend lines "meas tran q_$name integ i($source) from=0.5n to=${stop}n"
    }
    for {set i 1} {$i <= [llength $ratios]} {incr i} {
        lappend lines [format "meas tran level_%d find v(node%d) at=%.4fn" $i $i [expr {1 + $low}]]
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Write the run folder of the measurement
proc gate_charge_hand::prepare {dir netlist header vdd} {
    lassign [device_style $netlist] length flag
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    file mkdir $dir
    fileutil::writeFile [file join $dir .spiceinit] "[string trimright $init]\nset num_threads=1\n"
    fileutil::writeFile [file join $dir charge.cir] [measure_deck $header $vdd $length $flag]\n
    return $dir
}

# Capacitance per um of width in fF and the precharge levels in V
proc gate_charge_hand::read_measurements {text vdd} {
    variable ratios
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^((q|level)_\w+)\s+=\s+(\S+)} $line -> name - value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "hand: measurement $name is not a number: '$value'"
            }
            dict set values $name $value
        }
    }
    set names {q_gate_n q_gate_p q_drain_n q_drain_p}
    for {set i 1} {$i <= [llength $ratios]} {incr i} {
        lappend names level_$i
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "hand: no measurement $name in the ngspice output"
        }
    }

    # take magnitudes, because the falling sources return their charge
    set per_um {}
    foreach name {gate_n gate_p drain_n drain_p} {
        dict set per_um $name [expr {1e15 * abs([dict get $values q_$name]) / $vdd}]
    }
    set levels {}
    set index 0
    foreach ratio $ratios {
        lappend levels $ratio [dict get $values level_[incr index]]
    }
    return [dict create per_um $per_um levels $levels]
}

# Precharge level for a node capacitance over follower width in fF/um
proc gate_charge_hand::level {levels ratio} {
    set previous {}
    foreach {at value} $levels {
        if {$ratio <= $at} {
            if {$previous eq ""} {
                error "precharge load $ratio fF/um is below the measured range"
            }
            lassign $previous low_at low_value
            return [expr {$low_value + ($value - $low_value) * ($ratio - $low_at) / ($at - $low_at)}]
        }
        set previous [list $at $value]
    }
    error "precharge load $ratio fF/um is above the measured range"
}

# Capacitance of one node in fF: every wire capacitor that touches it, whole,
# the gates and diffusions on it, and half the channel of an NMOS held on by VDD
proc gate_charge_hand::node_capacitance {netlist per_um node} {
    set wire 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        foreach end [list $a $b] {
            if {$end eq $node} {
                set wire [expr {$wire + $farads * 1e15}]
            }
        }
    }
    set device 0.0
    foreach item [dict get $netlist devices] {
        dict with item {}
        set um [expr {$w * 1e6}]
        if {$gate eq $node} {
            set device [expr {$device + [dict get $per_um gate_$type] * $um}]
        }
        foreach end [list $drain $source] {
            if {$end eq $node} {
                set device [expr {$device + [dict get $per_um drain_$type] * $um}]
                if {$type eq "n" && $gate eq "VDD"} {
                    set device [expr {$device + [dict get $per_um gate_n] * $um / 2.0}]
                }
            }
        }
    }
    return [list $wire $device]
}

# Output functions of a cell from its circuit description
proc gate_charge_hand::functions {cell} {
    variable root
    set path [file join $root cells $cell.tcl]
    set functions {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^function\s+(\S+)\s+\{(.*)\}\s*$} $line -> pin body]} {
            dict set functions $pin $body
        }
    }
    foreach pin {Q Q_N} {
        if {![dict exists $functions $pin]} {
            error "$path: no function for $pin"
        }
    }
    return $functions
}

proc gate_charge_hand::evaluate {body values} {
    dict with values {}
    return [expr [regsub -all {\m([A-Z][A-Z0-9_]*)\M} $body {$\1}]]
}

# Nodes of the sense amplifier: the gate that drives each output, the two
# DPDN outputs that the equaliser joins, and the NMOS widths between them
proc gate_charge_hand::structure {netlist} {
    set drivers {}
    set equalisers {}
    foreach item [dict get $netlist devices] {
        dict with item {}
        foreach pin {Q Q_N} {
            if {$drain eq $pin || $source eq $pin} {
                dict lappend drivers $pin $gate
            }
        }
        if {$type eq "n" && $gate eq "VDD"} {
            lappend equalisers [list $drain $source]
        }
    }
    foreach pin {Q Q_N} {
        if {![dict exists $drivers $pin] || [llength [lsort -unique [dict get $drivers $pin]]] != 1} {
            error "output $pin is not driven by one inverter"
        }
        dict set drivers $pin [lindex [dict get $drivers $pin] 0]
    }
    if {[llength $equalisers] != 1} {
        error "expected one NMOS with its gate on VDD, found [llength $equalisers]"
    }
    set bottom [lindex $equalisers 0]
    set senses [dict values $drivers]
    set width 0.0
    foreach item [dict get $netlist devices] {
        dict with item {}
        if {$type eq "n" && ((($drain in $senses) && ($source in $bottom)) || (($source in $senses) && ($drain in $bottom)))} {
            set width [expr {$width + $w * 1e6}]
        }
    }
    if {$width == 0} {
        error "no NMOS joins the sense amplifier to [join $bottom { and }]"
    }
    return [dict create drivers $drivers bottom $bottom follower_um $width]
}

# Charge of each legal input in fC, by node: capacitance times the swing,
# with every other node held still
proc gate_charge_hand::estimate {cell netlist measurements vdd} {
    variable load_pins
    set per_um [dict get $measurements per_um]
    set structure [structure $netlist]
    set functions [functions $cell]

    # precharge level of the DPDN outputs from their load on the followers
    set bottom 0.0
    foreach node [dict get $structure bottom] {
        set bottom [expr {$bottom + [tcl::mathop::+ {*}[node_capacitance $netlist $per_um $node]]}]
    }
    set ratio [expr {$bottom / [dict get $structure follower_um]}]
    set precharge [level [dict get $measurements levels] $ratio]

    set estimates {}
    foreach value {0 1 2 3} {
        set a [expr {($value >> 1) & 1}]
        set b [expr {$value & 1}]
        set rails [dict create CLK 1 A $a A_N [expr {!$a}] B $b B_N [expr {!$b}]]
        set rising [lmap pin {Q Q_N} {
            if {[evaluate [dict get $functions $pin] $rails]} {set pin} else continue
        }]
        if {[llength $rising] != 1} {
            error "$cell: input $a$b raises [llength $rising] outputs"
        }
        set output [lindex $rising 0]

        # nodes that swing, with the supply that pays for them
        # CLK and one rail of each pair rise fully. The evaluating side's sense
        # node and output swing fully and n1 and n2 swing to the follower level,
        # all paid by VDD. com, xa and xb stay near ground and cost nothing.
        set nodes [list CLK clk $vdd]
        lappend nodes [expr {$a ? "A" : "A_N"}] a $vdd [expr {$b ? "B" : "B_N"}] b $vdd
        lappend nodes [dict get $structure drivers $output] vdd $vdd $output vdd $vdd
        foreach node [dict get $structure bottom] {
            lappend nodes $node vdd $precharge
        }

        set parts {}
        foreach {node supply swing} $nodes {
            lassign [node_capacitance $netlist $per_um $node] wire device
            set capacitance [expr {$wire + $device}]
            if {$node eq $output} {
                lassign [node_capacitance $netlist $per_um [dict get $load_pins $node]] wire device
                set capacitance [expr {$capacitance + $wire + $device}]
            }
            lappend parts [list $node $supply $capacitance $swing [expr {$capacitance * $swing}]]
        }
        lappend estimates $value $parts
    }
    return [dict create precharge $precharge ratio $ratio estimates $estimates]
}

# Mean charge of a cycle in fC, in all and by supply
proc gate_charge_hand::figures {estimate} {
    set sums {}
    set count 0
    foreach supply {vdd clk a b} {
        dict set sums $supply 0.0
    }
    dict for {value parts} [dict get $estimate estimates] {
        incr count
        foreach part $parts {
            lassign $part node supply capacitance swing charge
            dict set sums $supply [expr {[dict get $sums $supply] + $charge}]
        }
    }
    set figures {}
    set total 0.0
    dict for {supply sum} $sums {
        dict set figures ${supply}_fc [expr {$sum / $count}]
        set total [expr {$total + $sum / $count}]
    }
    dict set figures mean_fc $total
    dict set figures precharge_v [dict get $estimate precharge]
    return $figures
}

proc gate_charge_hand::main {argv} {
    set options [gate_charge::comparison_options $argv gate_charge_hand.tcl hand]
    dict with options {}

    set header [gate_charge::header $corner]
    set vdd [dict get $gate_charge::corners $corner vdd]
    set parsed [read_netlist $netlist $cell]
    gate_charge::progress "hand estimate of $cell at $corner from $netlist"
    set run [prepare $dir $parsed $header $vdd]
    gate_charge::simulate [list hand $run]
    set measurements [read_measurements [fileutil::cat [file join $run charge.log]] $vdd]
    set estimate [estimate $cell $parsed $measurements $vdd]

    # print the capacitance and swing of every node, then the figures
    dict for {name value} [dict get $measurements per_um] {
        gate_charge::progress [format "%s %.3f fF/um" $name $value]
    }
    gate_charge::progress [format "precharge of the DPDN outputs %.3f V at %.2f fF/um" \
        [dict get $estimate precharge] [dict get $estimate ratio]]
    dict for {value parts} [dict get $estimate estimates] {
        foreach part $parts {
            lassign $part node supply capacitance swing charge
            gate_charge::progress [format "input %d%d %-6s %-3s %.3f fF x %.3f V = %.3f fC" \
                [expr {$value >> 1}] [expr {$value & 1}] $node $supply $capacitance $swing $charge]
        }
    }
    dict for {name value} [figures $estimate] {
        puts [format "%s = %.4f" $name $value]
    }
}

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gate_charge_hand::main $argv} message]} {
        puts stderr "gate_charge_hand: $message"
        exit 1
    }
}
