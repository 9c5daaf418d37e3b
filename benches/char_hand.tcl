#!/usr/bin/env tclsh
# Characterised AND figures by hand

package require Tcl 8.6
package require fileutil

namespace eval char_hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell fisbox_and2_1

    # the table point of the energy comparison, in ns and pF
    variable slew 0.05
    variable load 0.004

    # NMOS threshold at VBS = 0 (VTN10x013 target, SG13G2_os_process_spec.pdf),
    # which sets the level that the followers recharge n1, n2 and the DPDN to
    variable threshold 0.50

    # bands: hand over Liberty for the energy, and deviation of the DC
    # operating point from the Liberty for the leakage, in %
    variable energy_band {0.8 1.25}
    variable leakage_band 10.0

    # the kit's models and the parameters that the capacitances take
    variable models_dir [file join ihp-sg13g2 libs.tech ngspice models]
    variable corner_file cornerMOSlv.lib
    variable parameter_file sg13g2_moslv_parm.lib
    variable model_names {n sg13g2_lv_nmos_psp p sg13g2_lv_pmos_psp}
    variable parameters {toxo epsroxo toxovo lov lap wot dlq dwq cfrw swjuncap swgeo
        cjorbot cjorsti cjorgat vbirbot vbirsti vbirgat pbot psti pgat}

    # vacuum permittivity (F/m) and the width unit of cfrw, as PSP 103 takes them
    variable epsilon0 8.8541878176e-12
    variable width_unit 1.0e-6
}

source [file join $char_hand::root benches gate_charge_hand.tcl]
source [file join $char_hand::root char char.tcl]
source [file join $char_hand::root char libread.tcl]

proc char_hand::progress {text} {
    puts stderr $text
    flush stderr
}

# Kit parameters

# The .param values of one section of the corner file
proc char_hand::corner_values {text section} {
    set values [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$section\\s*$" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.endl} $line]} {
            return $values
        } elseif {$inside && [regexp {^\.param\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    error "no section $section in the corner file"
}

# The parameters of one .model card, unevaluated
proc char_hand::model_values {text model} {
    set values [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.model\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $model}]
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] ne "+"} {
            set inside 0
            continue
        }
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|[^\s']+)} $line] {
            dict set values [string tolower $name] [string trim $value ']
        }
    }
    if {![dict size $values]} {
        error "no model $model in the parameter file"
    }
    return $values
}

# Value of a parameter expression, each name in it taken from a dict
proc char_hand::evaluate {text names} {
    if {[regexp {[][$\\;]} $text]} {
        error "cannot evaluate '$text'"
    }
    set expression ""
    set at 0
    foreach range [regexp -all -indices -inline {\m[A-Za-z_]\w*\M} $text] {
        lassign $range first last
        set name [string range $text $first $last]
        if {![dict exists $names $name]} {
            error "'$text' reads $name, which has no value"
        }
        append expression [string range $text $at [expr {$first - 1}]] ([dict get $names $name])
        set at [expr {$last + 1}]
    }
    append expression [string range $text $at end]
    if {[catch {expr $expression} value] || ![string is double -strict $value]} {
        error "cannot evaluate '$text'"
    }
    return [expr {double($value)}]
}

# The capacitance parameters of both device types at a corner, for a layout
# flag, read from the kit
proc char_hand::kit {pdk_root corner pre_layout} {
    variable models_dir
    variable corner_file
    variable parameter_file
    variable model_names
    variable parameters
    set folder [file join $pdk_root $models_dir]
    foreach file [list $corner_file $parameter_file] {
        if {![file isfile [file join $folder $file]]} {
            error "no model file [file join $folder $file]"
        }
    }
    set section [dict get $gate_charge::corners $corner lib]
    set names [corner_values [fileutil::cat [file join $folder $corner_file]] $section]
    dict set names pre_layout $pre_layout
    dict set names ng 1
    dict set names rfmode 0
    set text [fileutil::cat [file join $folder $parameter_file]]
    set kit [dict create]
    dict for {type model} $model_names {
        set raw [model_values $text $model]
        foreach name $parameters {
            if {![dict exists $raw $name]} {
                error "$model has no parameter $name"
            }
            dict set kit $type $name [evaluate [dict get $raw $name] $names]
        }
        # the junction split below is that of swjuncap 3 with swgeo 1
        if {[dict get $kit $type swjuncap] != 3 || [dict get $kit $type swgeo] != 1} {
            error "$model: swjuncap [dict get $kit $type swjuncap] and swgeo [dict get $kit $type swgeo], the hand model takes 3 and 1"
        }
    }
    return $kit
}

