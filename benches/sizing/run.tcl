#!/usr/bin/env tclsh
# SABL gate sizing

package require fileutil
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] gen views.tcl]

set bench_dir [file dirname [file normalize [info script]]]
set repo_dir [file dirname [file dirname $bench_dir]]
set build_dir [file join $repo_dir build sizing]

# set up the corners
set corners {
    ss {lib mos_ss vdd 1.08 temp 125}
    tt {lib mos_tt vdd 1.2 temp 25}
}

# list the candidate sizings in um, each overriding the all-0.5 base
# A footer of 1.88 um is the widest that the cell draws in two fingers, because
# each NMOS gate must keep 0.30 um from the pSD of the ties under the VSS rail.
set base_sizes {pre 0.5 xp 0.5 xn 0.5 eq 0.5 foot 0.5 invp 0.5 invn 0.5 dpdn 0.5}
set candidates {
    base                          {}
    dpdn075                       {dpdn 0.75}
    dpdn100                       {dpdn 1.0}
    foot075                       {foot 0.75}
    foot100                       {foot 1.0}
    foot150                       {foot 1.5}
    foot100_dpdn100               {foot 1.0 dpdn 1.0}
    foot150_dpdn075               {foot 1.5 dpdn 0.75}
    foot150_xp035_invn035         {foot 1.5 xp 0.35 invn 0.35}
    foot150_invp075_xp035_invn035 {foot 1.5 invp 0.75 xp 0.35 invn 0.35}
    foot188_invp075_xp035_invn035 {foot 1.88 invp 0.75 xp 0.35 invn 0.35}
    foot150_dpdn075_xn075         {foot 1.5 dpdn 0.75 xn 0.75}
}
set limit_ns 1.47

# set the timing of the two clock cycles in ns
# The second evaluation is measured because the first one starts from the
# operating point, where the pull-down network's inner nodes are undefined.
set t_start 1.5
set t_eval 4.0
set t_precharge 2.0
set t_ramp 0.05
set t_measure [expr {$t_start + $t_eval + $t_precharge}]
set t_stop [expr {$t_measure + $t_eval + $t_precharge}]

# set the input vector x3 x2 x1 x0 = 0110 and the y3 side input
set side_values {x0 0 x1 1 x2 1 x3 0 y3 1}

# list the chain levels and the value each must take
set levels {t2 1 y2 1 t3 1 y1 1 t4 1 y0 0}

proc progress {text} {
    puts stderr $text
    flush stderr
}

proc fail {text} {
    progress "error: $text"
    exit 1
}

proc total_width {sizes} {
    dict with sizes {
        expr {2*$pre + 2*$xp + 2*$xn + $eq + $foot + 2*$invp + 2*$invn + 6*$dpdn}
    }
}

proc side_rails {name} {
    if {[dict get $::side_values $name]} {
        return {rz 0}
    }
    return {0 rz}
}

proc rails {wiring name} {
    list ${wiring}_$name ${wiring}_${name}_n
}

# Return the A A_N B B_N nodes for a gate whose late input is on pin A
# (wiring a) or on pin B (wiring b).
proc input_pins {wiring late side} {
    if {$wiring eq "a"} {
        return [concat $late $side]
    }
    return [concat $side $late]
}

proc gate {kind name out wiring late side {supply vdd}} {
    set pins [input_pins $wiring $late $side]
    return "X${wiring}_$name $out $pins clk $supply 0 sabl_$kind"
}

# Write one chain, with the late input of every gate on pin A or pin B.
proc chain_netlist {wiring driven} {
    set lines {}
    lappend lines "* chain with late inputs on pin [string toupper $wiring]"

    # drive the first level from ideal sources or from one SABL gate each
    if {$driven} {
        foreach name {x2 x1} {
            lappend lines [gate and drive_$name [rails $wiring $name] $wiring {rz 0} {rz 0}]
        }
        set t2_inputs [list [rails $wiring x1] [rails $wiring x2]]
    } else {
        set t2_inputs [list [side_rails x1] [side_rails x2]]
    }
    lappend lines [gate and t2 [rails $wiring t2] $wiring {*}$t2_inputs]

    # add the remaining levels
    lappend lines [gate xor y2 [rails $wiring y2] $wiring [rails $wiring t2] [side_rails x0]]
    lappend lines [gate and t3 [rails $wiring t3] $wiring [rails $wiring y2] [side_rails y3] vdd_${wiring}_t3]
    lappend lines [gate xor y1 [rails $wiring y1] $wiring [rails $wiring t3] [side_rails x3] vdd_${wiring}_y1]
    lappend lines [gate and t4 [rails $wiring t4] $wiring [rails $wiring y1] [rails $wiring y2]]
    lappend lines [gate xor y0 [rails $wiring y0] $wiring [rails $wiring t4] [side_rails x2]]

    # load each output port like one gate input
    foreach name {y2 y1 y0} {
        set out [list ${wiring}_port_$name ${wiring}_port_${name}_n]
        lappend lines [gate xor port_$name $out $wiring [rails $wiring $name] {rz 0}]
    }

    # meter the supply of one AND and one XOR
    lappend lines "VQ_${wiring}_t3 vdd vdd_${wiring}_t3 0"
    lappend lines "VQ_${wiring}_y1 vdd vdd_${wiring}_y1 0"
    return [join $lines \n]
}

