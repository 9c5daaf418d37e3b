#!/usr/bin/env tclsh
# fisbox characteriser

package require Tcl 8.6
package require fileutil

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator char/char.tcl

    # 5 by 5 tables: input slew (ns, 20 to 80 %) by output load (pF)
    variable templates {
        gate {{0.02 0.05 0.1 0.2 0.4} {0.001 0.004 0.01 0.025 0.06}}
        driver {{0.02 0.05 0.1 0.2 0.4} {0.005 0.02 0.05 0.1 0.2}}
    }
    # the indices that a table may hold
    variable slew_range {0.005 2.5}
    variable load_range {0.0005 0.5}

    # times in ns: edges of the pins that are not swept (20 to 80 % slew),
    # when each event starts, and how long the output is given to settle
    variable fixed_slew 0.05
    variable clock_rise 0.5
    variable side_rise 1.0
    variable input_rise 2.0
    variable high 2.5
    variable tail 2.5
    variable input_lag 0.1
    # leakage: each state held this long, and averaged over its second half
    variable leak_stop 1000.0
    variable leak_step 10.0

    variable liberty_names {tt fisbox_tt_1p20V_25C ss fisbox_ss_1p08V_125C}

    # the table point (slew and load index) of the report's cycle charges
    variable charge_point {1 1}
}

source [file join $char::root gen views.tcl]
source [file join $char::root benches gate_charge.tcl]
source [file join $char::root char arcs.tcl]
source [file join $char::root char deck.tcl]
source [file join $char::root char liberty.tcl]

proc char::progress {text} {
    puts stderr $text
    flush stderr
}

# A table's indices, count of each, within the range that the characteriser
# accepts
proc char::check_indices {name slews loads {count 5}} {
    variable slew_range
    variable load_range
    foreach {kind values range unit} [list slew $slews $slew_range ns load $loads $load_range pF] {
        if {[llength $values] != $count} {
            error "$name: [llength $values] ${kind}s, a table takes $count"
        }
        lassign $range low high
        set last -1
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$name: $kind index '$value' is not a number"
            }
            if {$value < $low || $value > $high} {
                error "$name: $kind index $value $unit is outside $low to $high $unit"
            }
            if {$value <= $last} {
                error "$name: $kind indices must rise: $values"
            }
            set last $value
        }
    }
}

# Full ramp of a 20 to 80 % slew, in ns
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# PWL points in s of a rail that rises at t (ns) with the given slew, and
# falls at fall (ns) if given
proc char::edge {vdd t slew {fall ""}} {
    set r [ramp $slew]
    set points [list 0 0 [expr {$t * 1e-9}] 0 [expr {($t + $r) * 1e-9}] $vdd]
    if {$fall ne ""} {
        lappend points [expr {$fall * 1e-9}] $vdd [expr {($fall + $r) * 1e-9}] 0
    }
    lappend points 1 [lindex $points end]
    return $points
}

proc char::level {value vdd} {
    return [list 0 [expr {$value ? $vdd : 0}] 1 [expr {$value ? $vdd : 0}]]
}

proc char::ns {value} {
    return [format %.6gn $value]
}

