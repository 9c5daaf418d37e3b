#!/usr/bin/env tclsh
# fisbox macro characteriser: Liberty of a block of the library's cells
# (fisbox_sbox4) with 3 by 3 tables. The output functions are composed from
# the instances' functions. Each arc's side state is chosen by one sweep of
# every side state at a single table point, the slowest rise delay there;
# the tables then hold that side state at every point. The transient's
# largest step is 5 ps, as the gates'. A coarser step (-step_ps) is used
# only if one arc, run again at 5 ps, agrees within 1 %; else the run fails.

package require Tcl 8.6
package require fileutil

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval macro {
    variable generator char/macro.tcl

    # slew (ns, 20 to 80 %) by load (pF); the sweep's point is the middle
    variable templates {macro {{0.05 0.2 0.5} {0.005 0.02 0.06}}}
    variable sweep_point {1 1}

    # largest transient step (s) of the tables, and of the comparison run
    variable step 5e-12
    variable fine_step 5e-12
    # the comparison's bound (%) on every delay and slew of its arc
    variable agree_pct 1.0

    # times in ns: CLK rises, the side pairs arrive, the last rail arrives,
    # CLK stays high, and the outputs are given to settle
    variable clock_rise 0.5
    variable side_rise 0.8
    variable input_rise 3.5
    variable high 4.5
    variable tail 3.5
    variable input_lag 0.1

}

proc macro::progress {text} {
    puts stderr $text
    flush stderr
}

# Output functions of a block, each composed from the functions of the
# instances that drive its net: a dict output -> expression of the block's
# inputs. A net that no instance drives and that is no input is an error, as
# is a loop.
proc macro::functions {cell {cells_dir ""}} {
    if {$cells_dir eq ""} {
        set cells_dir [file join $char::root cells]
    }
    set drivers [dict create]
    set leaves [dict create]
    foreach instance [dict get $cell instances] {
        set leaf [dict get $instance cell]
        if {![dict exists $leaves $leaf]} {
            dict set leaves $leaf [views::read_cell [file join $cells_dir $leaf.tcl]]
        }
        set described [dict get $leaves $leaf]
        foreach output [dict get $described outputs] {
            set net [dict get $instance connections $output]
            if {[dict exists $drivers $net]} {
                error "net $net is driven by two instances"
            }
            if {![dict exists $described functions $output]} {
                error "$leaf has no function for $output"
            }
            dict set drivers $net [list [dict get $instance connections] [dict get $described functions $output]]
        }
    }
    set known [dict create]
    foreach pin [dict get $cell inputs] {
        dict set known $pin $pin
    }
    set result [dict create]
    foreach output [dict get $cell outputs] {
        dict set result $output [net_function $output $drivers known {}]
    }
    return $result
}

proc macro::net_function {net drivers known_name path} {
    upvar 1 $known_name known
    if {[dict exists $known $net]} {
        return [dict get $known $net]
    }
    if {$net in $path} {
        error "the nets [join [concat $path $net] { -> }] form a loop"
    }
    if {![dict exists $drivers $net]} {
        error "net $net is neither an input nor driven by an instance"
    }
    lassign [dict get $drivers $net] connections function
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $connections $token]} {
                error "function '$function' reads $token, which the instance does not connect"
            }
            set inner [net_function [dict get $connections $token] $drivers known [concat $path $net]]
            # a single name needs no parentheses
            append text [expr {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $inner] ? $inner : "($inner)"}]
        } elseif {$token in {& |}} {
            append text " $token "
        } else {
            append text $token
        }
    }
    dict set known $net $text
    return $text
}

# A full input state as a dict rail -> 0 or 1, with the last event, as the
# key of a run: "LAST: state"
proc macro::key {last state} {
    return "$last: [arcs::describe $state]"
}

# Output rails that a run raises, and that it measures: for CLK last, every
# rail high once CLK is high; for a rail last, those that it raises
proc macro::raised {cell functions last state} {
    set outputs [list]
    foreach output [dict get $cell outputs] {
        set function [dict get $functions $output]
        set after [arcs::value $function [dict merge $state {CLK 1}]]
        if {$last eq "CLK"} {
            if {[arcs::value $function [dict merge $state {CLK 0}]]} {
                error "$output is high while CLK is low in [arcs::describe $state]"
            }
            if {$after} {
                lappend outputs $output
            }
        } else {
            set before [arcs::value $function [dict merge $state [dict create CLK 1 $last 0]]]
            if {!$before && $after} {
                lappend outputs $output
            }
        }
    }
    return $outputs
}

