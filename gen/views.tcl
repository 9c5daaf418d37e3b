# Cell view generator

package require Tcl 8.6

namespace eval views {
    variable kit ihp-sg13g2
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable roles {precharge cross equaliser footer inverter dpdn}
    variable minimum_w 0.15
    variable minimum_l 0.13
    variable generator gen/views.tcl
    variable nesting 0
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the table point of each Liberty template whose delays go into the
    # Verilog specify block: input slew in ns and output load in pF
    variable specify_points {delay_gate {0.1 0.01} delay_driver {0.1 0.1} delay_macro {0.05 0.005}}
}

source [file join $views::root char libread.tcl]

# Read one description into a dict
proc views::read_cell {path} {
    if {![file isfile $path]} {
        error "$path: no such circuit description"
    }
    set cell [dict create path $path kit "" name "" about "" ports {} inputs {} \
        outputs {} supplies {} grounds {} functions {} devices {} instances {}]

    # keep the state of a macro whose instance this description is
    set outer {}
    foreach name {current folder depth place} {
        if {[info exists ::views::$name]} {
            dict set outer $name [set ::views::$name]
        }
    }

    set reader [interp create -safe]
    foreach command {kit cell ports input output supply ground function device instance include} {
        $reader alias $command views::command_$command $reader
    }
    set ::views::current $cell
    set ::views::folder [file dirname $path]
    set ::views::depth 0
    set code [catch {views::evaluate $reader $path} message options]
    interp delete $reader
    set cell $::views::current
    dict for {name value} $outer {
        set ::views::$name $value
    }
    if {$code} {
        return -code error -errorcode [dict get $options -errorcode] "$path: $message"
    }
    views::check $cell
    return $cell
}

proc views::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![info complete $text]} {
        error "unbalanced braces or quotes"
    }
    return $text
}

# Evaluate a description command by command, noting the line each starts on
proc views::evaluate {reader path} {
    set script ""
    set number 0
    foreach line [split [views::read_text $path] \n] {
        incr number
        if {$script eq ""} {
            set start $number
        }
        append script $line \n
        if {[info complete $script]} {
            set ::views::place [list $path $start]
            $reader eval $script
            set script ""
        }
    }
}

# Description commands
proc views::command_kit {reader name} {
    variable kit
    if {$name ne $kit} {
        error "kit '$name' is not supported, only '$kit'"
    }
    dict set ::views::current kit $name
}

# Leaf cells carry a drive and macros do not, which views::check holds each to
proc views::command_cell {reader name {about ""}} {
    if {![regexp {^fisbox_[a-z0-9]+(_[0-9]+)?$} $name]} {
        error "cell name '$name' is not of the form fisbox_FUNCTION_DRIVE, or fisbox_NAME for a macro"
    }
    dict set ::views::current name $name
    dict set ::views::current about $about
}

proc views::command_ports {reader args} {
    dict set ::views::current ports $args
}

proc views::command_input {reader args} {
    dict lappend ::views::current inputs {*}$args
}

proc views::command_output {reader args} {
    dict lappend ::views::current outputs {*}$args
}

proc views::command_supply {reader args} {
    dict lappend ::views::current supplies {*}$args
}

proc views::command_ground {reader args} {
    dict lappend ::views::current grounds {*}$args
}

proc views::command_function {reader pin expression} {
    if {[dict exists $::views::current functions $pin]} {
        error "function of $pin given twice"
    }
    dict set ::views::current functions $pin $expression
}

proc views::command_device {reader name role type w l nets} {
    variable models
    variable roles
    variable minimum_w
    variable minimum_l
    if {![dict exists $models $type]} {
        error "device $name: unknown type '$type'"
    }
    if {$role ni $roles} {
        error "device $name: unknown role '$role'"
    }
    foreach {label value minimum} [list W $w $minimum_w L $l $minimum_l] {
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || $value < $minimum} {
            error "device $name: $label = '$value' um is not a size of at least $minimum um"
        }
    }
    if {[llength $nets] != 4} {
        error "device $name: needs four nets (drain gate source bulk), got '$nets'"
    }
    foreach device [dict get $::views::current devices] {
        if {[dict get $device name] eq $name} {
            error "device $name given twice"
        }
    }
    lassign $::views::place file line
    dict lappend ::views::current devices [dict create name $name role $role type $type \
        w $w l $l nets $nets file $file line $line]
}