# Capacitances

# Branches of one device: linear {linear a b farads} between two nets, and
# junctions {junction net bulk sign components}, each component {C0 vbir p}
proc char_hand::device_branches {device kit} {
    variable epsilon0
    variable width_unit
    dict with device {}
    set p [dict get $kit $type]
    foreach key {ad as pd ps} {
        if {![dict exists $device $key]} {
            error "[dict get $device name]: no $key"
        }
        set $key [gate_charge_hand::number [dict get $device $key]]
    }
    foreach key {m ng nf} {
        if {[dict exists $device $key] && [gate_charge_hand::number [dict get $device $key]] != 1} {
            error "[dict get $device name]: $key [dict get $device $key], the hand model takes single devices"
        }
    }
    set cox [expr {$epsilon0 * [dict get $p epsroxo] / [dict get $p toxo]}]
    set coxov [expr {$epsilon0 * [dict get $p epsroxo] / [dict get $p toxovo]}]

    # effective sizes as PSP 103 forms them for charge (WEcv, LEcv, Wcv) and junctions (WE)
    set we [expr {$w - 2.0 * [dict get $p wot]}]
    set wecv [expr {$we + [dict get $p dwq]}]
    set lecv [expr {max($l - 2.0 * [dict get $p lap] + [dict get $p dlq], 1e-9)}]
    set wcv [expr {$w + [dict get $p dwq]}]
    set side [expr {$coxov * $wecv * [dict get $p lov] + [dict get $p cfrw] * $wcv / $width_unit}]

    set branches [list [list linear $gate $bulk [expr {$cox * $wecv * $lecv}]] \
        [list linear $gate $drain $side] [list linear $gate $source $side]]
    set sign [expr {$type eq "n" ? 1 : -1}]
    foreach net [list $drain $source] area [list $ad $as] perimeter [list $pd $ps] {
        set components [list \
            [list [expr {[dict get $p cjorbot] * $area}] [dict get $p vbirbot] [dict get $p pbot]] \
            [list [expr {[dict get $p cjorsti] * max($perimeter - $we, 0.0)}] [dict get $p vbirsti] [dict get $p psti]] \
            [list [expr {[dict get $p cjorgat] * $we}] [dict get $p vbirgat] [dict get $p pgat]]]
        lappend branches [list junction $net $bulk $sign $components]
    }
    return $branches
}

# Every branch of the gate: wiring capacitors, devices and the output loads
proc char_hand::branches {netlist kit load_farads} {
    set branches [list]
    foreach capacitor [dict get $netlist capacitors] {
        lappend branches [list linear {*}$capacitor]
    }
    foreach device [dict get $netlist devices] {
        lappend branches {*}[device_branches $device $kit]
    }
    foreach pin {Q Q_N} {
        lappend branches [list linear $pin VSS $load_farads]
    }
    return $branches
}

# Junction charge at a reverse bias, with the voltage dependence of JUNCAP2
proc char_hand::junction_charge {components reverse} {
    if {$reverse < 0} {
        error "a junction is forward-biased by [format %.3f [expr {-$reverse}]] V"
    }
    set charge 0.0
    foreach component $components {
        lassign $component c0 vbir p
        set charge [expr {$charge + $c0 * $vbir / (1.0 - $p) * (pow(1.0 + $reverse / $vbir, 1.0 - $p) - 1.0)}]
    }
    return $charge
}

proc char_hand::level {voltages net} {
    if {![dict exists $voltages $net]} {
        error "net $net has no level in the hand states"
    }
    return [dict get $voltages $net]
}

# Charge on the plates of one net, in C
proc char_hand::net_charge {branches voltages net} {
    set charge 0.0
    foreach branch $branches {
        switch -- [lindex $branch 0] {
            linear {
                lassign $branch - a b farads
                if {$a eq $net && $b ne $net} {
                    set charge [expr {$charge + $farads * ([level $voltages $a] - [level $voltages $b])}]
                } elseif {$b eq $net && $a ne $net} {
                    set charge [expr {$charge + $farads * ([level $voltages $b] - [level $voltages $a])}]
                }
            }
            junction {
                lassign $branch - node bulk sign components
                if {$node ne $net && $bulk ne $net} {
                    continue
                }
                set reverse [expr {$sign * ([level $voltages $node] - [level $voltages $bulk])}]
                set q [expr {$sign * [junction_charge $components $reverse]}]
                set charge [expr {$node eq $net ? $charge + $q : $charge - $q}]
            }
        }
    }
    return $charge
}