# The run of one key at one point, measuring every raised output
proc macro::run {cell functions last state slew load vdd id step} {
    variable clock_rise
    variable side_rise
    variable input_rise
    variable high
    variable tail
    variable input_lag
    set fixed $char::fixed_slew
    set r [char::ramp $slew]
    set outputs [raised $cell $functions $last $state]
    if {![llength $outputs]} {
        error "[key $last $state] raises no output"
    }
    set sources [dict create]
    set measures [list]
    if {$last eq "CLK"} {
        # the delays in the first cycle, the inputs high from the start; the
        # energy in the second, the inputs returning to zero
        set fall [expr {$clock_rise + $high}]
        set release [expr {$fall + $r + $tail}]
        set second [expr {$release + [char::ramp $fixed] + 0.5}]
        set second_fall [expr {$second + $high}]
        set stop [expr {$second_fall + $r + $tail}]
        dict set sources CLK [char::pulses $vdd $slew [list $clock_rise $fall $second $second_fall]]
        set input [char::pulses $vdd $fixed [list 0 $release \
            [expr {$second + $r + $input_lag}] [expr {$second_fall + $r + $input_lag}]]]
        set input [lreplace $input 0 3 0 $vdd]
        dict for {rail value} $state {
            dict set sources $rail [expr {$value ? $input : [char::level 0 $vdd]}]
        }
        set k 0
        foreach output $outputs {
            lappend measures {*}[char::edge_measures ${id}o$k CLK $output rise $vdd rise] \
                {*}[char::edge_measures ${id}o$k CLK $output fall $vdd fall]
            incr k
        }
        lappend measures "${id}_qr integ i(vvdd) from=[char::ns [expr {$second - 0.05}]] to=[char::ns [expr {$second_fall - 0.05}]]" \
            "${id}_qf integ i(vvdd) from=[char::ns [expr {$second_fall - 0.05}]] to=[char::ns $stop]" \
            "${id}_il avg i(vvdd) from=[char::ns 0.1] to=[char::ns [expr {$clock_rise - 0.1}]]"
        set window [list $high [expr {$stop - $second_fall + 0.05}]]
    } else {
        set stop [expr {$input_rise + $r + $tail}]
        dict set sources CLK [char::edge $vdd $clock_rise $fixed]
        dict for {rail value} $state {
            if {$rail eq $last} {
                dict set sources $rail [char::edge $vdd $input_rise $slew]
            } elseif {$value} {
                dict set sources $rail [char::edge $vdd $side_rise $fixed]
            } else {
                dict set sources $rail [char::level 0 $vdd]
            }
        }
        set k 0
        foreach output $outputs {
            lappend measures {*}[char::edge_measures ${id}o$k $last $output rise $vdd rise]
            incr k
        }
        set window {}
    }
    return [dict create label "[key $last $state], slew $slew ns, load $load pF" sources $sources \
        loads [char::lmap_loads [dict get $cell outputs] $load] stop [expr {$stop * 1e-9}] step $step \
        measures $measures outputs $outputs id $id load $load window $window]
}

# The measured figures of one run, from a job's values: a dict output ->
# {cell_rise ns rise_transition ns ...}, and energy in pJ under "energy"
# (rise and fall of the whole block, less leakage and the loads' C*V^2)
proc macro::figures {run values vdd} {
    set id [dict get $run id]
    set result [dict create]
    set k 0
    foreach output [dict get $run outputs] {
        foreach {tag name} {dr cell_rise sr rise_transition df cell_fall sf fall_transition} {
            set measure ${id}o${k}_$tag
            if {[dict exists $values $measure]} {
                set value [expr {1e9 * [dict get $values $measure]}]
                if {$value <= 0} {
                    error "[dict get $run label]: $name of $output, $value ns, is not positive"
                }
                dict set result $output $name $value
            }
        }
        incr k
    }
    if {[dict exists $values ${id}_qr]} {
        set leak [expr {-$vdd * [dict get $values ${id}_il]}]
        lassign [dict get $run window] first_ns second_ns
        set loads [expr {[llength [dict get $run outputs]] * [dict get $run load] * 1e-12 * $vdd * $vdd}]
        set rise [expr {-$vdd * [dict get $values ${id}_qr] - $leak * $first_ns * 1e-9 - $loads}]
        set fall [expr {-$vdd * [dict get $values ${id}_qf] - $leak * $second_ns * 1e-9}]
        dict set result energy [list [expr {1e12 * $rise}] [expr {1e12 * $fall}]]
    }
    return $result
}

