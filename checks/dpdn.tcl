#!/usr/bin/env tclsh
# SABL pull-down floating node check

package require Tcl 8.6

namespace eval dpdn {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
    variable phrase "floating DPDN node"
}

source [file join $dpdn::root gen views.tcl]
source [file join $dpdn::root benches rails.tcl]

proc dpdn::progress {text} {
    puts "dpdn: $text"
}

proc dpdn::counted {count noun} {
    if {$count == 1} {
        return "$count $noun"
    }
    return "$count ${noun}s"
}

# Read a flat netlist: its cell, its transistors and the spelling of its nets
proc dpdn::read_netlist {path} {
    variable models
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read netlist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Key nets by their lower-case names because SPICE ignores case
    set cell ""
    set ended 0
    set devices {}
    set spelling {}
    foreach card [rails::cards $text] {
        lassign $card number line
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set kind [string tolower $name]
        if {$ended} {
            error "line $number: '$line' follows .ends"
        }
        if {$kind eq ".subckt"} {
            if {$cell ne ""} {
                error "line $number: a second .subckt, expected a flat netlist"
            }
            if {[llength $fields] < 2} {
                error "line $number: .subckt without a name"
            }
            set cell [lindex $fields 1]
            continue
        }
        if {$cell eq ""} {
            error "line $number: '$line' comes before .subckt"
        }
        if {$kind eq ".ends"} {
            set ended 1
            continue
        }

        # Check capacitors for shape only
        if {[string index $kind 0] eq "c"} {
            set number_pattern {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[a-zA-Z]*$}
            if {[llength $fields] != 4 || ![regexp $number_pattern [lindex $fields 3]]} {
                error "line $number: cannot read capacitor '$line', expected NAME NET NET VALUE"
            }
            continue
        }
        if {[string index $kind 0] eq "r"} {
            error "line $number: resistor $name, expected an extraction with capacitors only"
        }
        if {[string index $kind 0] ne "x"} {
            error "line $number: cannot read '$line', expected a transistor (X) or a capacitor (C)"
        }

        # Split the nets and model from the parameters
        set positional {}
        set parameters {}
        foreach field $fields {
            if {[string first = $field] >= 0} {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $field]} {
                    error "line $number: bad parameter '$field' of $name"
                }
                lappend parameters $field
            } elseif {[llength $parameters]} {
                error "line $number: '$field' follows the parameters of $name"
            } else {
                lappend positional $field
            }
        }
        set model [string tolower [lindex $positional end]]
        if {![dict exists $models $model]} {
            error "line $number: $name is an instance of '[lindex $positional end]',\
                expected a flat netlist of [join [dict keys $models] { and }]"
        }
        if {[llength $positional] != 6} {
            error "line $number: $name needs drain, gate, source, bulk and model, got '$line'"
        }
        lassign $positional - drain gate source
        foreach net [list $drain $gate $source] {
            if {![dict exists $spelling [string tolower $net]]} {
                dict set spelling [string tolower $net] $net
            }
        }
        lappend devices [dict create name $name line $number type [dict get $models $model] \
            drain [string tolower $drain] gate [string tolower $gate] source [string tolower $source]]
    }

    if {$cell eq ""} {
        error "no .subckt"
    }
    if {!$ended} {
        error "no .ends, the netlist is cut short"
    }
    if {![llength $devices]} {
        error "no transistors in $cell"
    }
    return [dict create cell $cell devices $devices spelling $spelling]
}

# Read the description of a cell once
proc dpdn::description {name} {
    variable root
    variable descriptions
    if {![info exists descriptions($name)]} {
        set path [file join $root cells $name.tcl]
        if {![file isfile $path]} {
            error "no description cells/$name.tcl of $name"
        }
        set descriptions($name) [views::read_cell $path]
    }
    return $descriptions($name)
}

proc dpdn::sabl {description} {
    foreach device [dict get $description devices] {
        if {[dict get $device role] eq "dpdn"} {
            return 1
        }
    }
    return 0
}