# Cycle of the AND in state A & B. The characteriser's energy cycle has
# inputs that return to zero, as in a cascade, so in precharge only n1 and
# n2 are recharged. With A and B held high (held 1) the A and B devices join
# xa, xb and com to n1 and n2, and the followers recharge them all.
# Each step: name, the window it falls in, the nets it moves, and the nets
# that VDD charges or holds during it.
proc char_hand::steps {vdd follower {held 1}} {
    set bottom [expr {$held ? $follower : 0}]
    set input [expr {$held ? $vdd : 0}]
    set start [dict create CLK 0 A $input A_N 0 B $input B_N 0 VDD $vdd VSS 0 \
        out $vdd out_n $vdd Q 0 Q_N 0 n1 $follower n2 $follower xa $bottom xb $bottom com $bottom]
    set recharged [expr {$held ? {n1 n2 xa xb com} : {n1 n2}}]
    set steps [list \
        [list clock rise [dict create CLK $vdd A $vdd B $vdd] {VDD out out_n}] \
        [list evaluate rise [dict create out 0 Q $vdd n1 0 n2 0 xa 0 xb 0 com 0] {VDD out_n Q}] \
        [list precharge fall [dict create CLK 0 A $input B $input out $vdd Q 0 n1 $follower n2 $follower \
            xa $bottom xb $bottom com $bottom] [concat {VDD out out_n} $recharged]]]
    return [list $start $steps]
}

# Supply energy of each step, in J, with the charge of every net VDD feeds
proc char_hand::energy {branches vdd follower {held 1}} {
    lassign [steps $vdd $follower $held] start steps
    set voltages $start
    set result [list]
    foreach step $steps {
        lassign $step name window moves supplied
        set after [dict merge $voltages $moves]
        set parts [list]
        set total 0.0
        foreach net $supplied {
            set charge [expr {[net_charge $branches $after $net] - [net_charge $branches $voltages $net]}]
            lappend parts $net $charge
            set total [expr {$total + $charge}]
        }
        lappend result [dict create name $name window $window energy [expr {$vdd * $total}] parts $parts]
        set voltages $after
    }
    dict for {net value} $start {
        if {[dict get $voltages $net] != $value} {
            error "the hand cycle leaves $net at [dict get $voltages $net] V, not $value V"
        }
    }
    return $result
}

# Energy of the rise and fall windows and of the whole cycle in fJ, as the
# Liberty gives them: the rise less the load's C*V^2
proc char_hand::windows {steps load_fj} {
    set sums [dict create rise 0.0 fall 0.0]
    foreach step $steps {
        dict with step {
            dict set sums $window [expr {[dict get $sums $window] + 1e15 * $energy}]
        }
    }
    set rise [expr {[dict get $sums rise] - $load_fj}]
    set fall [dict get $sums fall]
    return [dict create rise $rise fall $fall total [expr {$rise + $fall + $load_fj}]]
}

# Every net of the netlist must have a level in the hand states
proc char_hand::check_nets {netlist} {
    lassign [steps 1.0 0.5] start
    foreach capacitor [dict get $netlist capacitors] {
        foreach net [lrange $capacitor 0 1] {
            level $start $net
        }
    }
    foreach device [dict get $netlist devices] {
        foreach key {drain gate source bulk} {
            level $start [dict get $device $key]
        }
    }
}

# Liberty

proc char_hand::liberty_cell {library cell} {
    set found [libread::children $library cell $cell]
    if {[llength $found] != 1} {
        error "the Liberty holds [llength $found] cells $cell"
    }
    return [lindex $found 0]
}

# rise_power and fall_power of an output from CLK at a point, in fJ
proc char_hand::liberty_energy {library cell pin slew load} {
    set pins [libread::children [liberty_cell $library $cell] pin $pin]
    if {[llength $pins] != 1} {
        error "$cell has [llength $pins] pins $pin in the Liberty"
    }
    set groups [list]
    foreach group [libread::children [lindex $pins 0] internal_power] {
        if {[libread::attr $group related_pin -] eq "CLK"} {
            lappend groups $group
        }
    }
    if {[llength $groups] != 1} {
        error "$cell pin $pin has [llength $groups] internal_power groups related to CLK"
    }
    set result [dict create]
    foreach name {rise_power fall_power} {
        set tables [libread::children [lindex $groups 0] $name]
        if {[llength $tables] != 1} {
            error "$cell pin $pin: [llength $tables] $name tables"
        }
        if {[catch {libread::table $library [lindex $tables 0]} table]} {
            error "$cell pin $pin $name: $table"
        }
        if {[catch {libread::lookup $table $slew $load} value]} {
            error "$cell pin $pin $name: $value"
        }
        dict set result $name [expr {1000.0 * $value}]
    }
    return $result
}