# Delay and slew measures of one edge of an output
proc char::edge_measures {id from output edge vdd from_edge} {
    set half [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set in [string tolower $from]
    set out [string tolower $output]
    set tag [expr {$edge eq "rise" ? "r" : "f"}]
    if {$edge eq "rise"} {
        set slew "trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
    } else {
        set slew "trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
    }
    return [list "${id}_d$tag trig v($in) val=$half $from_edge=1 targ v($out) val=$half $edge=1" \
        "${id}_s$tag $slew"]
}

# PWL points of a rail with a pulse from each rise to each fall (ns)
proc char::pulses {vdd slew edges} {
    set r [ramp $slew]
    set points [list 0 0]
    foreach {rise fall} $edges {
        lappend points [expr {$rise * 1e-9}] 0 [expr {($rise + $r) * 1e-9}] $vdd \
            [expr {$fall * 1e-9}] $vdd [expr {($fall + $r) * 1e-9}] 0
    }
    lappend points 1 0
    return $points
}

# Runs of an SABL arc from CLK: every side state at every table point. The
# first cycle gives the delays, with the inputs high from the start; they
# fall once the output has fallen. The second cycle gives the energy, with
# the inputs returning to zero as in a macro: they rise after CLK rises and
# fall after it falls.
proc char::clock_runs {arc slews loads vdd outputs} {
    variable clock_rise
    variable high
    variable tail
    variable fixed_slew
    variable input_lag
    set runs [list]
    set output [dict get $arc output]
    foreach side [dict get $arc sides] k [lsearch -all [dict get $arc sides] *] {
        foreach slew $slews i [lsearch -all $slews *] {
            set r [ramp $slew]
            set fall [expr {$clock_rise + $high}]
            set release [expr {$fall + $r + $tail}]
            set second [expr {$release + [ramp $fixed_slew] + 0.5}]
            set second_fall [expr {$second + $high}]
            set stop [expr {$second_fall + $r + $tail}]
            set clock [pulses $vdd $slew [list $clock_rise $fall $second $second_fall]]
            set input [pulses $vdd $fixed_slew [list 0 $release \
                [expr {$second + $r + $input_lag}] [expr {$second_fall + $r + $input_lag}]]]
            # held high from the start, not rising at zero
            set input [lreplace $input 0 3 0 $vdd]
            foreach load $loads j [lsearch -all $loads *] {
                set id k${k}s${i}l${j}
                set sources [dict create CLK $clock]
                dict for {pin value} $side {
                    dict set sources $pin [expr {$value ? $input : [level 0 $vdd]}]
                }
                set measures [concat \
                    [edge_measures $id CLK $output rise $vdd rise] \
                    [edge_measures $id CLK $output fall $vdd fall] \
                    [list "${id}_qr integ i(vvdd) from=[ns [expr {$second - 0.05}]] to=[ns [expr {$second_fall - 0.05}]]" \
                        "${id}_qf integ i(vvdd) from=[ns [expr {$second_fall - 0.05}]] to=[ns $stop]" \
                        "${id}_il avg i(vvdd) from=[ns 0.1] to=[ns [expr {$clock_rise - 0.1}]]"]]
                lappend runs [dict create label "[arcs::describe $side], slew $slew ns, load $load pF" \
                    sources $sources loads [lmap_loads $outputs $load] stop [expr {$stop * 1e-9}] \
                    measures $measures window [list $high [expr {$stop - $second_fall + 0.05}]] \
                    point [list $k $i $j] load $load]
            }
        }
    }
    return $runs
}

proc char::lmap_loads {outputs load} {
    set loads [dict create]
    foreach output $outputs {
        dict set loads $output [expr {$load * 1e-12}]
    }
    return $loads
}

# Runs of an SABL arc from an input rail: CLK high, the other pairs arrived
# first, then the rail rises
proc char::input_runs {arc slews loads vdd outputs pairs} {
    variable clock_rise
    variable side_rise
    variable input_rise
    variable fixed_slew
    variable tail
    set runs [list]
    set related [dict get $arc related]
    set output [dict get $arc output]
    foreach side [dict get $arc sides] k [lsearch -all [dict get $arc sides] *] {
        foreach slew $slews i [lsearch -all $slews *] {
            set stop [expr {$input_rise + [ramp $slew] + $tail}]
            foreach load $loads j [lsearch -all $loads *] {
                set id k${k}s${i}l${j}
                set sources [dict create CLK [edge $vdd $clock_rise $fixed_slew]]
                foreach pair $pairs {
                    foreach rail $pair {
                        if {$rail eq $related} {
                            dict set sources $rail [edge $vdd $input_rise $slew]
                        } elseif {[dict exists $side $rail] && [dict get $side $rail]} {
                            dict set sources $rail [edge $vdd $side_rise $fixed_slew]
                        } else {
                            dict set sources $rail [level 0 $vdd]
                        }
                    }
                }
                lappend runs [dict create label "$related rises, [arcs::describe $side], slew $slew ns, load $load pF" \
                    sources $sources loads [lmap_loads $outputs $load] stop [expr {$stop * 1e-9}] \
                    measures [edge_measures $id $related $output rise $vdd rise] point [list $k $i $j] load $load]
            }
        }
    }
    return $runs
}

# Runs of a static arc: the input rises, then falls
proc char::static_runs {arc slews loads vdd outputs inputs} {
    variable clock_rise
    variable high
    variable tail
    set runs [list]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set positive [expr {[dict get $arc sense] eq "positive_unate"}]
    foreach side [dict get $arc sides] k [lsearch -all [dict get $arc sides] *] {
        foreach slew $slews i [lsearch -all $slews *] {
            set fall [expr {$clock_rise + $high}]
            set stop [expr {$fall + [ramp $slew] + $tail}]
            foreach load $loads j [lsearch -all $loads *] {
                set id k${k}s${i}l${j}
                set sources [dict create]
                foreach pin $inputs {
                    if {$pin eq $related} {
                        dict set sources $pin [edge $vdd $clock_rise $slew $fall]
                    } else {
                        dict set sources $pin [level [dict get $side $pin] $vdd]
                    }
                }
                # the output's rise and fall, each from the input edge that makes it
                set up [expr {$positive ? "rise" : "fall"}]
                set down [expr {$positive ? "fall" : "rise"}]
                set measures [concat [edge_measures $id $related $output rise $vdd $up] \
                    [edge_measures $id $related $output fall $vdd $down] \
                    [list "${id}_qr integ i(vvdd) from=[ns [expr {$clock_rise - 0.05}]] to=[ns [expr {$fall - 0.05}]]" \
                        "${id}_qf integ i(vvdd) from=[ns [expr {$fall - 0.05}]] to=[ns $stop]" \
                        "${id}_il avg i(vvdd) from=[ns 0.1] to=[ns [expr {$clock_rise - 0.1}]]"]]
                lappend runs [dict create label "$related rises and falls, [arcs::describe $side], slew $slew ns, load $load pF" \
                    sources $sources loads [lmap_loads $outputs $load] stop [expr {$stop * 1e-9}] \
                    measures $measures window [list [expr {$fall - $clock_rise}] [expr {$stop - $fall + 0.05}]] \
                    point [list $k $i $j] load $load swap [expr {!$positive}]]
            }
        }
    }
    return $runs
}

# The slowest side state at every point: the largest value of each figure
# over the side states, one table a figure; values is a dict k,i,j -> figure
proc char::worst {values sides rows columns} {
    set table [list]
    for {set i 0} {$i < $rows} {incr i} {
        set row [list]
        for {set j 0} {$j < $columns} {incr j} {
            set worst ""
            for {set k 0} {$k < $sides} {incr k} {
                if {![dict exists $values "$k $i $j"]} {
                    error "no value for side state $k at point $i $j"
                }
                set value [dict get $values "$k $i $j"]
                if {$worst eq "" || $value > $worst} {
                    set worst $value
                }
            }
            lappend row $worst
        }
        lappend table $row
    }
    return $table
}

# Mean of each figure over the side states, one table
proc char::mean {values sides rows columns} {
    set table [list]
    for {set i 0} {$i < $rows} {incr i} {
        set row [list]
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            for {set k 0} {$k < $sides} {incr k} {
                set sum [expr {$sum + [dict get $values "$k $i $j"]}]
            }
            lappend row [expr {$sum / $sides}]
        }
        lappend table $row
    }
    return $table
}