# Instance of a leaf cell of cells/, its ports connected by name
proc views::command_instance {reader name cell connections} {
    variable root
    variable nesting
    if {$nesting} {
        return -code error -errorcode {VIEWS NESTED} "instance $name: a macro cannot hold another macro"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "instance name '$name' is not a name of letters, digits and _"
    }
    foreach instance [dict get $::views::current instances] {
        if {[dict get $instance name] eq $name} {
            error "instance $name given twice"
        }
    }
    if {![regexp {^fisbox_[a-z0-9_]+$} $cell]} {
        error "instance $name: '$cell' is not a cell name of the form fisbox_NAME"
    }
    set path [file join $root cells $cell.tcl]
    if {![file isfile $path]} {
        error "instance $name: no circuit description cells/$cell.tcl"
    }

    # read the cell, which must not hold instances of its own
    incr nesting
    set code [catch {views::read_cell $path} description options]
    incr nesting -1
    if {$code} {
        if {[dict get $options -errorcode] eq {VIEWS NESTED}} {
            error "instance $name: $cell is a macro, and a macro cannot hold another macro"
        }
        if {[string first "$path: " $description] == 0} {
            set description "cells/$cell.tcl: [string range $description [string length "$path: "] end]"
        }
        error "instance $name: $description"
    }

    set kinds {}
    foreach key {inputs outputs supplies grounds} kind {input output supply ground} {
        foreach port [dict get $description $key] {
            dict set kinds $port $kind
        }
    }
    if {[llength $connections] % 2} {
        error "instance $name: needs PIN NET pairs, got '$connections'"
    }
    set connected {}
    foreach {port net} $connections {
        if {$port ni [dict get $description ports]} {
            error "instance $name: $cell has no port $port"
        }
        if {[dict exists $connected $port]} {
            error "instance $name: port $port of $cell is connected twice"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            error "instance $name: net '$net' on port $port is not a name of letters, digits and _"
        }
        dict set connected $port $net
    }
    set missing [lmap port [dict get $description ports] {
        if {[dict exists $connected $port]} continue
        set port
    }]
    if {[llength $missing] == 1} {
        error "instance $name: port $missing of $cell is not connected"
    } elseif {[llength $missing]} {
        error "instance $name: ports [join $missing {, }] of $cell are not connected"
    }

    lassign $::views::place file line
    dict lappend ::views::current instances [dict create name $name cell $cell \
        ports [dict get $description ports] kinds $kinds connections $connected \
        file $file line $line]
}

proc views::command_include {reader file} {
    if {[incr ::views::depth] > 4} {
        error "include nested too deep at $file"
    }
    set path [file join $::views::folder $file]
    if {![file isfile $path]} {
        error "include $file: no such file"
    }
    set outer [list $::views::folder $::views::place]
    set ::views::folder [file dirname $path]
    if {[catch {views::evaluate $reader $path} message]} {
        error "in $file: $message"
    }
    lassign $outer ::views::folder ::views::place
    incr ::views::depth -1
}