# List the SABL gates of a cell, which is one or a macro of several
proc dpdn::gates {name} {
    set cell [description $name]
    if {[sabl $cell]} {
        set ports {}
        foreach port [dict get $cell ports] {
            dict set ports $port [string tolower $port]
        }
        return [list [dict create label $name cell $cell ports $ports prefix "" instance 0]]
    }

    # Name inner nets as the extraction flattens them, x<instance>_<net>
    set gates {}
    foreach instance [dict get $cell instances] {
        set leaf [description [dict get $instance cell]]
        if {![sabl $leaf]} {
            continue
        }
        set ports [dict map {port net} [dict get $instance connections] {string tolower $net}]
        set prefix x[string tolower [dict get $instance name]]_
        lappend gates [dict create label $name/[dict get $instance name] cell $leaf \
            ports $ports prefix $prefix instance 1]
    }
    if {![llength $gates]} {
        error "$name holds no SABL gate"
    }
    return $gates
}

# Name a description net as the netlist does
proc dpdn::image {gate net} {
    if {[dict exists $gate ports $net]} {
        return [dict get $gate ports $net]
    }
    return [dict get $gate prefix][string tolower $net]
}

# Collect the nets joined to the starting nets by devices gated by a high rail
proc dpdn::reached {devices high starts} {
    set reached {}
    foreach net $starts {
        dict set reached $net 1
    }
    set queue $starts
    while {[llength $queue]} {
        set queue [lassign $queue net]
        foreach device $devices {
            if {[dict get $device gate] ni $high} {
                continue
            }
            set drain [dict get $device drain]
            set source [dict get $device source]
            foreach {from to} [list $drain $source $source $drain] {
                if {$from eq $net && ![dict exists $reached $to]} {
                    dict set reached $to 1
                    lappend queue $to
                }
            }
        }
    }
    return [dict keys $reached]
}

# Spell a net as the netlist first did
proc dpdn::spelled {spelling net} {
    if {[dict exists $spelling $net]} {
        return [dict get $spelling $net]
    }
    return $net
}

# Trace one gate in every arrived input state
proc dpdn::check_gate {gate netlist} {
    set label [dict get $gate label]
    set cell [dict get $gate cell]
    set spelling [dict get $netlist spelling]

    # Sort the description's devices into the DPDN and the rest
    set nets {}
    set described {}
    set others {}
    foreach device [dict get $cell devices] {
        lassign [dict get $device nets] drain control source
        set key [list [image $gate $control] [lsort [list [image $gate $drain] [image $gate $source]]]]
        if {[dict get $device role] eq "dpdn"} {
            lappend nets [image $gate $drain] [image $gate $source]
            dict lappend described $key [dict get $device name]
        } else {
            lappend others $key
        }
    }
    set nets [lsort -unique $nets]
    set sides [list [image $gate N1] [image $gate N2]]
    foreach side {N1 N2} net $sides {
        if {$net ni $nets} {
            error "$label: no DPDN device of the description reaches $side"
        }
    }

    # Find N1 and N2 in the netlist
    set present {}
    foreach device [dict get $netlist devices] {
        foreach end {drain gate source} {
            dict set present [dict get $device $end] 1
        }
    }
    foreach side {N1 N2} net $sides {
        if {![dict exists $present $net]} {
            error "$label: $side ($net) is on no transistor of the netlist"
        }
    }

    # List the rails, each pair P with its P_N
    set inputs [dict get $cell inputs]
    set pairs [lmap input $inputs {
        if {"${input}_N" ni $inputs} continue
        set input
    }]
    if {![llength $pairs]} {
        error "$label: no input pair P, P_N in the description"
    }
    set rails {}
    foreach pair $pairs {
        foreach rail [list $pair ${pair}_N] {
            set net [image $gate $rail]
            if {[dict exists $rails $net]} {
                error "$label: rails [dict get $rails $net] and $rail are both on net $net"
            }
            dict set rails $net $rail
        }
    }

    # Take as DPDN every transistor on a DPDN net that is no other device of
    # the description. The sense amplifier's equaliser joins N1 to N2, and
    # matching it by its gate as well keeps it out.
    set picked {}
    set found {}
    foreach device [dict get $netlist devices] {
        set drain [dict get $device drain]
        set source [dict get $device source]
        set control [dict get $device gate]
        if {$drain ni $nets && $source ni $nets} {
            continue
        }
        set key [list $control [lsort [list $drain $source]]]
        if {$key in $others} {
            continue
        }
        set where "[dict get $device name] (line [dict get $device line])"
        if {[dict get $device type] ne "nmos"} {
            error "$label: $where is a PMOS on DPDN net [spelled $spelling $drain] or [spelled $spelling $source]"
        }
        if {![dict exists $rails $control]} {
            error "$label: DPDN device $where is gated by [spelled $spelling $control],\
                which is not an input rail ([join [dict values $rails]])"
        }
        if {[dict exists $described $key]} {
            dict set found $key 1
        }
        lappend picked $device
    }
    set ends {}
    foreach device $picked {
        lappend ends [dict get $device drain] [dict get $device source]
    }
    set ends [lsort -unique $ends]
    foreach side {N1 N2} net $sides {
        if {$net ni $ends} {
            error "$label: $side ($net) is on no DPDN device of the netlist"
        }
    }
    set inner [lmap net $ends {
        if {$net in $sides} continue
        set net
    }]
    set missing {}
    dict for {key names} $described {
        if {![dict exists $found $key]} {
            lappend missing {*}$names
        }
    }

    # Trace from N1 and N2 in each state, the first pair the most significant
    set findings {}
    set count [llength $pairs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set words {}
        set high {}
        set bit $count
        foreach pair $pairs {
            incr bit -1
            set value [expr {($code >> $bit) & 1}]
            lappend words $pair=$value
            lappend high [image $gate [expr {$value ? $pair : "${pair}_N"}]]
        }
        set state [join $words]
        if {[dict get $gate instance]} {
            append state " ([join [lmap net $high {spelled $spelling $net}]] high)"
        }
        set reached [reached $picked $high $sides]
        foreach net $inner {
            if {$net ni $reached} {
                lappend findings [list $label $state [spelled $spelling $net]]
            }
        }
    }

    return [dict create devices [llength $picked] nets [lmap net $ends {spelled $spelling $net}] \
        states [expr {1 << $count}] missing $missing findings $findings]
}