# Tables of one arc from its measures: delays and slews in ns, energies in pJ
proc char::arc_tables {arc runs values vdd rows columns} {
    set sides [llength [dict get $arc sides]]
    set figures [dict create]
    foreach run $runs {
        lassign [dict get $run point] k i j
        set id k${k}s${i}l${j}
        foreach {tag name} {dr cell_rise sr rise_transition df cell_fall sf fall_transition} {
            if {[dict exists $values ${id}_$tag]} {
                set value [expr {1e9 * [dict get $values ${id}_$tag]}]
                if {$value <= 0} {
                    error "[dict get $run label]: $name of $value ns is not positive"
                }
                dict set figures $name "$k $i $j" $value
            }
        }
        if {[dict exists $values ${id}_qr]} {
            # the first half holds the input's (or CLK's) rise, the second
            # its fall; the load's C*V^2 is paid in the half where the output
            # rises, which is the first unless the arc is negative unate
            set load [dict get $run load]
            set leak [expr {-$vdd * [dict get $values ${id}_il]}]
            lassign [dict get $run window] first_ns second_ns
            set first [expr {-$vdd * [dict get $values ${id}_qr] - $leak * $first_ns * 1e-9}]
            set second [expr {-$vdd * [dict get $values ${id}_qf] - $leak * $second_ns * 1e-9}]
            set swap [expr {[dict exists $run swap] && [dict get $run swap]}]
            set rise [expr {$swap ? $second : $first}]
            set fall [expr {$swap ? $first : $second}]
            set rise [expr {$rise - $load * 1e-12 * $vdd * $vdd}]
            dict set figures rise_power "$k $i $j" [expr {1e12 * $rise}]
            dict set figures fall_power "$k $i $j" [expr {1e12 * $fall}]
        }
    }
    set tables [dict create]
    dict for {name values} $figures {
        if {$name in {rise_power fall_power}} {
            dict set tables $name [mean $values $sides $rows $columns]
        } else {
            dict set tables $name [worst $values $sides $rows $columns]
        }
    }
    return $tables
}