# Leakage states of a cell: {when state value} each, the state a dict pin -> 0/1
proc char_hand::liberty_leakages {library cell inputs} {
    set result [list]
    foreach group [libread::children [liberty_cell $library $cell] leakage_power] {
        if {![libread::has $group value] || ![libread::has $group when]} {
            error "$cell: a leakage_power group without value or when (line [dict get $group line])"
        }
        set value [libread::attr $group value]
        if {![string is double -strict $value] || $value <= 0} {
            error "$cell: leakage '$value' is not a positive number"
        }
        set when [libread::attr $group when]
        lappend result [list $when [parse_when $when $inputs] $value]
    }
    if {![llength $result]} {
        error "$cell: no leakage_power group"
    }
    return $result
}

# A full state from a when: every input, each once, plain or negated
proc char_hand::parse_when {when inputs} {
    set state [dict create]
    foreach term [split $when &] {
        set term [string trim $term]
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> negated pin]} {
            error "when '$when': cannot read '$term'"
        }
        if {$pin ni $inputs} {
            error "when '$when': $pin is not an input"
        }
        if {[dict exists $state $pin]} {
            error "when '$when': $pin twice"
        }
        dict set state $pin [expr {$negated eq "" ? 1 : 0}]
    }
    foreach pin $inputs {
        if {![dict exists $state $pin]} {
            error "when '$when': no value for $pin"
        }
    }
    return $state
}

# The output that a state raises (none in precharge), from the Liberty functions
proc char_hand::raised {library cell state} {
    set raised [list]
    foreach pin [libread::children [liberty_cell $library $cell] pin] {
        if {[libread::attr $pin direction] ne "output"} {
            continue
        }
        if {[arcs::value [libread::attr $pin function] $state]} {
            lappend raised [lindex [dict get $pin args] 0]
        }
    }
    if {[llength $raised] > 1} {
        error "[arcs::when $state] raises [join $raised { and }]"
    }
    return [lindex $raised 0]
}

# Leakage by DC operating point