# Check every SABL gate of one netlist
proc dpdn::check_netlist {path} {
    if {[catch {
        set netlist [read_netlist $path]
        set name [dict get $netlist cell]
        progress "$path: $name, [llength [dict get $netlist devices]] transistors"
        set gates 0
        set states 0
        set findings {}
        foreach gate [gates $name] {
            set result [check_gate $gate $netlist]
            set text "[dict get $gate label]: [dict get $result devices] DPDN devices on\
                [join [dict get $result nets]], [dict get $result states] states"
            if {[llength [dict get $result missing]]} {
                append text ", description devices not in the netlist: [join [dict get $result missing]]"
            }
            progress $text
            incr gates
            incr states [dict get $result states]
            lappend findings {*}[dict get $result findings]
        }
    } message options]} {
        return -code error -errorcode [dict get $options -errorcode] "$path: $message"
    }
    return [dict create gates $gates states $states findings $findings]
}

proc dpdn::main {arguments} {
    variable phrase
    if {![llength $arguments]} {
        error "usage: tclsh checks/dpdn.tcl NETLIST..."
    }

    set gates 0
    set states 0
    set findings {}
    foreach path $arguments {
        set result [check_netlist $path]
        incr gates [dict get $result gates]
        incr states [dict get $result states]
        lappend findings {*}[dict get $result findings]
    }

    # Report each floating node, then the verdict
    foreach finding $findings {
        lassign $finding label state node
        puts "dpdn: $label $state: $phrase $node"
    }
    set scope "[counted $gates gate] of [counted [llength $arguments] netlist]\
        over [counted $states state]"
    if {[llength $findings]} {
        puts "dpdn: FAIL, [counted [llength $findings] $phrase] in $scope"
    } else {
        puts "dpdn: PASS, no floating node in $scope"
    }
    return [llength $findings]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dpdn::main $argv} found]} {
        puts stderr "dpdn: $found"
        exit 2
    }
    exit [expr {$found > 0}]
}
