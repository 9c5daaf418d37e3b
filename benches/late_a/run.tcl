#!/usr/bin/env tclsh
# AND with a late A input

package require Tcl 8.6
package require fileutil

set bench_dir [file dirname [file normalize [info script]]]
set repo_dir [file dirname [file dirname $bench_dir]]
set build_dir [file join $repo_dir build late_a]
set cell fisbox_and2_1

source [file join $repo_dir gen views.tcl]
source [file join $repo_dir benches gate_charge.tcl]

# list the tries, each a set of changes to the schematic
# eq, xn and xp are widths in um of the equaliser and the cross-coupled nmos
# and pmos. n1 matches the drain diffusion of N1 to that of N2, either as
# drain area and perimeter on MN_B1 (area) or as an off dummy nmos whose
# drain and source are both N1 (dummy).
set tries {
    base              {}
    xn050_eq050       {xn 0.5 eq 0.5}
    eq015             {eq 0.15}
    eq050             {eq 0.5}
    eq075             {eq 0.75}
    eq100             {eq 1.0}
    eq150             {eq 1.5}
    eq200             {eq 2.0}
    n1_area           {n1 area}
    n1_dummy          {n1 dummy}
    xn050             {xn 0.5}
    xn094             {xn 0.94}
    xn150             {xn 1.5}
    xn200             {xn 2.0}
    xp025             {xp 0.25}
    xp030             {xp 0.3}
    xp050             {xp 0.5}
    xp075             {xp 0.75}
    area_xn094        {n1 area xn 0.94}
    dummy_eq015       {n1 dummy eq 0.15}
    dummy_xp030       {n1 dummy xp 0.3}
    dummy_xn094       {n1 dummy xn 0.94}
    dummy_xn094_eq015 {n1 dummy xn 0.94 eq 0.15}
    dummy_xn094_xp025 {n1 dummy xn 0.94 xp 0.25}
    dummy_xn150       {n1 dummy xn 1.5}
    dummy_xn200       {n1 dummy xn 2.0}
}
set roles {eq equaliser/nmos xn cross/nmos xp cross/pmos}

# arrivals whose delays are measured, named as in the gate charge bench
set timed {together b_late a_late}

# set the limits of a kept try and the skews of the alignment sweep in ns
# A kept try keeps the widths that the 24-site placement draws: at least 0.3 um
# for a contact, and at most 0.71 um for an NMOS in the centre, whose gate must
# end 0.18 um above the CLK lane. The N1 dummy is the one device that the
# placement has no room for yet.
set limit_pct 1.0
set delay_margin_ps 2.0
set drawable {xn {0.3 0.71} xp {0.3 0.42} eq {0.3 0.71}}
set skews {0.025 0.05 0.1 0.2}

proc progress {text} {
    puts stderr $text
    flush stderr
}

proc fail {text} {
    progress "error: $text"
    exit 1
}

proc worker_count {} {
    set count 3
    if {[info exists ::env(FISBOX_WORKERS)]} {
        set count $::env(FISBOX_WORKERS)
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail "FISBOX_WORKERS must be a positive integer, not '$count'"
    }
    return $count
}

# Default junction of one sg13_lv_nmos finger, as the kit's model computes it
# when no area is given: area in um2 and perimeter in um
proc default_junction {w} {
    set width [expr {max($w, 0.15)}]
    return [list [expr {$width * 0.34}] [expr {2.0 * ($width + 0.34)}]]
}

# Read the circuit description and check it against the committed schematic
proc read_description {} {
    global repo_dir cell
    set description [views::read_cell [file join $repo_dir cells $cell.tcl]]
    set committed [fileutil::cat [file join $repo_dir spice $cell.spice]]
    set generated [views::spice $description]
    if {[regexp -inline {\.subckt.*} $committed] ne [regexp -inline {\.subckt.*} $generated]} {
        fail "spice/$cell.spice does not match cells/$cell.tcl, rebuild the views first"
    }
    return $description
}