# Consistency of one description
proc views::check {cell} {
    set path [dict get $cell path]
    foreach key {kit name} {
        if {[dict get $cell $key] eq ""} {
            error "$path: no $key given"
        }
    }
    set name [dict get $cell name]
    set macro [expr {[llength [dict get $cell instances]] > 0}]
    if {$macro && [llength [dict get $cell devices]]} {
        error "$path: both devices and instances given, and a description has one or the other"
    }
    if {$macro && ![regexp {^fisbox_[a-z0-9]+$} $name]} {
        error "$path: macro name '$name' is not of the form fisbox_NAME"
    }
    if {!$macro && ![regexp {^fisbox_[a-z0-9]+_[0-9]+$} $name]} {
        error "$path: cell name '$name' is not of the form fisbox_FUNCTION_DRIVE"
    }
    if {[dict get $cell name] ne [file rootname [file tail $path]]} {
        error "$path: describes [dict get $cell name], not [file rootname [file tail $path]]"
    }
    set ports [dict get $cell ports]
    if {![llength $ports]} {
        error "$path: no ports given"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$path: a port is listed twice"
    }
    set declared [concat [dict get $cell inputs] [dict get $cell outputs] \
        [dict get $cell supplies] [dict get $cell grounds]]
    foreach port $ports {
        if {$port ni $declared} {
            error "$path: port $port has no direction"
        }
    }
    foreach port $declared {
        if {$port ni $ports} {
            error "$path: $port is not a port"
        }
        if {[llength [lsearch -all -exact $declared $port]] > 1} {
            error "$path: port $port is given more than one direction"
        }
    }
    if {$macro && [dict size [dict get $cell functions]]} {
        error "$path: function of [lindex [dict keys [dict get $cell functions]] 0] given,\
            but a macro takes its function from its instances"
    }
    foreach output [dict get $cell outputs] {
        if {!$macro && ![dict exists $cell functions $output]} {
            error "$path: output $output has no function"
        }
    }
    dict for {pin expression} [dict get $cell functions] {
        if {$pin ni [dict get $cell outputs]} {
            error "$path: function given for $pin, which is not an output"
        }
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
            if {$name ni [dict get $cell inputs]} {
                error "$path: function of $pin names $name, which is not an input"
            }
        }
        if {![regexp {^[A-Za-z0-9_ ()&|!]+$} $expression]} {
            error "$path: function of $pin has a character other than names, ( ) & | !"
        }
        set probe [regsub -all {[A-Za-z_][A-Za-z0-9_]*} \
            [string map {& " && " | " || "} $expression] 0]
        if {[catch {expr $probe}]} {
            error "$path: function of $pin is not a well-formed expression"
        }
    }
    set nets {}
    foreach device [dict get $cell devices] {
        lappend nets {*}[dict get $device nets]
    }
    foreach port $ports {
        if {[llength [dict get $cell devices]] && $port ni $nets} {
            error "$path: port $port reaches no device"
        }
    }

    # Refuse a net that only one terminal reaches, most often a misspelt name
    set terminals {}
    foreach device [dict get $cell devices] {
        foreach terminal {drain gate source bulk} net [dict get $device nets] {
            dict lappend terminals $net [list $device $terminal]
        }
    }
    dict for {net reached} $terminals {
        if {[llength $reached] == 1 && $net ni $ports} {
            lassign [lindex $reached 0] device terminal
            set where [views::where $path $device]
            error "$path: $where: net $net has a single terminal,\
                the $terminal of [dict get $device name]"
        }
    }
    if {$macro} {
        views::check_instances $cell
    }
    return $cell
}

# Place of a device or instance for a message
proc views::where {path item} {
    set where "line [dict get $item line]"
    if {[dict get $item file] ne $path} {
        set where "in [dict get $item file], $where"
    }
    return $where
}

# Connections of a macro: every port used, inputs driven from outside only,
# every other net driven exactly once and loaded, supplies on supply ports
proc views::check_instances {cell} {
    set path [dict get $cell path]
    set ports [dict get $cell ports]
    set kinds {}
    foreach key {inputs outputs supplies grounds} kind {input output supply ground} {
        foreach port [dict get $cell $key] {
            dict set kinds $port $kind
        }
    }

    # collect the pins on each net, refusing a supply pin off its rail
    set pins {}
    foreach instance [dict get $cell instances] {
        set name [dict get $instance name]
        set where [views::where $path $instance]
        dict for {port net} [dict get $instance connections] {
            set kind [dict get $instance kinds $port]
            set rail ""
            if {[dict exists $kinds $net]} {
                set rail [dict get $kinds $net]
            }
            if {$kind in {supply ground} && $rail ne $kind} {
                error "$path: $where: instance $name: $kind $port is on $net, which is not a $kind port"
            }
            if {$kind in {input output} && $rail in {supply ground}} {
                error "$path: $where: instance $name: $kind $port is on the $rail $net"
            }
            dict lappend pins $net [list $name $port $kind $where]
        }
    }

    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "$path: port $port reaches no instance"
        }
    }

    # one driver for every net but the inputs, which are driven from outside
    dict for {net reached} $pins {
        set drivers [lmap pin $reached {
            if {[lindex $pin 2] ne "output"} continue
            string cat [lindex $pin 1] " of " [lindex $pin 0]
        }]
        set loads [lsearch -all -index 2 -exact $reached input]
        set kind internal
        if {[dict exists $kinds $net]} {
            set kind [dict get $kinds $net]
        }
        switch $kind {
            input {
                if {[llength $drivers]} {
                    error "$path: input $net is driven by [lindex $drivers 0]"
                }
            }
            output {
                if {![llength $drivers]} {
                    error "$path: output $net is not driven"
                }
            }
            internal {
                set where [lindex $reached 0 3]
                if {![llength $drivers]} {
                    set first [lindex $reached 0]
                    error "$path: $where: net $net is driven by no instance,\
                        and reaches [lindex $first 1] of [lindex $first 0]"
                }
                if {![llength $loads]} {
                    error "$path: $where: net $net reaches no input, only [lindex $drivers 0]"
                }
            }
        }
        if {[llength $drivers] > 1} {
            error "$path: net $net is driven by [join $drivers { and }]"
        }
    }
}