proc clock_pwl {vdd} {
    global t_start t_eval t_precharge t_ramp
    set points [list 0 0]
    set t $t_start
    foreach cycle {1 2} {
        lappend points ${t}n 0 [expr {$t + $t_ramp}]n $vdd
        set t [expr {$t + $t_eval}]
        lappend points ${t}n $vdd [expr {$t + $t_ramp}]n 0
        set t [expr {$t + $t_precharge}]
    }
    return "PWL([join $points])"
}

proc measurements {wiring vdd} {
    global t_measure t_eval levels
    set half [expr {$vdd / 2.0}]
    set window "from=${t_measure}n to=[expr {$t_measure + $t_eval}]n"
    set rest "from=[expr {$t_measure - 0.2}]n to=${t_measure}n"
    set lines {}
    foreach {name value} $levels {
        lassign [rails $wiring $name] rail_true rail_false
        if {$value} {
            set right $rail_true
            set wrong $rail_false
        } else {
            set right $rail_false
            set wrong $rail_true
        }
        lappend lines "meas tran ${wiring}_${name}_rise when v($right)=$half rise=1 td=${t_measure}n"
        lappend lines "meas tran ${wiring}_${name}_stray max v($wrong) $window"
        foreach rail [list $rail_true $rail_false] suffix {true false} {
            lappend lines "meas tran ${wiring}_${name}_rest_$suffix max v($rail) $rest"
        }
    }
    set cycle "from=${t_measure}n to=[expr {$t_measure + $t_eval + $::t_precharge}]n"
    foreach name {t3 y1} {
        lappend lines "meas tran ${wiring}_${name}_charge integ i(VQ_${wiring}_$name) $cycle"
    }
    return [join $lines \n]
}

# Write both gates from their circuit descriptions, each width a parameter of its role
proc write_gates {path} {
    global repo_dir
    set roles {
        precharge/pmos pre cross/pmos xp cross/nmos xn equaliser/nmos eq
        footer/nmos foot inverter/pmos invp inverter/nmos invn dpdn/nmos dpdn
    }
    set channel [open $path w]
    puts $channel "* SABL gates written by benches/sizing/run.tcl from cells/"
    foreach {cell name} {fisbox_and2_1 sabl_and fisbox_xor2_1 sabl_xor} {
        set description [views::read_cell [file join $repo_dir cells $cell.tcl]]
        set text [views::spice $description]
        foreach device [dict get $description devices] {
            set key [dict get $device role]/[dict get $device type]
            if {![dict exists $roles $key]} {
                fail "$cell: device [dict get $device name] has no sizing parameter for $key"
            }
            set line "X[dict get $device name] [join [dict get $device nets]]"
            regsub "(\n$line \\S+) w=\\S+" $text "\\1 w=\{w_[dict get $roles $key]\}" text
        }
        regsub -all -line {^\.(subckt|ends) fisbox_\w+} $text ".\\1 $name" text
        if {[regexp -line {^X.* w=[0-9]} $text line]} {
            fail "$cell: no sizing parameter replaced the width of '$line'"
        }
        puts $channel $text
    }
    close $channel
}