proc find_device {description name} {
    foreach device [dict get $description devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    fail "$::cell has no device $name"
}

# Write the schematic of one try
proc write_netlist {path description changes} {
    global roles cell
    set devices {}
    set changed {}
    foreach device [dict get $description devices] {
        set key [dict get $device role]/[dict get $device type]
        dict for {change value} $changes {
            if {[dict exists $roles $change] && [dict get $roles $change] eq $key} {
                dict set device w $value
                dict set changed $change 1
            }
        }
        lappend devices $device
    }
    dict for {change value} $changes {
        if {$change eq "n1"} {
            if {$value ni {area dummy}} {
                fail "unknown n1 change '$value'"
            }
        } elseif {![dict exists $roles $change]} {
            fail "unknown change '$change'"
        } elseif {![dict exists $changed $change]} {
            fail "no device of $cell has the role [dict get $roles $change]"
        }
    }

    # add the dummy drain on N1, a copy of MN_B1 that is always off
    set top [find_device $description MN_B1]
    if {[dict exists $changes n1] && [dict get $changes n1] eq "dummy"} {
        lappend devices [dict merge $top {name MN_N1D nets {N1 VSS N1 VSS}}]
    }
    dict set description devices $devices
    set lines [split [string trimright [views::spice $description]] \n]

    # give MN_B1 the drain junction of the three DPDN drains on N2
    if {[dict exists $changes n1] && [dict get $changes n1] eq "area"} {
        lassign [default_junction [dict get $top w]] area perimeter
        set index [lsearch -regexp $lines {^XMN_B1 N1 }]
        if {$index < 0} {
            fail "no MN_B1 on N1 in the schematic"
        }
        lset lines $index [format "%s as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" [lindex $lines $index] \
            $area [expr {3 * $area}] $perimeter [expr {3 * $perimeter}]]
    }

    set header "* $cell [describe $changes], written by benches/late_a/run.tcl from cells/$cell.tcl"
    fileutil::writeFile $path [join [concat [list $header] [lrange $lines 2 end]] \n]\n
}

# Deck of the delays: one gate under test and its load for each arrival
proc delay_deck {netlist header vdd} {
    global cell timed
    set ports [gate_charge::ports $netlist $cell]
    set half [expr {$vdd / 2.0}]
    set lines [list "* delays of $cell" $header ".include [file normalize $netlist]" ""]
    lappend lines "VDD vdd 0 $vdd" "VCLK clk 0 [gate_charge::pwl CLK together $vdd]"
    lappend lines "VLB lb 0 [gate_charge::pwl CLK together $vdd]"
    foreach arrival $timed {
        if {![dict exists $gate_charge::arrivals $arrival]} {
            fail "the gate charge bench has no arrival $arrival"
        }
        foreach rail {A A_N B B_N} {
            lappend lines "V${rail}_$arrival in_[string tolower $rail]_$arrival 0 [gate_charge::pwl $rail $arrival $vdd]"
        }
        lappend lines [gate_charge::instance dut_$arrival $cell $ports [list Q q_$arrival Q_N q_n_$arrival \
            A in_a_$arrival A_N in_a_n_$arrival B in_b_$arrival B_N in_b_n_$arrival CLK clk VDD vdd VSS 0]]
        lappend lines [gate_charge::instance load_$arrival $cell $ports [list Q lq_$arrival Q_N lq_n_$arrival \
            A q_$arrival A_N q_n_$arrival B lb B_N 0 CLK clk VDD vdd VSS 0]]
    }
    lappend lines ""

    # time each cycle from CLK or from the late rail to the rising output, and
    # check the other output and the inner nodes before CLK falls
    set stop [gate_charge::clock_rise [llength [gate_charge::cycles]]]
    lappend lines ".control" "set num_threads=1" \
        "tran $gate_charge::step_ps\p ${stop}n 0 $gate_charge::step_ps\p"
    foreach {cycle before value} [gate_charge::measured] {
        set from [format %.4fn [gate_charge::clock_rise $cycle]]
        set to [format %.4fn [gate_charge::clock_fall $cycle]]
        set settle [format %.4fn [expr {[gate_charge::clock_fall $cycle] - 0.1}]]
        foreach arrival $timed {
            lassign [output_rails $value $arrival] right wrong
            set start [start_node $value $arrival]
            lappend lines "meas tran d_${arrival}_$cycle trig v($start) val=$half td=$from rise=1 targ v($right) val=$half td=$from rise=1"
            lappend lines "meas tran w_${arrival}_$cycle max v($wrong) from=$from to=$to"
            foreach node {n1 n2 xa xb} {
                lappend lines "meas tran r_${node}_${arrival}_$cycle max v(xdut_$arrival.$node) from=$settle to=$to"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc output_rails {value arrival} {
    if {$value == 3} {
        return [list q_$arrival q_n_$arrival]
    }
    return [list q_n_$arrival q_$arrival]
}

# Node that starts the timed path: CLK with the pairs together, else the
# rising rail of the late pair
proc start_node {value arrival} {
    switch -- $arrival {
        together {return clk}
        a_late {set rail [expr {[gate_charge::rail_value $value A] ? "A" : "A_N"}]}
        b_late {set rail [expr {[gate_charge::rail_value $value B] ? "B" : "B_N"}]}
        default {fail "unknown arrival '$arrival'"}
    }
    return in_[string tolower $rail]_$arrival
}

# Deck of the capacitance of N1 and N2 with every input low, from the
# subcircuit flattened so that both nodes can be held by sources
proc capacitance_deck {netlist header vdd} {
    set devices {}
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[string match X* $line]} {
            lappend devices [regsub -all {\mVSS\M} $line 0]
        }
    }
    set lines [list "* capacitance of N1 and N2" $header {*}$devices ""]
    lappend lines "VDD VDD 0 $vdd" "VCLK CLK 0 $vdd" "VOUT OUT 0 $vdd" "VOUT_N OUT_N 0 $vdd"
    foreach rail {A A_N B B_N} {
        lappend lines "V$rail $rail 0 0"
    }
    lappend lines "VN1 N1 0 0.6 ac 1" "VN2 N2 0 0.6 ac 0" ""
    lappend lines ".control" "set num_threads=1" "ac lin 1 1g 1g" \
        "let c_n1 = -imag(i(VN1)) / (2 * pi * 1e9)" "print c_n1" \
        "alter VN1 ac=0" "alter VN2 ac=1" "ac lin 1 1g 1g" \
        "let c_n2 = -imag(i(VN2)) / (2 * pi * 1e9)" "print c_n2" \
        "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Write the run folders of one try: the gate charge runs and, unless
# only the charge is asked for, the delay and capacitance runs
proc prepare_try {folder corner description changes {charge_only 0}} {
    global build_dir cell
    set dir [file join $build_dir $folder]
    file mkdir $dir
    set netlist [file join $dir $cell.spice]
    write_netlist $netlist $description $changes
    set header [gate_charge::header $corner]
    set vdd [dict get $gate_charge::corners $corner vdd]
    set jobs {}
    foreach {arrival run} [gate_charge::prepare $dir $cell $netlist $header $vdd] {
        lappend jobs [list $run charge.cir]
    }
    if {!$charge_only} {
        set run [file join $dir delay]
        file mkdir $run
        file copy -force [file join $dir together .spiceinit] [file join $run .spiceinit]
        fileutil::writeFile [file join $run delay.cir] [delay_deck $netlist $header $vdd]
        lappend jobs [list $run delay.cir]
        set run [file join $dir capacitance]
        file mkdir $run
        file copy -force [file join $dir together .spiceinit] [file join $run .spiceinit]
        fileutil::writeFile [file join $run capacitance.cir] [capacitance_deck $netlist $header $vdd]
        lappend jobs [list $run capacitance.cir]
    }
    return $jobs
}

# Run the jobs on a fixed number of workers, one ngspice process and run
# folder each
proc launch {job} {
    lassign $job run deck
    set log [file rootname $deck].log
    set script "cd '$run' && exec ngspice -b $deck > $log 2>&1"
    set channel [open [list | env PDK=ihp-sg13g2 sh -c $script] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $run]
    incr ::running
}

proc collect {channel run} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::failures "$run: $message"
    }
    incr ::running -1
}

proc simulate_all {jobs} {
    set workers [worker_count]
    set ::running 0
    set ::failures {}
    set total [llength $jobs]
    set done 0
    while {[llength $jobs] > 0 || $::running > 0} {
        while {[llength $jobs] > 0 && $::running < $workers} {
            set jobs [lassign $jobs job]
            launch $job
        }
        vwait ::running
        incr done
        progress "finished $done of $total ngspice runs"
    }
    if {[llength $::failures] > 0} {
        fail "ngspice failed in [join $::failures {; }]"
    }
}

# Read the name = value lines of an ngspice log; every one must be a number
proc read_measurements {path} {
    if {![file isfile $path]} {
        fail "no log $path"
    }
    set values {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$path: measurement $name is not a number: '$value'"
            }
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc measurement {values path name} {
    if {![dict exists $values $name]} {
        fail "$path: no measurement $name"
    }
    return [dict get $values $name]
}

# Gate charge figures of one try folder, with the spread of each arrival in fC
proc charge_figures {dir} {
    set by_arrival {}
    set spreads {}
    foreach arrival [dict keys $gate_charge::arrivals] {
        set log [file join $dir $arrival charge.log]
        if {![file isfile $log]} {
            fail "no log $log"
        }
        if {[catch {gate_charge::read_log [fileutil::cat $log] $arrival} charges]} {
            fail "[file tail $dir]: $charges"
        }
        dict set by_arrival $arrival $charges
        set totals [lmap item $charges {lindex $item 2}]
        dict set spreads spread_${arrival}_fc [expr {1e15 * ([tcl::mathfunc::max {*}$totals] - \
            [tcl::mathfunc::min {*}$totals])}]
    }
    return [dict merge [gate_charge::figures $by_arrival] $spreads]
}

# Worst delay of each arrival in ps, the highest level of the low output rail
# during evaluation and of the inner nodes in the last 100 ps before CLK falls
proc delay_figures {dir} {
    global timed
    set log [file join $dir delay delay.log]
    set values [read_measurements $log]
    set figures {stray_v 0.0 residual_v 0.0}
    foreach arrival $timed {
        set worst 0.0
        foreach {cycle before value} [gate_charge::measured] {
            set delay [measurement $values $log d_${arrival}_$cycle]
            if {$delay <= 0} {
                fail "$log: d_${arrival}_$cycle is not positive: $delay"
            }
            set worst [expr {max($worst, $delay * 1e12)}]
            dict set figures stray_v [expr {max([dict get $figures stray_v], \
                [measurement $values $log w_${arrival}_$cycle])}]
            foreach node {n1 n2 xa xb} {
                dict set figures residual_v [expr {max([dict get $figures residual_v], \
                    [measurement $values $log r_${node}_${arrival}_$cycle])}]
            }
        }
        dict set figures delay_${arrival}_ps $worst
    }
    return $figures
}

proc capacitance_figures {dir} {
    set log [file join $dir capacitance capacitance.log]
    set values [read_measurements $log]
    set figures {}
    foreach node {n1 n2} {
        dict set figures c_${node}_ff [expr {1e15 * [measurement $values $log c_$node]}]
    }
    return $figures
}

proc describe {changes} {
    if {![dict size $changes]} {
        return "as drawn"
    }
    set words {}
    dict for {change value} $changes {
        switch -- $change {
            eq {lappend words "MN_EQ $value um"}
            xn {lappend words "MN_X1 and MN_X2 $value um"}
            xp {lappend words "MP_X1 and MP_X2 $value um"}
            n1 {lappend words [expr {$value eq "dummy" ? "dummy drain MN_N1D on N1" : "N1 drain area"}]}
        }
    }
    return [join $words {, }]
}

proc input_revision {} {
    global repo_dir
    set paths {cells spice benches/late_a benches/gate_charge.tcl :(exclude)benches/late_a/results.txt}
    if {[catch {exec git -C $repo_dir log -1 --format=%h -- {*}$paths} commit] || $commit eq ""} {
        return "an uncommitted tree"
    }
    if {[exec git -C $repo_dir status --porcelain -- {*}$paths] ne ""} {
        return "commit $commit with uncommitted changes"
    }
    return "commit $commit"
}

# Functional check of one try: the low output rail stays below 10 % of VDD
# during evaluation and the inner nodes are below it before CLK falls
proc check {figures vdd} {
    set faults {}
    if {[dict get $figures stray_v] > 0.1 * $vdd} {
        lappend faults "low rail [format %.3f [dict get $figures stray_v]] V"
    }
    if {[dict get $figures residual_v] > 0.1 * $vdd} {
        lappend faults "inner node [format %.3f [dict get $figures residual_v]] V"
    }
    return [expr {[llength $faults] ? [join $faults {, }] : "ok"}]
}

# Keep the try that spreads least in fC with A late, among those that pass the
# check, keep the other arrivals within the limit, are at most the margin
# slower than the gate as drawn and keep to the drawable widths
# The spread is compared in fC, not in percent, because a wider device lowers
# the percentage with charge that does not depend on the data.
proc choose {table} {
    global tries limit_pct delay_margin_ps drawable
    set base [dict get $table base]
    set kept ""
    dict for {name changes} $tries {
        set figures [dict get $table $name]
        set fit [expr {[dict get $figures check] eq "ok"
            && [dict get $figures ned_together_pct] <= $limit_pct
            && [dict get $figures ned_b_late_pct] <= $limit_pct}]
        foreach arrival {together a_late} {
            if {[dict get $figures delay_${arrival}_ps] > [dict get $base delay_${arrival}_ps] + $delay_margin_ps} {
                set fit 0
            }
        }
        dict for {change range} $drawable {
            lassign $range low high
            if {[dict exists $changes $change]
                    && ([dict get $changes $change] < $low || [dict get $changes $change] > $high)} {
                set fit 0
            }
        }
        if {$fit && ($kept eq "" || [dict get $figures spread_a_late_fc] < [dict get $table $kept spread_a_late_fc])} {
            set kept $name
        }
    }
    if {$kept eq ""} {
        fail "no try passes the check and stays within $limit_pct % together and with B late"
    }
    return $kept
}

# Figures of one simulated try
proc try_figures {folder corner {charge_only 0}} {
    global build_dir
    set dir [file join $build_dir $folder]
    set figures [charge_figures $dir]
    if {!$charge_only} {
        set figures [dict merge $figures [delay_figures $dir] [capacitance_figures $dir]]
        dict set figures check [check $figures [dict get $gate_charge::corners $corner vdd]]
    }
    return $figures
}

proc table_head {} {
    format "%-18s %8s %8s %8s %6s %9s %7s %7s %7s %7s %6s %6s %6s  %s" try together b_late a_late a_fc \
        late_fall clk_ps b_ps a_ps mean_fc n1_ff n2_ff res_mv check
}

proc table_line {name figures} {
    format "%-18s %8.3f %8.3f %8.3f %6.3f %9.3f %7.1f %7.1f %7.1f %7.2f %6.3f %6.3f %6.1f  %s" $name \
        [dict get $figures ned_together_pct] [dict get $figures ned_b_late_pct] \
        [dict get $figures ned_a_late_pct] [dict get $figures spread_a_late_fc] \
        [dict get $figures ned_late_fall_pct] \
        [dict get $figures delay_together_ps] [dict get $figures delay_b_late_ps] \
        [dict get $figures delay_a_late_ps] [dict get $figures mean_fc] \
        [dict get $figures c_n1_ff] [dict get $figures c_n2_ff] \
        [expr {1e3 * [dict get $figures residual_v]}] [dict get $figures check]
}

proc skew_ps {skew} {
    expr {round($skew * 1000)}
}

# Largest skew of the sweep up to which the spread stays within the limit,
# or none when the pairs together already exceed it
proc aligned_ps {together sweep key} {
    global limit_pct
    if {$together > $limit_pct} {
        return none
    }
    set within 0
    foreach {skew figures} $sweep {
        if {[dict get $figures $key] > $limit_pct} {
            break
        }
        set within [skew_ps $skew]
    }
    return $within
}

# run the study unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # name the inputs as they are read, since commits made during the run
    # do not reach it
    set description [read_description]
    set revision [input_revision]

    # simulate every try at ss
    progress "writing [dict size $tries] tries into $build_dir"
    set jobs {}
    dict for {name changes} $tries {
        lappend jobs {*}[prepare_try ss_$name ss $description $changes]
    }
    simulate_all $jobs
    set table {}
    dict for {name changes} $tries {
        dict set table $name [try_figures ss_$name ss]
        progress [format "%s: ned_a_late_pct = %.3f" $name [dict get $table $name ned_a_late_pct]]
    }
    set kept [choose $table]
    progress "kept: $kept"

    # simulate the gate as drawn and the kept try at tt, and sweep their skew at ss
    set names [lsort -unique [list base $kept]]
    set jobs {}
    foreach name $names {
        lappend jobs {*}[prepare_try tt_$name tt $description [dict get $tries $name]]
        foreach skew $skews {
            set gate_charge::late $skew
            lappend jobs {*}[prepare_try ss_${name}_skew[skew_ps $skew] ss $description [dict get $tries $name] 1]
        }
    }
    set gate_charge::late 0.2
    simulate_all $jobs
    set typical {}
    set sweeps {}
    foreach name $names {
        dict set typical $name [try_figures tt_$name tt]
        foreach skew $skews {
            dict set sweeps $name $skew [try_figures ss_${name}_skew[skew_ps $skew] ss 1]
        }
    }

    # print the report and keep it
    set lines {}
    lappend lines "* AND with a late A input: tclsh benches/late_a/run.tcl, inputs at $revision"
    lappend lines "* $cell schematic on the gate charge bench, one gate input on each output rail"
    lappend lines "* ss is mos_ss 1.08 V 125 C, tt is mos_tt 1.2 V 25 C, a late pair arrives 200 ps after the other"
    lappend lines "* spreads in %, a_fc the spread with A late in fC, late_fall with the inputs falling"
    lappend lines "* after CLK, worst delays in ps from CLK with the pairs together and from the late rail"
    lappend lines "* otherwise, mean charge in fC, N1 and N2 in fF at 0.6 V with the inputs low, res_mv"
    lappend lines "* the highest inner node before CLK falls"
    lappend lines ""
    lappend lines "# tries at ss" [table_head]
    dict for {name changes} $tries {
        lappend lines [table_line $name [dict get $table $name]]
    }
    lappend lines "" "# tt" [table_head]
    dict for {name figures} $typical {
        lappend lines [table_line $name $figures]
    }
    lappend lines "" "# skew at ss, A leading (b_late) and lagging (a_late)"
    lappend lines [format "%-18s %8s %8s %8s" try skew_ps b_late a_late]
    dict for {name sweep} $sweeps {
        set together [dict get $table $name ned_together_pct]
        lappend lines [format "%-18s %8d %8.3f %8.3f" $name 0 $together $together]
        dict for {skew figures} $sweep {
            lappend lines [format "%-18s %8d %8.3f %8.3f" $name [skew_ps $skew] \
                [dict get $figures ned_b_late_pct] [dict get $figures ned_a_late_pct]]
        }
    }
    lappend lines "" "kept = $kept" "kept_changes = [describe [dict get $tries $kept]]"
    dict for {name sweep} $sweeps {
        set together [dict get $table $name ned_together_pct]
        lappend lines "aligned_lead_ps_$name = [aligned_ps $together $sweep ned_b_late_pct]"
        lappend lines "aligned_lag_ps_$name = [aligned_ps $together $sweep ned_a_late_pct]"
    }
    set report [join $lines \n]\n
    puts -nonewline $report
    fileutil::writeFile [file join $bench_dir results.txt] $report
}