proc views::header {cell comment} {
    variable generator
    set name [dict get $cell name]
    set lines [list "$name: [dict get $cell about]" \
        "Generated by $generator from [views::relative [dict get $cell path]]. Do not edit."]
    return [join [lmap line $lines {string cat $comment " " $line}] \n]
}

# Name a file by its path from the repository root
proc views::relative {path} {
    variable root
    set full [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $full 0 [llength $base]-1] ne $base} {
        return [file normalize $path]
    }
    return [file join {*}[lrange $full [llength $base] end]]
}

# SPICE schematic, the kit's device names
proc views::spice {cell} {
    variable models
    set lines [list [views::header $cell *]]
    lappend lines ".subckt [dict get $cell name] [dict get $cell ports]"
    foreach device [dict get $cell devices] {
        set model [dict get $models [dict get $device type]]
        lappend lines [format "X%s %s %s w=%su l=%su ng=1" [dict get $device name] \
            [join [dict get $device nets]] $model [dict get $device w] [dict get $device l]]
    }
    foreach instance [dict get $cell instances] {
        set nets [lmap port [dict get $instance ports] {dict get $instance connections $port}]
        lappend lines "X[dict get $instance name] [join $nets] [dict get $instance cell]"
    }
    lappend lines ".ends [dict get $cell name]"
    return [join $lines \n]\n
}

# Path delays of one cell from a Liberty: a list of {related output rise
# fall note} in ns, fall "" where the arc has no fall table, each at the
# stated point of its template
proc views::delays {library name} {
    variable specify_points
    set groups [libread::children $library cell $name]
    if {[llength $groups] != 1} {
        error "[llength $groups] cells $name in the Liberty"
    }
    set result [list]
    foreach pin [libread::children [lindex $groups 0] pin] {
        foreach timing [libread::children $pin timing] {
            set related [libread::attr $timing related_pin]
            set values [list]
            set points [list]
            foreach kind {cell_rise cell_fall} {
                set tables [libread::children $timing $kind]
                if {![llength $tables]} {
                    lappend values ""
                    continue
                }
                set template [lindex [dict get [lindex $tables 0] args] 0]
                if {![dict exists $specify_points $template]} {
                    error "$name: no specify point for template '$template'"
                }
                lassign [dict get $specify_points $template] slew load
                set table [libread::table $library [lindex $tables 0]]
                if {[lsearch -real [lindex $table 0] $slew] < 0 || [lsearch -real [lindex $table 1] $load] < 0} {
                    error "$name: the specify point $slew ns, $load pF is not a point of the $kind table of $related to [lindex [dict get $pin args] 0]"
                }
                lappend values [format %.4f [libread::lookup $table $slew $load]]
                lappend points "$slew ns, $load pF"
            }
            if {[lindex $values 0] eq ""} {
                error "$name: the arc of $related to [lindex [dict get $pin args] 0] has no cell_rise"
            }
            lappend result [list $related [lindex [dict get $pin args] 0] {*}$values [lindex $points 0]]
        }
    }
    return $result
}

