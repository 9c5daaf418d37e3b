# Characterisation decks and logs

package require Tcl 8.6

namespace eval deck {
    # transient options, as in the benches: the largest step is 5 ps
    variable max_step 5e-12
    variable options "method=gear reltol=1e-3"
}

proc deck::source_name {pin} {
    return v[string tolower $pin]
}

proc deck::pwl {points} {
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "a PWL needs time and value pairs, not '$points'"
    }
    set last -1
    foreach {time value} $points {
        if {$time <= $last} {
            error "PWL times must rise: $points"
        }
        set last $time
    }
    return [join [lmap item $points {format %.6g $item}] " "]
}

# The whole deck of one job
proc deck::text {title header netlist cell ports job} {
    variable options
    variable max_step
    set runs [dict get $job runs]
    if {![llength $runs]} {
        error "$title: no run"
    }
    set first [lindex $runs 0]
    set lines [list "* $title" $header ".include [file normalize $netlist]"]
    set nets [dict create]
    foreach pin $ports {
        dict set nets $pin [string tolower $pin]
    }
    dict set nets VDD vdd
    dict set nets VSS 0
    lappend lines [gate_charge::instance dut $cell $ports $nets]
    lappend lines "vvdd vdd 0 [dict get $job vdd]"
    dict for {pin points} [dict get $first sources] {
        lappend lines "[source_name $pin] [string tolower $pin] 0 pwl([pwl $points])"
    }
    dict for {pin value} [dict get $first loads] {
        lappend lines "c[string tolower $pin] [string tolower $pin] 0 [format %.6g $value]"
    }
    lappend lines ".option $options" ".control"
    foreach run $runs {
        if {[dict keys [dict get $run sources]] ne [dict keys [dict get $first sources]]} {
            error "$title: run [dict get $run label] drives other pins than the first run"
        }
        lappend lines "* [dict get $run label]"
        dict for {pin points} [dict get $run sources] {
            lappend lines "alter @[source_name $pin]\[pwl\] = \[ [pwl $points] \]"
        }
        dict for {pin value} [dict get $run loads] {
            lappend lines "alter c[string tolower $pin] = [format %.6g $value]"
        }
        set step [expr {[dict exists $run step] ? [dict get $run step] : $max_step}]
        lappend lines [format "tran %.6g %.6g 0 %.6g" [expr {$step / 5.0}] [dict get $run stop] $step]
        foreach measure [dict get $run measures] {
            lappend lines "meas tran $measure"
        }
        lappend lines "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Names of the measures of a job
proc deck::names {job} {
    set names [list]
    foreach run [dict get $job runs] {
        foreach measure [dict get $run measures] {
            lappend names [string tolower [lindex $measure 0]]
        }
    }
    return $names
}

# Values of one log: every measure of the job must be there, once, as a
# number; an aborted transient or an ngspice error fails
proc deck::read_log {text job title} {
    if {[regexp -line {Error: measure\s+(\S+).*} $text found name]} {
        error "$title: measure $name failed: '[string trim $found]'"
    }
    foreach pattern {{tran simulation\(s\) aborted} {Timestep too small} {doAnalyses:.*} \
            {[Ee]rror:.*} {no convergence.*}} {
        if {[regexp -line $pattern $text found]} {
            error "$title: ngspice did not finish: '[string trim $found]'"
        }
    }
    set expected [names $job]
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {[lsearch -exact $expected $name] < 0} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$title: measure $name is not a number: '[string trim $line]'"
        }
        if {[dict exists $values $name]} {
            error "$title: measure $name is printed twice"
        }
        dict set values $name $value
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "$title: no value for measure $name in the ngspice log"
        }
    }
    return $values
}
