# Cell view generator

package require Tcl 8.6

namespace eval views {
    variable kit ihp-sg13g2
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable roles {precharge cross equaliser footer inverter dpdn}
    variable minimum_w 0.15
    variable minimum_l 0.13
    variable generator gen/views.tcl
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the table point of each Liberty template whose delays go into the
    # Verilog specify block: input slew in ns and output load in pF
    variable specify_points {delay_gate {0.1 0.01} delay_driver {0.1 0.1}}
}

source [file join $views::root char libread.tcl]

# Read one description into a dict
proc views::read_cell {path} {
    if {![file isfile $path]} {
        error "$path: no such circuit description"
    }
    set cell [dict create path $path kit "" name "" about "" ports {} inputs {} \
        outputs {} supplies {} grounds {} functions {} devices {}]

    set reader [interp create -safe]
    foreach command {kit cell ports input output supply ground function device include} {
        $reader alias $command views::command_$command $reader
    }
    set ::views::current $cell
    set ::views::folder [file dirname $path]
    set ::views::depth 0
    set code [catch {views::evaluate $reader $path} message]
    interp delete $reader
    if {$code} {
        error "$path: $message"
    }
    set cell $::views::current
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

proc views::command_cell {reader name {about ""}} {
    if {![regexp {^fisbox_[a-z0-9]+_[0-9]+$} $name]} {
        error "cell name '$name' is not of the form fisbox_FUNCTION_DRIVE"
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
    foreach output [dict get $cell outputs] {
        if {![dict exists $cell functions $output]} {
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
            set where "line [dict get $device line]"
            if {[dict get $device file] ne $path} {
                set where "in [dict get $device file], $where"
            }
            error "$path: $where: net $net has a single terminal,\
                the $terminal of [dict get $device name]"
        }
    }
    return $cell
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
    set lines [list [views::header $cell //]]
    if {[llength $delays]} {
        lappend lines "// Path delays from [views::relative $liberty] at the table point named on each line."
    }
    lappend lines "" "`timescale 1ns/10ps" "`celldefine"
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
    set liberty ""
    while {[lindex $arguments 0] in {-out -liberty}} {
        if {[llength $arguments] < 2} {
            error "[lindex $arguments 0] needs a value"
        }
        set [string range [lindex $arguments 0] 1 end] [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments]} {
        error "usage: tclsh gen/views.tcl ?-out DIR? ?-liberty TYPICAL.lib? cells/CELL.tcl ..."
    }
    set library ""
    if {$liberty ne ""} {
        if {![file isfile $liberty]} {
            error "$liberty: no such Liberty file"
        }
        set channel [open $liberty r]
        set text [read $channel]
        close $channel
        if {[catch {libread::parse $text} library]} {
            error "$liberty: $library"
        }
    }
    foreach path $arguments {
        set cell [views::read_cell $path]
        set name [dict get $cell name]
        set delays {}
        if {$library ne "" && [llength [dict get $cell outputs]]} {
            set delays [views::delays $library $name]
            if {![llength $delays]} {
                error "$liberty: no timing arc of $name"
            }
        }
        views::write [file join $out spice $name.spice] [views::spice $cell]
        views::write [file join $out verilog $name.v] [views::verilog $cell $delays $liberty]
        puts "views: $name ([llength [dict get $cell devices]] devices)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {views::main $argv} message]} {
        puts stderr "views: $message"
        exit 1
    }
}