# The slowest side of an arc at the sweep: sweep is a dict key -> figures;
# the side whose key gives the largest cell_rise of the arc's output
proc macro::slowest {arc sweep pairs} {
    set output [dict get $arc output]
    set related [dict get $arc related]
    set best ""
    set worst ""
    foreach side [dict get $arc sides] {
        set key [side_key $arc $side $pairs]
        if {![dict exists $sweep $key $output cell_rise]} {
            error "the sweep has no rise of $output for [key $related $side]"
        }
        set value [dict get $sweep $key $output cell_rise]
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set best $side
        }
    }
    if {$best eq ""} {
        error "arc $related to $output has no side state"
    }
    return $best
}

# Key of an arc's side state: the full state, with the related rail's pair
proc macro::side_key {arc side pairs} {
    set related [dict get $arc related]
    if {$related eq "CLK"} {
        return [key CLK [ordered $pairs $side]]
    }
    return [key $related [ordered $pairs [full_state $related $side]]]
}

proc macro::full_state {rail side} {
    set true [string map {_N {}} $rail]
    return [dict merge $side [dict create $true [expr {$rail eq $true}] ${true}_N [expr {$rail ne $true}]]]
}

# The state of a key, in the pin order of the block's pairs
proc macro::ordered {pairs state} {
    set result [dict create]
    foreach pair $pairs {
        foreach rail $pair {
            dict set result $rail [dict get $state $rail]
        }
    }
    return $result
}

# Jobs of the runs of a list of {key last state}, each run at the given
# points ({i j} of the template), a job per key
proc macro::jobs {cell functions cases points vdd step prefix} {
    variable templates
    lassign [dict get $templates macro] slews loads
    set jobs [dict create]
    set n 0
    foreach {key last state} $cases {
        set runs [list]
        foreach point $points {
            lassign $point i j
            lappend runs [dict merge [run $cell $functions $last $state [lindex $slews $i] [lindex $loads $j] \
                $vdd p${i}${j} $step] [dict create point $point key $key]]
        }
        dict set jobs $prefix[format %02d $n] [dict create vdd $vdd runs $runs]
        incr n
    }
    return $jobs
}

# Write every job's deck into its own folder under dir and run them all;
# returns a dict job -> values, and adds the jobs' core seconds to core_s
proc macro::simulate {jobs dir netlist name ports corner core_name} {
    upvar 1 $core_name core
    set header [gate_charge::header $corner]
    set init "[string trimright [fileutil::cat [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]]\nset num_threads=1\n"
    set scripts [list]
    dict for {job_name job} $jobs {
        set folder [file join $dir $job_name]
        file mkdir $folder
        fileutil::writeFile [file join $folder .spiceinit] $init
        fileutil::writeFile [file join $folder char.cir] \
            [deck::text "$job_name at $corner" $header $netlist $name $ports $job]
        fileutil::writeFile [file join $folder run.sh] \
            "TIMEFORMAT='%3U %3S'\n{ time ngspice -b char.cir > char.log 2>&1 ; } 2> cpu.txt\n"
        lappend scripts $job_name "cd '$folder' && exec bash run.sh"
    }
    set failed [gate_charge::pool $scripts]
    set results [dict create]
    dict for {job_name job} $jobs {
        set folder [file join $dir $job_name]
        set log [file join $folder char.log]
        if {![file isfile $log]} {
            error "$job_name: no ngspice log"
        }
        dict set results $job_name [deck::read_log [fileutil::cat $log] $job "$job_name at $corner"]
        set file [file join $folder cpu.txt]
        if {![file isfile $file] || ![regexp {^\s*([0-9.]+)\s+([0-9.]+)\s*$} [fileutil::cat $file] -> user system]} {
            error "$job_name: no core time in $file"
        }
        set core [expr {$core + $user + $system}]
    }
    if {[llength $failed]} {
        error "ngspice failed for [join $failed {, }]"
    }
    return $results
}