# One deck with an instance of the gate in every state, each on supplies of
# its own; nodeset places the latch of an evaluated instance in its state
proc char_hand::leakage_deck {header netlist ports inputs states structure vdd} {
    set lines [list "* $char_hand::cell leakage states" $header ".include [file normalize $netlist]"]
    set prints [list]
    foreach item $states k [lsearch -all $states *] {
        lassign $item state output
        set nets [dict create VDD vdd$k VSS 0 Q q$k Q_N qn$k]
        lappend lines "vvdd$k vdd$k 0 $vdd"
        lappend prints "i(vvdd$k)"
        foreach pin $inputs {
            set net [string tolower $pin]$k
            dict set nets $pin $net
            lappend lines "v[string tolower $pin]$k $net 0 [expr {[dict get $state $pin] ? $vdd : 0}]"
            lappend prints "i(v[string tolower $pin]$k)"
        }
        lappend lines [gate_charge::instance l$k $char_hand::cell $ports $nets]
        if {$output ne ""} {
            set other [expr {$output eq "Q" ? "Q_N" : "Q"}]
            set high [dict get $structure drivers $other]
            set low [dict get $structure drivers $output]
            set nodeset [list "v(xl$k.$low)=0" "v(xl$k.$high)=$vdd" "v([dict get $nets $output])=$vdd" \
                "v([dict get $nets $other])=0"]
            foreach node [dict get $structure bottom] {
                lappend nodeset "v(xl$k.$node)=0"
            }
            lappend lines ".nodeset [join $nodeset]"
        }
        foreach pin {Q Q_N} {
            lappend prints "v([dict get $nets $pin])"
        }
    }
    lappend lines ".control" "op"
    foreach item $prints {
        lappend lines "print $item"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Values of the operating point: every name printed once, as a number
proc char_hand::read_op {text names} {
    foreach pattern {{[Ee]rror:.*} {no convergence.*} {Timestep too small} {doAnalyses:.*}} {
        if {[regexp -line $pattern $text found]} {
            error "ngspice did not find the operating point: '[string trim $found]'"
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([iv]\([a-z0-9_.]+\))\s+=\s+(\S+)} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$name is not a number: '$value'"
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value for $name in the ngspice output"
        }
    }
    return $values
}

# Power of one state in pW: every source at the supply level, as the
# characteriser counts it, and a check that the outputs hold the state
proc char_hand::op_power {values k inputs state output vdd} {
    set power [expr {-$vdd * [dict get $values i(vvdd$k)]}]
    foreach pin $inputs {
        if {[dict get $state $pin]} {
            set power [expr {$power - $vdd * [dict get $values i(v[string tolower $pin]$k)]}]
        }
    }
    foreach pin {Q Q_N} net [list q$k qn$k] {
        set level [dict get $values v($net)]
        set high [expr {$pin eq $output}]
        if {($high && $level < 0.9 * $vdd) || (!$high && $level > 0.1 * $vdd)} {
            error [format "state %d: %s at %.3f V, the state wants it %s" $k $pin $level [expr {$high ? "high" : "low"}]]
        }
    }
    return [expr {1e12 * $power}]
}

# Judgement

# Hand over Liberty, and whether it is inside the band
proc char_hand::ratio {hand liberty band} {
    if {![string is double -strict $liberty] || $liberty <= 0} {
        error "the Liberty energy must be positive, not $liberty"
    }
    lassign $band low high
    set ratio [expr {double($hand) / $liberty}]
    return [list $ratio [expr {$ratio >= $low && $ratio <= $high}]]
}

# Deviation of the operating point from the Liberty in %, and whether it is
# inside the band
proc char_hand::deviation {op liberty band} {
    if {![string is double -strict $liberty] || $liberty <= 0} {
        error "the Liberty leakage must be positive, not $liberty"
    }
    set percent [expr {100.0 * ($op - $liberty) / $liberty}]
    return [list $percent [expr {abs($percent) <= $band}]]
}

proc char_hand::options {argv} {
    variable root
    set usage "usage: char_hand.tcl -corner tt|ss ?-netlist FILE? ?-liberty FILE? ?-dir FOLDER?"
    set options [dict create corner "" netlist [file join $root build extracted $char_hand::cell.spice] \
        liberty "" dir ""]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {-corner -netlist -liberty -dir} || ![llength $argv]} {
            error $usage
        }
        set argv [lassign $argv value]
        dict set options [string range $word 1 end] $value
    }
    set corner [dict get $options corner]
    if {$corner eq ""} {
        error $usage
    }
    if {![dict exists $char::liberty_names $corner]} {
        error "unknown corner '$corner', expected one of [join [dict keys $char::liberty_names] {, }]"
    }
    if {[dict get $options liberty] eq ""} {
        dict set options liberty [file join $root lib [dict get $char::liberty_names $corner].lib]
    }
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join $root build char_hand $corner]
    }
    return $options
}

