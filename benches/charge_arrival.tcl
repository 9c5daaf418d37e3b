#!/usr/bin/env tclsh
# Sbox-4 macro charge with early and late ports

package require Tcl 8.6
package require fileutil

namespace eval charge_arrival {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root benches charge.tcl]
    variable shift_ps 100
}

proc charge_arrival::progress {text} {
    puts stderr $text
    flush stderr
}

# Runs by name with the bench's arrival: the ports together, then each X
# pair early and late
proc charge_arrival::arrivals {} {
    variable shift_ps
    set arrivals [dict create together together]
    foreach port $timing::ports {
        set pin [string toupper $port]
        dict set arrivals ${port}_early $pin:-$shift_ps
        dict set arrivals ${port}_late $pin:$shift_ps
    }
    return $arrivals
}

# Figures of one run from its report, and the outputs that did not rise
proc charge_arrival::read_report {name path} {
    if {![file isfile $path]} {
        error "$name: no report $path"
    }
    set text [fileutil::cat $path]
    set figures {}
    foreach figure {ned_pct nsd_pct mean_fc} {
        set found [regexp -all -inline -line "^$figure = (.*)\$" $text]
        if {[llength $found] != 2} {
            error "$name: [expr {[llength $found] / 2}] lines '$figure = ' in $path, expected one"
        }
        set value [string trim [lindex $found 1]]
        if {![sizing_extracted::is_number $value]} {
            error "$name: $figure is not a number in $path: '$value'"
        }
        dict set figures $figure $value
    }
    if {[regexp -line {^# every output rose in every cycle$} $text]} {
        dict set figures silent 0
    } elseif {[regexp -line {^# (\d+) outputs did not rise$} $text -> count]} {
        dict set figures silent $count
    } else {
        error "$name: $path does not say whether every output rose"
    }
    return $figures
}

# Arrival with the highest ned_pct and its value, the first of equal ones
proc charge_arrival::worst {figures} {
    set worst ""
    dict for {name values} $figures {
        set ned [dict get $values ned_pct]
        if {$worst eq "" || $ned > $highest} {
            set worst $name
            set highest $ned
        }
    }
    if {$worst eq ""} {
        error "no arrival runs to compare"
    }
    return [list $worst $highest]
}

# Shell job of one run, its report and progress kept in its folder
proc charge_arrival::script {corner arrival netlist extracted run} {
    variable bench
    set words [list [info nameofexecutable] $bench -corner $corner -arrival $arrival \
        -netlist $netlist -extracted $extracted -dir $run]
    set command [join [lmap word $words {string cat ' $word '}]]
    return "exec $command > '[file join $run report.txt]' 2> '[file join $run progress.txt]'"
}

# Last line that a failed run printed, else the pool's message
proc charge_arrival::reason {run message} {
    set path [file join $run progress.txt]
    if {[file isfile $path]} {
        set lines [lsearch -all -inline -not -exact [split [fileutil::cat $path] \n] ""]
        if {[llength $lines]} {
            return [lindex $lines end]
        }
    }
    return $message
}

# Figures of every run by name, after refusing the whole set if one failed
proc charge_arrival::collect {dir failures} {
    set names [dict keys [arrivals]]
    if {[llength $failures]} {
        set messages {}
        foreach failure $failures {
            regexp {^(\S+) \((.*)\)$} $failure -> name message
            dict set messages $name $message
        }
        set reasons {}
        foreach name $names {
            if {[dict exists $messages $name]} {
                lappend reasons "$name: [reason [file join $dir $name] [dict get $messages $name]]"
            }
        }
        error "[llength $failures] of [llength $names] arrival runs failed, see their progress.txt in $dir\n[join $reasons \n]"
    }
    set figures {}
    foreach name $names {
        dict set figures $name [read_report $name [file join $dir $name report.txt]]
    }
    return $figures
}

# Comment lines of the report
proc charge_arrival::conditions {corner netlist dir} {
    variable shift_ps
    set cell $timing::cell
    set vdd [dict get $gate_charge::corners $corner vdd]
    set temp [dict get $gate_charge::corners $corner temp]
    return [join [list \
        "# $cell from [timing::relative $netlist] at $corner, VDD $vdd V, $temp C" \
        "# the charge bench with the ports together and with each X pair $shift_ps ps early and $shift_ps ps late, nine runs" \
        "# a moved pair's driver is clocked from a buffer and sources of its own, moved by the same time" \
        "# each run's figures from its report in [timing::relative $dir], silent the outputs that did not rise"] \n]
}

proc charge_arrival::main {argv} {
    variable root
    set usage "usage: charge_arrival.tcl -corner tt|ss ?-netlist FILE? ?-dir DIR?"
    set corner ""
    set netlist ""
    set dir ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {-corner -netlist -dir} || ![llength $argv]} {
            error $usage
        }
        set argv [lassign $argv value]
        set [string range $word 1 end] $value
    }
    if {$corner eq ""} {
        error $usage
    }
    if {![dict exists $gate_charge::corners $corner]} {
        error "unknown corner '$corner', expected one of [join [dict keys $gate_charge::corners] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {$netlist eq ""} {
        set netlist [file join $root build extracted $timing::cell.spice]
    }
    if {$dir eq ""} {
        set dir [file join $root build charge_arrival $corner]
    }
    set dir [file normalize $dir]

    # Copy the netlists first, because an extraction during the runs would
    # otherwise give the runs different circuits.
    timing::macro_ports $netlist
    set copies [file join $dir netlists]
    file mkdir $copies
    file copy -force $netlist [file join $copies $timing::cell.spice]
    dict for {name helper} [timing::helpers] {
        file copy -force [lindex $helper 0] [file join $copies $name.spice]
    }

    # run the nine arrivals
    set jobs {}
    dict for {name arrival} [arrivals] {
        set run [file join $dir $name]
        file mkdir $run
        file delete [file join $run report.txt] [file join $run progress.txt]
        lappend jobs $name [script $corner $arrival [file join $copies $timing::cell.spice] $copies $run]
    }
    progress "$timing::cell at $corner, [llength [dict keys [arrivals]]] arrivals in $dir"
    set start [clock seconds]
    set figures [collect $dir [gate_charge::pool $jobs]]
    progress "the arrivals took [expr {[clock seconds] - $start}] s"

    # report
    lassign [worst $figures] worst highest
    puts [conditions $corner $netlist $dir]
    puts [format "%-10s %8s %8s %9s %6s" arrival ned_pct nsd_pct mean_fc silent]
    dict for {name values} $figures {
        dict with values {
            puts [format "%-10s %8s %8s %9s %6s" $name $ned_pct $nsd_pct $mean_fc $silent]
        }
    }
    puts "worst_ned_pct = $highest"
    puts "worst_arrival = $worst"
}

source [file join $charge_arrival::root benches charge.tcl]

# run unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {charge_arrival::main $argv} message]} {
        puts stderr "charge_arrival: $message"
        exit 1
    }
}