# Figures of every run of the jobs: a dict key -> point -> figures
proc macro::collect {jobs results vdd} {
    set found [dict create]
    dict for {job_name job} $jobs {
        foreach run [dict get $job runs] {
            dict set found [dict get $run key] [dict get $run point] \
                [figures $run [dict get $results $job_name] $vdd]
        }
    }
    return $found
}

# The largest difference (%) between two sets of an arc's figures at the
# same points, with where it is: {pct text}
proc macro::disagreement {coarse fine output points} {
    set worst -1
    set where ""
    foreach point $points {
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            set has_coarse [dict exists $coarse $point $output $kind]
            set has_fine [dict exists $fine $point $output $kind]
            if {$has_coarse != $has_fine} {
                error "$kind of $output at point $point is in one run and not the other"
            }
            if {!$has_coarse} {
                continue
            }
            set a [dict get $coarse $point $output $kind]
            set b [dict get $fine $point $output $kind]
            set pct [expr {100.0 * abs($a - $b) / $b}]
            if {$pct > $worst} {
                set worst $pct
                set where "$kind at point $point: [format %.4f $a] ns against [format %.4f $b] ns"
            }
        }
    }
    if {$worst < 0} {
        error "the comparison holds no figure of $output"
    }
    return [list $worst $where]
}

# The coarse step stands only if the comparison is within the bound
proc macro::agreement {pct where step fine_step} {
    variable agree_pct
    if {![string is double -strict $pct] || !($pct >= 0)} {
        error "the comparison gave no difference: '$pct'"
    }
    if {$pct > $agree_pct} {
        error [format "the %g ps step differs from the %g ps run by %.3f %% (%s), over %g %%" \
            [expr {$step * 1e12}] [expr {$fine_step * 1e12}] $pct $where $agree_pct]
    }
}

proc macro::options {argv} {
    variable step
    set options [dict create corner "" netlists build/extracted dir "" libdir lib/macro lef lef cell "" \
        step_ps [expr {$step * 1e12}]]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -corner - -netlists - -dir - -libdir - -lef - -step_ps {
                if {![llength $argv]} {
                    error "$word needs a value"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 1 end] $value
            }
            default {
                if {[string match -* $word] || [dict get $options cell] ne ""} {
                    error "unknown option or second cell: $word"
                }
                dict set options cell $word
            }
        }
    }
    if {[dict get $options corner] eq "" || [dict get $options cell] eq ""} {
        error "usage: tclsh char/macro.tcl -corner tt|ss ?-step_ps PS? ?-netlists DIR? ?-dir DIR? ?-libdir DIR? ?-lef DIR? CELL"
    }
    set value [dict get $options step_ps]
    if {![string is double -strict $value] || $value < 1 || $value > 50} {
        error "-step_ps takes 1 to 50 ps, not '$value'"
    }
    return $options
}