# Supply charge a cycle of an SABL gate in each full input state, in fC, at
# the report's table point: a dict state -> charge, from the CLK arcs
proc char::cycle_charges {jobs results} {
    variable charge_point
    lassign $charge_point i j
    set charges [dict create]
    dict for {job_name job} $jobs {
        if {![dict exists $job arc] || [dict get $job arc related] ne "CLK"} {
            continue
        }
        foreach side [dict get $job arc sides] k [lsearch -all [dict get $job arc sides] *] {
            set values [dict get $results $job_name]
            set charge [expr {-1e15 * ([dict get $values k${k}s${i}l${j}_qr] + [dict get $values k${k}s${i}l${j}_qf])}]
            set name [join [lmap {pin value} $side {if {$value} {set pin} else continue}] .]
            if {[dict exists $charges $name]} {
                error "state $name is raised by two outputs"
            }
            dict set charges $name $charge
        }
    }
    return $charges
}

# Capacitance runs of a cell: each input rises and falls with the others
# idle, and, in an SABL gate, again while the gate evaluates
proc char::capacitance_runs {cell kind vdd load} {
    variable fixed_slew
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set runs [list]
    set pairs [expr {$kind eq "sabl" ? [arcs::pairs $cell] : {}}]
    foreach pin $inputs {
        set id [string tolower $pin]
        # idle: CLK low, every other input low
        set sources [dict create]
        foreach other $inputs {
            dict set sources $other [level 0 $vdd]
        }
        dict set sources $pin [edge $vdd 0.5 $fixed_slew 2.5]
        lappend runs [dict create label "$pin idle" sources $sources loads [lmap_loads $outputs $load] \
            stop 4.5e-9 pin $pin measures [list \
                "c0${id}_r integ i(v$id) from=[ns 0.45] to=[ns 2.45]" \
                "c0${id}_f integ i(v$id) from=[ns 2.45] to=[ns 4.5]"]]
        if {$kind ne "sabl"} {
            continue
        }
        # evaluating: the first arrived state of the other pairs
        set sources [dict create]
        foreach other $inputs {
            dict set sources $other [level 0 $vdd]
        }
        if {$pin eq "CLK"} {
            dict for {rail value} [lindex [arcs::arrived $pairs] 0] {
                dict set sources $rail [level $value $vdd]
            }
            dict set sources CLK [edge $vdd 0.5 $fixed_slew 2.5]
            set windows {0.45 2.45 2.45 4.5}
        } else {
            set others [list]
            foreach pair $pairs {
                if {$pin ni $pair} {
                    lappend others $pair
                }
            }
            dict for {rail value} [lindex [arcs::arrived $others] 0] {
                dict set sources $rail [edge $vdd 0.4 $fixed_slew 3.0]
            }
            dict set sources CLK [edge $vdd 0.3 $fixed_slew 2.5]
            dict set sources $pin [edge $vdd 0.5 $fixed_slew 3.0]
            set windows {0.45 2.45 2.9 5.0}
        }
        lassign $windows a b c d
        lappend runs [dict create label "$pin evaluating" sources $sources loads [lmap_loads $outputs $load] \
            stop 5e-9 pin $pin measures [list \
                "c1${id}_r integ i(v$id) from=[ns $a] to=[ns $b]" \
                "c1${id}_f integ i(v$id) from=[ns $c] to=[ns $d]"]]
    }
    return $runs
}

