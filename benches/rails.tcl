#!/usr/bin/env tclsh
# Dual-rail capacitance balance

package require Tcl 8.6

namespace eval rails {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $rails::root gen views.tcl]

proc rails::progress {text} {
    puts stderr "rails: $text"
    flush stderr
}

# Convert a SPICE capacitance to fF, or raise an error
proc rails::femtofarads {text} {
    set scales {t 1e27 g 1e24 meg 1e21 k 1e18 m 1e12 u 1e9 n 1e6 p 1e3 f 1.0}
    set number {([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?}

    # Allow a unit F after the scale only, because SPICE reads a lone F as femto
    if {![regexp -nocase "^(${number})(meg|\[tgkmunpf\])?f?\$" $text -> mantissa - - scale]} {
        error "bad capacitance \"$text\""
    }
    if {$scale eq ""} {
        set factor 1e15
    } else {
        set factor [dict get $scales [string tolower $scale]]
    }
    return [expr {double($mantissa) * $factor}]
}

# Join continuation lines and drop comments, keeping the first line number
proc rails::cards {text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        regsub {\s[$;].*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "line $number: continuation with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Record the nets a card touches, keeping the first spelling of each
proc rails::note {nets} {
    variable spelling
    foreach net $nets {
        set key [string tolower $net]
        if {![dict exists $spelling $key]} {
            dict set spelling $key $net
        }
    }
}

# Read a flat netlist into a table of capacitance per net pair
proc rails::read_netlist {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read netlist \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Key every net by its lower-case name because SPICE ignores case
    variable spelling {}
    set coupling {}
    set count 0
    set subcircuits 0
    set subcircuit ""
    foreach card [cards $text] {
        lassign $card number line
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]

        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            incr subcircuits
            if {$subcircuits > 1} {
                error "line $number: more than one subcircuit in \"$path\", expected a flat netlist"
            }
            set subcircuit [lindex $fields 1]
            note [lsearch -all -inline -not [lrange $fields 2 end] *=*]
            continue
        }
        if {[string tolower [lindex $fields 0]] in {.include .inc .lib}} {
            error "line $number: [lindex $fields 0] is not followed, expected a flat netlist"
        }
        if {$kind eq "."} {
            continue
        }

        # Note the nets of other devices, which end with a model or value
        if {$kind ne "c"} {
            note [lrange [lsearch -all -inline -not $fields *=*] 1 end-1]
            continue
        }

        if {[llength $fields] != 4} {
            error "line $number: cannot parse capacitor \"$line\", expected NAME NET NET VALUE"
        }
        lassign $fields name first second value
        if {[catch {femtofarads $value} farads]} {
            error "line $number: $farads in capacitor [lindex $fields 0]"
        }
        set a [string tolower $first]
        set b [string tolower $second]
        if {$a eq $b} {
            error "line $number: capacitor $name connects net $first to itself"
        }
        note [list $first $second]

        # Sum parallel capacitors, whichever way round they are written
        foreach {from to} [list $a $b $b $a] {
            set sum [expr {[dict exists $coupling $from $to] ? [dict get $coupling $from $to] : 0.0}]
            dict set coupling $from $to [expr {$sum + $farads}]
        }
        incr count
    }
    progress "read $count capacitors on [dict size $coupling] nets from $path"
    return [dict create coupling $coupling spelling $spelling subcircuit $subcircuit]
}

# Split P/N into its two rails
proc rails::parse_pair {text} {
    set rails [split $text /]
    if {[llength $rails] != 2 || [lindex $rails 0] eq "" || [lindex $rails 1] eq ""} {
        error "bad pair \"$text\", expected P/N such as Q/Q_N"
    }
    if {[string equal -nocase {*}$rails]} {
        error "bad pair \"$text\", the two rails are the same net"
    }
    return $rails
}

# Compare the two rails of one pair
# Differences are absolute, so the heavier rail may be either one
proc rails::balance {netlist pair} {
    lassign [parse_pair $pair] positive negative
    set coupling [dict get $netlist coupling]
    foreach rail [list $positive $negative] {
        set key [string tolower $rail]
        if {![dict exists $netlist spelling $key]} {
            error "rail $rail of pair $pair is not in the netlist"
        }
        if {![dict exists $coupling $key]} {
            error "rail $rail of pair $pair has no capacitors in the netlist"
        }
    }
    set p_row [dict get $coupling [string tolower $positive]]
    set n_row [dict get $coupling [string tolower $negative]]

    set total_p [tcl::mathop::+ 0.0 {*}[dict values $p_row]]
    set total_n [tcl::mathop::+ 0.0 {*}[dict values $n_row]]

    # Take the other nets in name order so ties resolve the same way every run
    set others [lsort -unique [concat [dict keys $p_row] [dict keys $n_row]]]
    set others [lsearch -all -inline -not -exact $others [string tolower $positive]]
    set others [lsearch -all -inline -not -exact $others [string tolower $negative]]
    set worst_delta 0.0
    set worst_net none
    set first 1
    foreach net $others {
        set to_p [expr {[dict exists $p_row $net] ? [dict get $p_row $net] : 0.0}]
        set to_n [expr {[dict exists $n_row $net] ? [dict get $n_row $net] : 0.0}]
        set delta [expr {abs($to_p - $to_n)}]
        if {$first || $delta > $worst_delta} {
            set worst_delta $delta
            set worst_net [dict get $netlist spelling $net]
            set first 0
        }
    }

    return [dict create total_p $total_p total_n $total_n \
        delta [expr {abs($total_p - $total_n)}] \
        coupling_delta $worst_delta coupling_net $worst_net]
}

proc rails::figure {value} {
    return [format %.4f $value]
}

# List the pairs of a macro: its port pairs and the pairs between its gates
proc rails::macro_pairs {path} {
    set cell [views::read_cell $path]
    set name [dict get $cell name]
    if {![llength [dict get $cell instances]]} {
        error "$name is a cell of devices, not a macro of instances"
    }
    set ports [dict get $cell ports]

    # Collect the nets between instances
    set inner {}
    foreach instance [dict get $cell instances] {
        foreach net [dict values [dict get $instance connections]] {
            if {$net ni $ports && $net ni $inner} {
                lappend inner $net
            }
        }
    }

    # Pair each net with its _N rail, refusing a _N rail on its own
    set pairs {}
    foreach nets [list $ports $inner] {
        foreach net $nets {
            set true [regsub {_N$} $net {}]
            if {$true eq $net} {
                if {"${net}_N" in $nets} {
                    lappend pairs $net/${net}_N
                }
            } elseif {$true ni $nets} {
                error "rail $net of $name has no rail $true beside it"
            }
        }
    }
    if {![llength $pairs]} {
        error "$name has no dual-rail pair"
    }
    return [lsort -dictionary $pairs]
}

proc rails::usage {} {
    return "usage: tclsh benches/rails.tcl NETLIST PAIR... or tclsh benches/rails.tcl -macro NAME \[NETLIST\]"
}

proc rails::main {arguments} {
    variable root
    if {![llength $arguments]} {
        error [usage]
    }

    # Take a macro's pairs from its description, and its netlist from signoff or the build
    set macro ""
    if {[lindex $arguments 0] eq "-macro"} {
        if {[llength $arguments] < 2 || [llength $arguments] > 3} {
            error [usage]
        }
        lassign $arguments - macro path
        if {$path eq "" && [info exists ::env(SIGNOFF_NETLIST)]} {
            set path $::env(SIGNOFF_NETLIST)
        }
        if {$path eq ""} {
            set path [file join $root build extracted $macro.spice]
        }
        progress "reading the pairs of $macro"
        set pairs [macro_pairs [file join $root cells $macro.tcl]]
    } else {
        set pairs [lassign $arguments path]
        if {![llength $pairs]} {
            error "no pair given, expected at least one P/N such as Q/Q_N"
        }
    }

    # Check every pair argument before reading anything
    set seen {}
    foreach pair $pairs {
        foreach rail [parse_pair $pair] {
            set key [string tolower $rail]
            if {[dict exists $seen $key]} {
                error "rail $rail of pair $pair is given twice"
            }
            dict set seen $key 1
        }
    }

    progress "reading $path"
    set netlist [read_netlist $path]
    set subcircuit [dict get $netlist subcircuit]
    if {$macro ne "" && ![string equal -nocase $subcircuit $macro]} {
        if {$subcircuit eq ""} {
            error "netlist \"$path\" holds no subcircuit, expected $macro"
        }
        error "netlist \"$path\" holds subcircuit $subcircuit, expected $macro"
    }

    # Compare every pair before printing, so a missing rail leaves no partial report
    set results {}
    foreach pair $pairs {
        progress "comparing $pair"
        dict set results $pair [balance $netlist $pair]
    }

    # Report each pair, then the worst over all pairs
    set max_delta -1.0
    set max_coupling -1.0
    dict for {pair result} $results {
        dict with result {
            puts "$pair.total_p_ff = [figure $total_p]"
            puts "$pair.total_n_ff = [figure $total_n]"
            puts "$pair.delta_ff = [figure $delta]"
            puts "$pair.coupling_delta_ff = [figure $coupling_delta]"
            puts "$pair.coupling_net = $coupling_net"
        }
        if {[dict get $result delta] > $max_delta} {
            set max_delta [dict get $result delta]
            set worst_pair $pair
        }
        if {[dict get $result coupling_delta] > $max_coupling} {
            set max_coupling [dict get $result coupling_delta]
            set worst_coupling_pair $pair
            set worst_net [dict get $result coupling_net]
        }
    }
    # Summarise the command-line form
    if {$macro eq ""} {
        puts "max_delta_ff = [figure $max_delta]"
        puts "max_coupling_delta_ff = [figure $max_coupling]"
        puts "worst_pair = $worst_pair"
        puts "worst_net = $worst_net"
        return
    }

    # Name the worst pair and net on dotted lines, which signoff does not take for figures
    puts "max_delta_ff = [figure $max_delta]"
    puts "max_delta_ff.pair = $worst_pair"
    puts "max_coupling_delta_ff = [figure $max_coupling]"
    puts "max_coupling_delta_ff.pair = $worst_coupling_pair"
    puts "max_coupling_delta_ff.net = $worst_net"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rails::main $argv} message]} {
        puts stderr "rails: $message"
        exit 1
    }
}