proc macro::main {argv} {
    variable templates
    variable sweep_point
    variable step
    variable fine_step
    variable generator
    set options [options $argv]
    dict with options {}
    set step [expr {$step_ps * 1e-12}]
    set corners $gate_charge::corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', expected one of [join [dict keys $corners] {, }]"
    }
    set vdd [dict get $corners $corner vdd]
    set temp [dict get $corners $corner temp]
    # the library's name at the corner, with the cell's name for fisbox
    set libname [regsub {^fisbox_} [dict get $char::liberty_names $corner] ${cell}_]
    lassign [dict get $templates macro] slews loads
    char::check_indices "$cell (macro)" $slews $loads 3
    if {$dir eq ""} {
        set dir [file join build char macro $corner]
    }
    set described [views::read_cell [file join $char::root cells $cell.tcl]]
    if {![dict exists $described instances] || ![llength [dict get $described instances]]} {
        error "$cell has no instances: char/macro.tcl characterises blocks, char/char.tcl cells"
    }
    set functions [functions $described]
    dict set described functions $functions
    set pairs [arcs::pairs $described]
    set arcs [arcs::sabl $described]
    set netlist [file join $netlists $cell.spice]
    if {![file isfile $netlist]} {
        error "$netlist: no extracted netlist of $cell (run signoff extract)"
    }
    set ports [gate_charge::ports $netlist $cell]
    set area [char::area [file join $lef $cell.lef]]
    file delete -force $dir

    # simulate a copy, since a new extraction may replace the netlist during
    # the hour that the runs take
    file mkdir $dir
    file copy $netlist [file join $dir $cell.spice]
    set netlist [file normalize [file join $dir $cell.spice]]
    set core 0.0
    set started [clock milliseconds]

    # the sweep: every side state of every arc at one point
    set cases [dict create]
    foreach arc $arcs {
        foreach side [dict get $arc sides] {
            set related [dict get $arc related]
            set state [ordered $pairs [expr {$related eq "CLK" ? $side : [full_state $related $side]}]]
            dict set cases [side_key $arc $side $pairs] [list $related $state]
        }
    }
    set list [list]
    dict for {key item} $cases {
        lappend list $key {*}$item
    }
    progress "sweep: [dict size $cases] runs at $corner, point $sweep_point"
    set jobs [jobs $described $functions $list [list $sweep_point] $vdd $step sweep]
    set sweep_jobs $jobs
    set found [collect $jobs [simulate $jobs [file join $dir sweep] $netlist $cell $ports $corner core] $vdd]
    set sweep [dict create]
    dict for {key points} $found {
        dict set sweep $key [dict get $points $sweep_point]
    }

    # the tables: every arc's slowest side at every point
    set chosen [dict create]
    set picks [dict create]
    foreach arc $arcs {
        set side [slowest $arc $sweep $pairs]
        set related [dict get $arc related]
        set state [ordered $pairs [expr {$related eq "CLK" ? $side : [full_state $related $side]}]]
        set key [side_key $arc $side $pairs]
        dict set chosen $key [list $related $state]
        dict set picks "$related [dict get $arc output]" [list $key $side]
    }
    set points [list]
    foreach i {0 1 2} {
        foreach j {0 1 2} {
            lappend points [list $i $j]
        }
    }
    set list [list]
    dict for {key item} $chosen {
        lappend list $key {*}$item
    }
    progress "tables: [dict size $chosen] side states at 9 points"
    set jobs [jobs $described $functions $list $points $vdd $step table]
    set tables [collect $jobs [simulate $jobs [file join $dir tables] $netlist $cell $ports $corner core] $vdd]
    set table_jobs [dict size $jobs]

    # a coarser step: one arc again at the fine step, CLK to the first output
    set compared [lindex [dict get $described outputs] 0]
    lassign [dict get $picks "CLK $compared"] key side
    set fine_core 0.0
    if {$step > $fine_step} {
        set jobs [jobs $described $functions [list $key CLK [ordered $pairs $side]] $points $vdd $fine_step fine]
        set fine [collect $jobs [simulate $jobs [file join $dir fine] $netlist $cell $ports $corner fine_core] $vdd]
        lassign [disagreement [dict get $tables $key] [dict get $fine $key] $compared $points] pct where
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # the report
    puts "cell = $cell"
    puts "arcs = [llength $arcs]"
    puts "sweep_runs = [dict size $cases]"
    puts "table_side_states = [dict size $chosen]"
    puts [format "step_ps = %g" [expr {$step * 1e12}]]
    puts [format "core_s = %.1f" $core]
    puts [format "wall_s = %.1f" $wall]
    if {$step > $fine_step} {
        puts [format "compare_core_s = %.1f" $fine_core]
        puts [format "compare_step_ps = %g" [expr {$fine_step * 1e12}]]
        puts "compare_arc = CLK to $compared, [arcs::describe $side]"
        puts [format "compare_worst_pct = %.3f" $pct]
        puts "compare_worst_at = $where"
        agreement $pct $where $step $fine_step
        set stepped "transient step [format %g [expr {$step * 1e12}]] ps, checked against\n[format %g [expr {$fine_step * 1e12}]] ps on one arc ([format %.3f $pct] % at most)"
    } else {
        puts "# no comparison: the tables are at the fine step"
        set stepped "transient step [format %g [expr {$step * 1e12}]] ps, as the\ngates'"
    }

    # the cell: capacitance and leakage as for the gates
    set extra [dict create]
    dict set extra $cell.capacitance [dict create vdd $vdd runs [char::capacitance_runs $described sabl $vdd [lindex $loads 0]]]
    dict set extra $cell.leakage [dict create vdd $vdd runs [char::leakage_runs $described sabl $vdd [lindex $loads 0]]]
    set other_core 0.0
    set values [simulate $extra [file join $dir cell] $netlist $cell $ports $corner other_core]
    puts [format "cell_core_s = %.1f" $other_core]
    set capacitance [char::capacitances $described [dict get $values $cell.capacitance] $vdd]
    set leakage [char::leakages [dict get $extra $cell.leakage runs] [dict get $values $cell.leakage] $vdd]

    set pins [list]
    foreach pin [dict get $described inputs] {
        lappend pins [dict create name $pin direction input capacitance [dict get $capacitance $pin] \
            clock 0 timings {} powers {}]
    }
    foreach output [dict get $described outputs] {
        set timings [list]
        set powers [list]
        foreach arc $arcs {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set related [dict get $arc related]
            lassign [dict get $picks "$related $output"] key side
            set kinds [expr {$related eq "CLK" ? {cell_rise rise_transition cell_fall fall_transition} : {cell_rise rise_transition}}]
            set figure_tables [dict create]
            foreach kind $kinds {
                set rows [list]
                foreach i {0 1 2} {
                    set row [list]
                    foreach j {0 1 2} {
                        if {![dict exists $tables $key "$i $j" $output $kind]} {
                            error "no $kind of $output at point $i $j for [key $related $side]"
                        }
                        lappend row [dict get $tables $key "$i $j" $output $kind]
                    }
                    lappend rows $row
                }
                dict set figure_tables $kind $rows
            }
            set note "side state: [arcs::describe $side], the slowest of [llength [dict get $arc sides]] at slew [lindex $slews [lindex $sweep_point 0]] ns, load [lindex $loads [lindex $sweep_point 1]] pF"
            if {$related ne "CLK"} {
                append note "; the input rises while CLK is high and never falls then, so the arc has no fall"
            }
            lappend timings [dict create related $related sense positive_unate when "" template macro \
                tables $figure_tables note $note]
            if {$related eq "CLK"} {
                # the block's cycle energy, shared by the outputs that rise
                set share [llength [raised $described $functions CLK [ordered $pairs $side]]]
                set rise_rows [list]
                set fall_rows [list]
                foreach i {0 1 2} {
                    set rise_row [list]
                    set fall_row [list]
                    foreach j {0 1 2} {
                        lassign [dict get $tables $key "$i $j" energy] rise fall
                        lappend rise_row [expr {$rise / $share}]
                        lappend fall_row [expr {$fall / $share}]
                    }
                    lappend rise_rows $rise_row
                    lappend fall_rows $fall_row
                }
                lappend powers [dict create related CLK template macro \
                    tables [dict create rise_power $rise_rows fall_power $fall_rows]]
            }
        }
        lappend pins [dict create name $output direction output function [dict get $functions $output] \
            timings $timings powers $powers]
    }
    set library_cell [dict create name $cell area $area physical 0 pins $pins leakage $leakage]
    set comment [join [list "$libname: the macro $cell at $corner, [format %g $vdd] V, [format %g $temp] C" \
        "Generated by $generator from the netlist of signoff extract and cells/. Do not edit." \
        "Only monotonic events are modelled: CLK rises and falls, and an input rail rises while" \
        "CLK is high and falls only after CLK falls. Each arc holds one side state at every point," \
        "the slowest of one sweep of every side state at the point that its note names; delays" \
        "at 50 %, slews 20 to 80 %; $stepped." \
        "Energy: the block's supply energy in a cycle whose inputs return to zero, less leakage" \
        "and the loads' C*V^2, shared equally by the output rails that rise in it; rise_power" \
        "from CLK rise to CLK fall, fall_power from CLK fall to the end of the precharge."] \n]
    set library [dict create name $libname comment $comment temp $temp vdd $vdd \
        max_transition [lindex $slews end] templates $templates cells [list $library_cell]]
    set out [file join $libdir $libname.lib]
    file mkdir $libdir
    fileutil::writeFile $out [liberty::text $library]
    puts "# core_s counts the sweep and the tables ($table_jobs jobs); the comparison and the cell's runs are counted apart"
    progress "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {macro::main $argv} message]} {
        puts stderr "macro: $message"
        exit 1
    }
}