# Functional Verilog model, with a specify block when delays are given
proc views::verilog {cell {delays {}} {liberty ""}} {
    set name [dict get $cell name]
    set signals [concat [dict get $cell outputs] [dict get $cell inputs]]
    set instances [dict get $cell instances]
    set lines [list [views::header $cell //]]
    if {[llength $delays]} {
        lappend lines "// Path delays from [views::relative $liberty] at the table point named on each line."
        if {[llength $instances]} {
            lappend lines "// The instances' models keep their own delays as well."
        }
    } elseif {$liberty ne "" && [llength $instances]} {
        lappend lines "// No specify block: [views::relative $liberty] holds no $name, so the delays are the instances' own."
    }
    lappend lines ""

    # a macro reads its cells' models from their own views, which sit beside it
    set used {}
    foreach instance $instances {
        if {[dict get $instance cell] ni $used} {
            lappend used [dict get $instance cell]
        }
    }
    foreach model $used {
        lappend lines "`include \"$model.v\""
    }
    if {[llength $used]} {
        lappend lines ""
    }
    lappend lines "`timescale 1ns/10ps" "`celldefine"
    lappend lines "module $name ([join $signals {, }]);"
    if {[llength [dict get $cell outputs]]} {
        lappend lines "  output [join [dict get $cell outputs] {, }];"
    }
    if {[llength [dict get $cell inputs]]} {
        lappend lines "  input [join [dict get $cell inputs] {, }];"
    }
    dict for {pin expression} [dict get $cell functions] {
        lappend lines "  assign $pin = [string map {! ~} $expression];"
    }

    # instances by named ports, leaving out the supplies as the cells' models do
    set wires {}
    foreach instance $instances {
        dict for {port net} [dict get $instance connections] {
            if {$net ni $signals && $net ni $wires && [dict get $instance kinds $port] in {input output}} {
                lappend wires $net
            }
        }
    }
    if {[llength $wires]} {
        lappend lines "  wire [join [lsort -dictionary $wires] {, }];"
    }
    foreach instance $instances {
        set connections {}
        foreach port [dict get $instance ports] {
            if {[dict get $instance kinds $port] in {input output}} {
                lappend connections ".$port\([dict get $instance connections $port]\)"
            }
        }
        lappend lines "  [dict get $instance cell] [dict get $instance name] ([join $connections {, }]);"
    }
    if {[llength $delays]} {
        lappend lines "  specify"
        foreach delay $delays {
            lassign $delay related output rise fall point
            if {$fall eq ""} {
                lappend lines "    ($related => $output) = $rise; // rise only, at $point"
            } else {
                lappend lines "    ($related => $output) = ($rise, $fall); // rise, fall at $point"
            }
        }
        lappend lines "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

proc views::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc views::main {arguments} {
    set out .
    set libertys {}
    while {[lindex $arguments 0] in {-out -liberty}} {
        if {[llength $arguments] < 2} {
            error "[lindex $arguments 0] needs a value"
        }
        if {[lindex $arguments 0] eq "-out"} {
            set out [lindex $arguments 1]
        } else {
            lappend libertys [lindex $arguments 1]
        }
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments]} {
        error "usage: tclsh gen/views.tcl ?-out DIR? ?-liberty TYPICAL.lib ...? cells/CELL.tcl ..."
    }
    # every typical Liberty, parsed: the library's and each macro's own
    set libraries {}
    foreach liberty $libertys {
        if {![file isfile $liberty]} {
            error "$liberty: no such Liberty file"
        }
        set channel [open $liberty r]
        set text [read $channel]
        close $channel
        if {[catch {libread::parse $text} library]} {
            error "$liberty: $library"
        }
        lappend libraries $liberty $library
    }
    foreach path $arguments {
        set cell [views::read_cell $path]
        set name [dict get $cell name]
        set delays {}
        set macro [expr {[llength [dict get $cell instances]] > 0}]

        # the Liberty that holds the cell; a row cell is looked up in the
        # first, and a macro that none holds keeps its instances' delays
        set holders {}
        foreach {liberty library} $libraries {
            if {[llength [libread::children $library cell $name]]} {
                lappend holders $liberty $library
            }
        }
        if {[llength $holders] > 2} {
            error "$name is in more than one Liberty: [join [lmap {path parsed} $holders {set path}] {, }]"
        }
        if {![llength $holders] && [llength $libraries]} {
            set holders [lrange $libraries 0 1]
        }
        lassign $holders liberty library
        set uncharacterised [expr {$macro && $library ne ""
            && ![llength [libread::children $library cell $name]]}]
        if {$library ne "" && [llength [dict get $cell outputs]] && !$uncharacterised} {
            set delays [views::delays $library $name]
            if {![llength $delays]} {
                error "$liberty: no timing arc of $name"
            }
        }
        views::write [file join $out spice $name.spice] [views::spice $cell]
        views::write [file join $out verilog $name.v] [views::verilog $cell $delays $liberty]
        if {$macro} {
            puts "views: $name ([llength [dict get $cell instances]] instances)"
        } else {
            puts "views: $name ([llength [dict get $cell devices]] devices)"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {views::main $argv} message]} {
        puts stderr "views: $message"
        exit 1
    }
}