# Rise and fall capacitance of every input in pF, the mean over its runs
proc char::capacitances {cell values vdd} {
    set result [dict create]
    foreach pin [dict get $cell inputs] {
        set id [string tolower $pin]
        set rises [list]
        set falls [list]
        foreach state {c0 c1} {
            if {[dict exists $values ${state}${id}_r]} {
                lappend rises [expr {-1e12 * [dict get $values ${state}${id}_r] / $vdd}]
                lappend falls [expr {1e12 * [dict get $values ${state}${id}_f] / $vdd}]
            }
        }
        if {![llength $rises]} {
            error "no capacitance measure of $pin"
        }
        set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
        set fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]
        if {$rise <= 0 || $fall <= 0} {
            error "the capacitance of $pin is not positive: rise $rise pF, fall $fall pF"
        }
        dict set result $pin [list $rise $fall]
    }
    return $result
}

# Leakage states: an SABL gate precharged with every input low, and
# evaluated in the first full state that raises each output, each state once; a static cell
# in every input state. Each is reached by legal edges and then held.
proc char::leakage_states {cell kind} {
    set states [list]
    set inputs [dict get $cell inputs]
    if {$kind eq "sabl"} {
        set idle [dict create]
        foreach pin $inputs {
            dict set idle $pin 0
        }
        lappend states $idle
        # a state that raises several outputs is held once
        foreach output [dict get $cell outputs] {
            foreach state [arcs::arrived [arcs::pairs $cell]] {
                if {[arcs::value [dict get $cell functions $output] [dict merge $state {CLK 1}]]} {
                    set held [dict merge {CLK 1} $state]
                    if {$held ni $states} {
                        lappend states $held
                    }
                    break
                }
            }
        }
    } else {
        set states [list [dict create]]
        foreach pin $inputs {
            set states [concat [lmap state $states {dict merge $state [dict create $pin 0]}] \
                [lmap state $states {dict merge $state [dict create $pin 1]}]]
        }
    }
    return $states
}