proc write_deck {run corner sizes driven} {
    global corners bench_dir build_dir t_stop t_measure
    set run_dir [file join $build_dir $run]
    file mkdir $run_dir

    # copy the kit's .spiceinit and limit ngspice to one thread
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set source [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set init [open [file join $run_dir .spiceinit] w]
    puts $init [string trimright [fileutil::cat $source]]
    puts $init "set num_threads=1"
    close $init

    dict with corners $corner {}
    set params {}
    dict for {role width} $sizes {
        lappend params "w_$role=${width}u"
    }
    set half [expr {$vdd / 2.0}]

    # write the deck
    set deck [open [file join $run_dir chain.cir] w]
    puts $deck "* SABL chain $run"
    puts $deck ".lib cornerMOSlv.lib $lib"
    write_gates [file join $run_dir sabl_gates.spice]
    puts $deck ".include [file join $run_dir sabl_gates.spice]"
    puts $deck ".param [join $params]"
    puts $deck ".temp $temp"
    puts $deck ""
    puts $deck "* supply, clock and return-to-zero side inputs"
    puts $deck "VDD vdd 0 $vdd"
    puts $deck "VCLK clk 0 [clock_pwl $vdd]"
    puts $deck "VRZ rz 0 [clock_pwl $vdd]"
    puts $deck ""
    foreach wiring {a b} {
        puts $deck [chain_netlist $wiring $driven]
        puts $deck ""
    }
    puts $deck ".control"
    puts $deck "tran 10p ${t_stop}n"
    puts $deck "meas tran clk_rise when v(clk)=$half rise=1 td=${t_measure}n"
    foreach wiring {a b} {
        puts $deck [measurements $wiring $vdd]
    }
    puts $deck "quit"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return $run_dir
}

# Count the decks run at once, from FISBOX_WORKERS or else the cores
proc workers {} {
    if {[info exists ::env(FISBOX_WORKERS)]} {
        set count $::env(FISBOX_WORKERS)
    } elseif {[catch {exec nproc} count]} {
        fail "cannot count the cores ($count), set FISBOX_WORKERS"
    }
    if {![regexp {^[1-9][0-9]*$} $count]} {
        fail "FISBOX_WORKERS must be a positive whole number, not '$count'"
    }
    return $count
}

# Search PATH directly, because auto_execok keeps its first answer
proc on_path {tool} {
    foreach folder [split $::env(PATH) :] {
        set path [file join $folder $tool]
        if {$folder ne "" && [file isfile $path] && [file executable $path]} {
            return 1
        }
    }
    return 0
}

# Give the first error that ngspice logged, else the exit message
proc run_error {run_dir message} {
    set log [file join $run_dir chain.log]
    if {[file isfile $log]} {
        foreach line [split [fileutil::cat $log] \n] {
            if {[regexp {^Error: (.*\S)} $line -> reason]} {
                return $reason
            }
        }
    }
    return $message
}

# Run each deck as one ngspice process in its own run folder
proc launch {run_dir} {
    set script "cd '$run_dir' && exec ngspice -b chain.cir > chain.log 2>&1"
    set channel [open [list | env PDK=ihp-sg13g2 sh -c $script] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $run_dir]
    incr ::running
}

proc collect {channel run_dir} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::failures "[file tail $run_dir]: [run_error $run_dir $message]"
    }
    progress "finished [file tail $run_dir]"
    incr ::running -1
}

proc simulate_all {run_dirs} {
    if {![on_path ngspice]} {
        fail "ngspice is not on the PATH"
    }
    set workers [workers]
    progress "running at most $workers decks at once"
    set ::running 0
    set ::failures {}
    set queue $run_dirs
    while {[llength $queue] > 0 || $::running > 0} {
        while {[llength $queue] > 0 && $::running < $workers} {
            progress "starting [file tail [lindex $queue 0]]"
            launch [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::running
    }
    if {[llength $::failures] > 0} {
        fail "ngspice failed in [join $::failures {; }]"
    }
}

proc read_results {run_dir} {
    set results {}
    foreach line [split [fileutil::cat [file join $run_dir chain.log]] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "$run_dir: measurement $name is not a number: '$value'"
            }
            dict set results $name $value
        }
    }
    return $results
}

proc measured {run results name} {
    if {![dict exists $results $name]} {
        fail "$run: no $name measurement"
    }
    return [dict get $results $name]
}

# Derive the figures of one run, after checking that every level's right
# rail rises, its wrong rail stays low and both rails are low at the end of
# the precharge.
proc figures {run corner results} {
    global levels corners
    set vdd [dict get $corners $corner vdd]
    set clk [measured $run $results clk_rise]
    set figures {}
    set worst 0.0
    foreach wiring {a b} {
        foreach {name value} $levels {
            measured $run $results ${wiring}_${name}_rise
            foreach kind {stray rest_true rest_false} {
                set level [measured $run $results ${wiring}_${name}_$kind]
                if {$level > 0.1 * $vdd} {
                    fail "$run: ${wiring}_${name}_$kind reached [format %.3f $level] V"
                }
                set worst [expr {max($worst, $level)}]
            }
        }
        set y0 [measured $run $results ${wiring}_y0_rise]
        dict set figures eval_ns_$wiring [expr {($y0 - $clk) * 1e9}]
        dict set figures q_and_fc_$wiring [expr {[measured $run $results ${wiring}_t3_charge] * 1e15}]
        dict set figures q_xor_fc_$wiring [expr {[measured $run $results ${wiring}_y1_charge] * 1e15}]
    }
    dict set figures eval_ns [expr {max([dict get $figures eval_ns_a], [dict get $figures eval_ns_b])}]
    dict set figures low_rail_v $worst
    return $figures
}