# Both comparisons at one corner: the report's lines and the failures
proc char_hand::run {options} {
    variable cell
    variable slew
    variable load
    variable threshold
    variable energy_band
    variable leakage_band
    dict with options {}
    set vdd [dict get $gate_charge::corners $corner vdd]

    # read every input before the run
    foreach {kind path} [list netlist $netlist Liberty $liberty] {
        if {![file isfile $path]} {
            error "no $kind $path"
        }
    }
    set parsed [gate_charge_hand::read_netlist $netlist $cell]
    check_nets $parsed
    set structure [gate_charge_hand::structure $parsed]
    if {[catch {libread::parse [fileutil::cat $liberty]} library]} {
        error "$liberty: $library"
    }
    set nominal [libread::attr $library nom_voltage -]
    if {![string is double -strict $nominal] || abs($nominal - $vdd) > 1e-6} {
        error "$liberty is at '$nominal' V, corner $corner at $vdd V"
    }
    set flags [lsort -unique [lmap device [dict get $parsed devices] {
        expr {[dict exists $device pre_layout] ? [dict get $device pre_layout] : 1}}]]
    if {[llength $flags] != 1} {
        error "$netlist: devices differ in pre_layout"
    }
    set kit [kit $::env(PDK_ROOT) $corner [lindex $flags 0]]
    set inputs [lsearch -all -inline -not -regexp [gate_charge::ports $netlist $cell] {^(Q|Q_N|VDD|VSS)$}]
    set states [list]
    foreach leakage [liberty_leakages $library $cell $inputs] {
        lassign $leakage when state value
        lappend states [list $state [raised $library $cell $state] $when $value]
    }
    set outputs [lsort [lmap item $states {lindex $item 1}]]
    if {$outputs ne {{} Q Q_N}} {
        error "the Liberty's leakage states of $cell raise {$outputs}, not none, Q and Q_N once each"
    }
    set table [liberty_energy $library $cell Q $slew $load]

    # energy of one cycle by hand and from the Liberty
    progress "hand energy of $cell at $corner from $netlist"
    set follower [expr {$vdd - $threshold}]
    set branches [branches $parsed $kit [expr {$load * 1e-12}]]
    set steps [energy $branches $vdd $follower 0]
    foreach step $steps {
        foreach {net charge} [dict get $step parts] {
            progress [format "%-9s %-6s %7.3f fC" [dict get $step name] $net [expr {1e15 * $charge}]]
        }
        progress [format "%-9s VDD    %7.3f fJ" [dict get $step name] [expr {1e15 * [dict get $step energy]}]]
    }
    set load_fj [expr {1e3 * $load * $vdd * $vdd}]
    set hand [windows $steps $load_fj]
    set held [windows [energy $branches $vdd $follower 1] $load_fj]
    set liberty_values [dict create rise [dict get $table rise_power] fall [dict get $table fall_power]]
    dict set liberty_values total [expr {[dict get $table rise_power] + [dict get $table fall_power] + $load_fj}]

    set lines [list "corner = $corner" "slew_ns = $slew" "load_pf = $load" [format "follower_v = %.3f" $follower]]
    set failures [list]
    foreach part {rise fall total} suffix {_rise _fall ""} {
        lassign [ratio [dict get $hand $part] [dict get $liberty_values $part] $energy_band] value within
        lappend lines [format "hand%s_fj = %.3f" $suffix [dict get $hand $part]] \
            [format "liberty%s_fj = %.3f" $suffix [dict get $liberty_values $part]] \
            [format "ratio%s = %.3f" $suffix $value]
        if {!$within} {
            lappend failures [format "ratio%s %.3f is outside %s to %s" $suffix $value {*}$energy_band]
        }
    }
    lappend lines [format "hand_inputs_held_fj = %.3f" [dict get $held total]]

    # leakage by DC operating point in every Liberty state
    file delete -force $dir
    file mkdir $dir
    set init [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    fileutil::writeFile [file join $dir .spiceinit] "[string trimright $init]\nset num_threads=1\n"
    fileutil::writeFile [file join $dir leakage.cir] [leakage_deck [gate_charge::header $corner] $netlist \
        [gate_charge::ports $netlist $cell] $inputs $states $structure $vdd]
    progress "operating points of [llength $states] leakage states in $dir"
    gate_charge::simulate [list leakage $dir] leakage
    set names [list]
    foreach item $states k [lsearch -all $states *] {
        lappend names i(vvdd$k) v(q$k) v(qn$k)
        foreach pin $inputs {
            lappend names i(v[string tolower $pin]$k)
        }
    }
    set values [read_op [fileutil::cat [file join $dir leakage.log]] $names]
    foreach item $states k [lsearch -all $states *] {
        lassign $item state output when value
        set label [expr {$output eq "" ? "precharge" : [string tolower $output]}]
        set power [op_power $values $k $inputs $state $output $vdd]
        lassign [deviation $power $value $leakage_band] percent within
        lappend lines "# leakage $label: $when" \
            [format "leakage_%s_op_pw = %.3f" $label $power] \
            [format "leakage_%s_liberty_pw = %.3f" $label $value] \
            [format "leakage_%s_pct = %.2f" $label [expr {abs($percent) < 0.005 ? 0.0 : $percent}]]
        if {!$within} {
            lappend failures [format "leakage %s is %.2f %% from the Liberty, over %g %%" $label $percent $leakage_band]
        }
    }
    return [list $lines $failures]
}

proc char_hand::main {argv} {
    set options [options $argv]
    lassign [run $options] lines failures
    puts [join $lines \n]
    if {[llength $failures]} {
        error "[dict get $options corner]: [join $failures {; }]"
    }
}

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char_hand::main $argv} message]} {
        puts stderr "char_hand: $message"
        exit 1
    }
}