proc char::leakage_runs {cell kind vdd load} {
    variable fixed_slew
    variable leak_stop
    variable leak_step
    set runs [list]
    foreach state [leakage_states $cell $kind] n [lsearch -all [leakage_states $cell $kind] *] {
        set sources [dict create]
        set measures [list]
        foreach pin [dict get $cell inputs] {
            set value [dict get $state $pin]
            if {$kind eq "sabl" && $value} {
                # CLK first, then the inputs, as in a cycle
                dict set sources $pin [edge $vdd [expr {$pin eq "CLK" ? 0.5 : 1.0}] $fixed_slew]
            } else {
                dict set sources $pin [level $value $vdd]
            }
            if {$value} {
                lappend measures "l${n}_[string tolower $pin] avg i(v[string tolower $pin]) from=[ns [expr {$leak_stop / 2}]] to=[ns $leak_stop]"
            }
        }
        lappend measures "l${n}_vdd avg i(vvdd) from=[ns [expr {$leak_stop / 2}]] to=[ns $leak_stop]"
        lappend runs [dict create label "leakage [arcs::when $state]" sources $sources \
            loads [lmap_loads [dict get $cell outputs] $load] stop [expr {$leak_stop * 1e-9}] \
            step [expr {$leak_step * 1e-9}] measures $measures state $state number $n]
    }
    return $runs
}

# Leakage of each state in pW: the power of every source, VDD and the inputs
proc char::leakages {runs values vdd} {
    set result [list]
    foreach run $runs {
        set n [dict get $run number]
        set power [expr {-$vdd * [dict get $values l${n}_vdd]}]
        dict for {pin value} [dict get $run state] {
            if {$value} {
                set power [expr {$power - $vdd * [dict get $values l${n}_[string tolower $pin]]}]
            }
        }
        lappend result [list [arcs::when [dict get $run state]] [expr {1e12 * $power}]]
    }
    return $result
}

# Cell area from the LEF SIZE
proc char::area {lef} {
    if {![file isfile $lef]} {
        error "$lef: no LEF view"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [fileutil::cat $lef] -> width height]} {
        error "$lef: no SIZE"
    }
    return [expr {$width * $height}]
}

# Every job of one cell, as a dict name -> job
proc char::jobs {cell vdd} {
    variable templates
    set kind [arcs::kind $cell]
    set name [dict get $cell name]
    set jobs [dict create]
    if {$kind eq "physical"} {
        return $jobs
    }
    set template [expr {$kind eq "sabl" ? "gate" : "driver"}]
    lassign [dict get $templates $template] slews loads
    check_indices "$name ($template)" $slews $loads
    set outputs [dict get $cell outputs]
    foreach arc [arcs::of $cell] {
        set related [dict get $arc related]
        set output [dict get $arc output]
        if {$kind eq "static"} {
            set runs [static_runs $arc $slews $loads $vdd $outputs [dict get $cell inputs]]
        } elseif {$related eq "CLK"} {
            set runs [clock_runs $arc $slews $loads $vdd $outputs]
        } else {
            set runs [input_runs $arc $slews $loads $vdd $outputs [arcs::pairs $cell]]
        }
        dict set jobs ${name}.${related}_$output [dict create vdd $vdd runs $runs arc $arc template $template]
    }
    dict set jobs $name.capacitance [dict create vdd $vdd runs [capacitance_runs $cell $kind $vdd [lindex $loads 0]]]
    dict set jobs $name.leakage [dict create vdd $vdd runs [leakage_runs $cell $kind $vdd [lindex $loads 0]]]
    return $jobs
}