# Return the narrowest candidate whose eval_ns is within the limit.
proc choose {candidates table} {
    global base_sizes limit_ns
    set chosen ""
    dict for {name overrides} $candidates {
        set width [total_width [dict merge $base_sizes $overrides]]
        if {[dict get $table $name eval_ns] > $limit_ns} {
            continue
        }
        if {$chosen eq "" || $width < $chosen_width} {
            set chosen $name
            set chosen_width $width
        }
    }
    if {$chosen eq ""} {
        fail "no candidate evaluates within $limit_ns ns at ss"
    }
    return $chosen
}

# Name the last commit that changed the bench's inputs, so that a rerun on a
# clean checkout writes the committed report again
proc source_revision {} {
    global repo_dir
    set inputs {benches/sizing/run.tcl cells gen/views.tcl}
    if {[catch {exec git -C $repo_dir log -1 --format=%h -- {*}$inputs} commit] || $commit eq ""} {
        return "uncommitted tree"
    }
    if {[exec git -C $repo_dir status --porcelain -- {*}$inputs] ne ""} {
        return "inputs at commit $commit with uncommitted changes"
    }
    return "inputs at commit $commit"
}

# run the sweep unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # sweep the candidates at ss
    set run_dirs {}
    dict for {name overrides} $candidates {
        lappend run_dirs [write_deck ss_$name ss [dict merge $base_sizes $overrides] 0]
    }
    simulate_all $run_dirs

    set table {}
    dict for {name overrides} $candidates {
        set result [figures ss_$name ss [read_results [file join $build_dir ss_$name]]]
        dict set table $name $result
        progress [format "%s: eval_ns = %.3f" $name [dict get $result eval_ns]]
    }

    # choose the narrowest candidate within the limit
    set chosen [choose $candidates $table]
    set chosen_sizes [dict merge $base_sizes [dict get $candidates $chosen]]
    progress "chosen: $chosen"

    # chosen sizes at tt and at ss with driven inputs
    simulate_all [list \
        [write_deck tt_$chosen tt $chosen_sizes 0] \
        [write_deck ss_${chosen}_driven ss $chosen_sizes 1]]
    set typical [figures tt_$chosen tt [read_results [file join $build_dir tt_$chosen]]]
    set driven [figures ss_${chosen}_driven ss [read_results [file join $build_dir ss_${chosen}_driven]]]

    # print the report
    puts "* SABL sizing: tclsh benches/sizing/run.tcl ([source_revision])"
    puts "* chain AND T2, XOR y2, AND T3, XOR y1, AND T4, XOR y0 with x3 x2 x1 x0 = 0110"
    puts "* ss is mos_ss 1.08 V 125 C, tt is mos_tt 1.2 V 25 C"
    puts "* widths in um, eval_ns from CLK rise to y0, q_fc per cycle for AND T3 and XOR y1 of chain a"
    puts ""
    dict for {name overrides} $candidates {
        set sizes [dict merge $base_sizes $overrides]
        set result [dict get $table $name]
        puts [format "candidate = %-29s width_um = %5.2f eval_ns_a = %.3f eval_ns_b = %.3f eval_ns = %.3f q_and_fc = %.1f q_xor_fc = %.1f" \
            $name [total_width $sizes] \
            [dict get $result eval_ns_a] [dict get $result eval_ns_b] [dict get $result eval_ns] \
            [dict get $result q_and_fc_a] [dict get $result q_xor_fc_a]]
    }
    puts ""
    puts "limit_ns = $limit_ns"
    puts "chosen = $chosen"
    dict for {role width} $chosen_sizes {
        puts "w_${role}_um = $width"
    }
    puts [format "width_um = %.2f" [total_width $chosen_sizes]]
    foreach {label result} [list ss [dict get $table $chosen] tt $typical ss_driven $driven] {
        foreach wiring {a b} {
            puts [format "eval_ns_${label}_$wiring = %.3f" [dict get $result eval_ns_$wiring]]
        }
        puts [format "eval_ns_$label = %.3f" [dict get $result eval_ns]]
    }
    puts [format "low_rail_v_ss = %.3f" [dict get $table $chosen low_rail_v]]
}