# Liberty cell of one cell from the values of its jobs
proc char::liberty_cell {cell jobs results vdd area} {
    variable templates
    set name [dict get $cell name]
    set kind [arcs::kind $cell]
    if {$kind eq "physical"} {
        return [dict create name $name area $area physical 1 filler [string match *_fill_* $name] pins {} leakage {}]
    }
    set capacitance [capacitances $cell [dict get $results $name.capacitance] $vdd]
    set leakage [leakages [dict get $jobs $name.leakage runs] [dict get $results $name.leakage] $vdd]
    set pins [list]
    foreach pin [dict get $cell inputs] {
        lappend pins [dict create name $pin direction input capacitance [dict get $capacitance $pin] \
            clock 0 timings {} powers {}]
    }
    foreach output [dict get $cell outputs] {
        set timings [list]
        set powers [list]
        dict for {job_name job} $jobs {
            if {![dict exists $job arc] || [dict get $job arc output] ne $output} {
                continue
            }
            set arc [dict get $job arc]
            set template [dict get $job template]
            lassign [dict get $templates $template] slews loads
            set tables [arc_tables $arc [dict get $job runs] [dict get $results $job_name] $vdd \
                [llength $slews] [llength $loads]]
            set timing_tables [dict filter $tables key cell_* *_transition]
            set note "side states: [join [lmap side [dict get $arc sides] {arcs::describe $side}] {; }], the slowest at each point"
            if {[dict get $arc edges] eq "rise"} {
                append note "; the input rises while CLK is high and never falls then, so the arc has no fall"
            }
            lappend timings [dict create related [dict get $arc related] sense [dict get $arc sense] when "" \
                template $template tables $timing_tables note $note]
            if {[dict exists $tables rise_power]} {
                lappend powers [dict create related [dict get $arc related] template $template \
                    tables [dict filter $tables key *_power]]
            }
        }
        lappend pins [dict create name $output direction output function [dict get $cell functions $output] \
            timings $timings powers $powers]
    }
    return [dict create name $name area $area physical 0 pins $pins leakage $leakage]
}

proc char::options {argv} {
    set options [dict create corner "" netlists build/extracted dir "" libdir lib lef lef cells {}]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -corner - -netlists - -dir - -libdir - -lef {
                if {![llength $argv]} {
                    error "$word needs a value"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 1 end] $value
            }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word"
                }
                dict lappend options cells $word
            }
        }
    }
    if {[dict get $options corner] eq ""} {
        error "usage: tclsh char/char.tcl -corner tt|ss ?-netlists DIR? ?-dir DIR? ?-libdir DIR? ?-lef DIR? CELL ..."
    }
    if {![llength [dict get $options cells]]} {
        error "no cell given"
    }
    return $options
}

proc char::main {argv} {
    variable root
    variable templates
    variable liberty_names
    variable generator
    set options [options $argv]
    dict with options {}
    set corners $gate_charge::corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', expected one of [join [dict keys $corners] {, }]"
    }
    set vdd [dict get $corners $corner vdd]
    set temp [dict get $corners $corner temp]
    if {$dir eq ""} {
        set dir [file join build char $corner]
    }
    set out [file join $libdir [dict get $liberty_names $corner].lib]
    set header [gate_charge::header $corner]
    set init "[string trimright [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]]\nset num_threads=1\n"
    # read every description and netlist before the run folder is emptied
    set described [dict create]
    set cell_jobs [dict create]
    foreach name $cells {
        set cell [views::read_cell [file join $root cells $name.tcl]]
        dict set described $name $cell
        set jobs [jobs $cell $vdd]
        if {![dict size $jobs]} {
            continue
        }
        set netlist [file join $netlists $name.spice]
        if {![file isfile $netlist]} {
            error "$netlist: no extracted netlist of $name (run signoff extract)"
        }
        dict set cell_jobs $name [list $netlist [gate_charge::ports $netlist $name] $jobs]
    }
    file delete -force $dir
    set all_jobs [dict create]
    set scripts [list]
    dict for {name item} $cell_jobs {
        lassign $item netlist ports jobs
        dict for {job_name job} $jobs {
            set run [file join $dir $job_name]
            file mkdir $run
            fileutil::writeFile [file join $run .spiceinit] $init
            fileutil::writeFile [file join $run char.cir] \
                [deck::text "$job_name at $corner" $header $netlist $name $ports $job]
            # bash's time gives the job's core seconds, in cpu.txt
            fileutil::writeFile [file join $run run.sh] \
                "TIMEFORMAT='%3U %3S'\n{ time ngspice -b char.cir > char.log 2>&1 ; } 2> cpu.txt\n"
            lappend scripts $job_name "cd '$run' && exec bash run.sh"
            dict set all_jobs $job_name [dict merge $job [dict create folder $run]]
        }
    }
    progress "running [expr {[llength $scripts] / 2}] ngspice jobs at $corner, at most [gate_charge::workers] at once"
    set started [clock milliseconds]
    set failed [gate_charge::pool $scripts]
    progress "ngspice took [expr {([clock milliseconds] - $started) / 1000.0}] s"
    set results [dict create]
    dict for {job_name job} $all_jobs {
        set log [file join [dict get $job folder] char.log]
        if {![file isfile $log]} {
            error "$job_name: no ngspice log"
        }
        dict set results $job_name [deck::read_log [fileutil::cat $log] $job "$job_name at $corner"]
    }
    if {[llength $failed]} {
        error "ngspice failed for [join $failed {, }]"
    }
    # the report on standard output: effort, then each gate's cycle charges
    set core 0.0
    dict for {job_name job} $all_jobs {
        set file [file join [dict get $job folder] cpu.txt]
        if {![file isfile $file] || ![regexp {^\s*([0-9.]+)\s+([0-9.]+)\s*$} [fileutil::cat $file] -> user system]} {
            error "$job_name: no core time in $file"
        }
        set core [expr {$core + $user + $system}]
    }
    puts "jobs = [dict size $all_jobs]"
    puts [format "core_s = %.1f" $core]
    puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
    lassign [dict get $templates gate] slews loads
    lassign $char::charge_point i j
    foreach name $cells {
        set cell [dict get $described $name]
        if {[arcs::kind $cell] ne "sabl"} {
            continue
        }
        set charges [cycle_charges [dict filter $all_jobs key $name.*] $results]
        dict for {state charge} $charges {
            puts [format "%s.charge_fc.%s = %.3f" $name $state $charge]
        }
        puts [format "%s.charge_mean_fc = %.3f" $name [expr {[tcl::mathop::+ {*}[dict values $charges]] / [dict size $charges]}]]
        set items [lmap charge [dict values $charges] {list {} {} $charge}]
        puts [format "%s.charge_spread_pct = %.3f" $name [gate_charge::spread_pct $items]]
    }
    puts "# cycle charges from VDD, CLK slew [lindex $slews $i] ns, [lindex $loads $j] pF on each output"
    set library_cells [list]
    foreach name $cells {
        set cell [dict get $described $name]
        set jobs [dict filter $all_jobs key $name.*]
        lappend library_cells [liberty_cell $cell $jobs $results $vdd [area [file join $lef $name.lef]]]
    }
    set comment [join [list "[dict get $liberty_names $corner]: fisbox cells at $corner, [format %g $vdd] V, [format %g $temp] C" \
        "Generated by $generator from the netlists of signoff extract and cells/. Do not edit." \
        "Only monotonic events are modelled: CLK rises and falls, and an input rail of an SABL" \
        "gate rises while CLK is high and falls only after CLK falls. Each arc's tables hold the" \
        "slowest of its side states at each point; delays at 50 %, slews 20 to 80 %." \
        "Energy: rise_power is the supply energy from CLK rise to CLK fall less the load's C*V^2," \
        "fall_power the energy from CLK fall to the end of the precharge, both less leakage, in a" \
        "cycle whose inputs return to zero: they rise 0.1 ns after the CLK edge ends and fall" \
        "0.1 ns after CLK falls, as at the end of the cycle before."] \n]
    set library [dict create name [dict get $liberty_names $corner] comment $comment temp $temp vdd $vdd \
        max_transition [lindex [dict get $templates gate] 0 end] templates $templates cells $library_cells]
    set text [liberty::text $library]
    file mkdir [file dirname $out]
    fileutil::writeFile $out $text
    progress "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
