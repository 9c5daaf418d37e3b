#!/usr/bin/env tclsh
# Cell datasheets

package require Tcl 8.6
package require fileutil

namespace eval datasheets {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator gen/datasheets.tcl

    # each corner's fisbox Liberty, characteriser report and kit Liberty
    variable corners {
        tt {lib fisbox_tt_1p20V_25C.lib results results_tt.txt kit sg13g2_stdcell_typ_1p20V_25C.lib}
        ss {lib fisbox_ss_1p08V_125C.lib results results_ss.txt kit sg13g2_stdcell_slow_1p08V_125C.lib}
    }

    # kit cells that do together what one dual-rail gate does, Q first
    variable kit_pairs {
        fisbox_and2_1 {sg13g2_and2_1 sg13g2_nand2_1}
        fisbox_xor2_1 {sg13g2_xor2_1 sg13g2_xnor2_1}
    }

    # cells with a page of their own in the user guide
    variable guide_pages {fisbox_clkbuf_4 clkbuf}

    # a results file and a Liberty of one run give the same cycle charge,
    # within this share
    variable run_tolerance_pct 0.1

    # a results file's charges are rounded to 1 aC and its spread to 0.001 %
    variable mean_tolerance_fc 0.002
    variable spread_tolerance_pct 0.01
}

source [file join $datasheets::root gen views.tcl]
source [file join $datasheets::root char arcs.tcl]

proc datasheets::progress {text} {
    puts $text
    flush stdout
}

# Liberty parsing

# Read a fisbox Liberty whole
proc datasheets::read_liberty {path} {
    if {![file isfile $path]} {
        error "$path: no such Liberty file"
    }
    if {[catch {libread::parse [fileutil::cat $path]} library]} {
        error "$path: $library"
    }
    check_units $path $library
    return $library
}

# Check the units that every figure of a page assumes
proc datasheets::check_units {path library} {
    foreach {name expected} {time_unit 1ns leakage_power_unit 1pW} {
        set found [libread::attr $library $name none]
        if {$found ne $expected} {
            error "$path: $name is '$found', the pages take $expected"
        }
    }
    set found [libread::attr $library capacitive_load_unit none]
    if {[llength $found] != 2 || [lindex $found 0] != 1 || [string tolower [lindex $found 1]] ne "pf"} {
        error "$path: capacitive_load_unit is '$found', the pages take 1 pF"
    }
}

# Find the group of one cell in a Liberty text: its start and end offsets
proc datasheets::cell_span {text name} {
    set pattern "\\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $name]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $pattern $text whole]} {
        return {}
    }
    lassign $whole start open
    set depth 0
    set length [string length $text]
    for {set at $open} {$at < $length} {incr at} {
        set char [string index $text $at]
        switch -- $char {
            \{ {incr depth}
            \} {
                incr depth -1
                if {!$depth} {
                    return [list [expr {$start + 1}] $at]
                }
            }
            \" {
                set close [string first \" $text [expr {$at + 1}]]
                if {$close < 0} {
                    break
                }
                set at $close
            }
            / {
                if {[string index $text [expr {$at + 1}]] eq "*"} {
                    set close [string first */ $text [expr {$at + 2}]]
                    if {$close < 0} {
                        break
                    }
                    set at [expr {$close + 1}]
                }
            }
        }
    }
    error "the group of cell $name does not close"
}

# Cut the kit's Liberty to its header and the named cells before parsing,
# because the whole file takes about 12 s to parse
proc datasheets::read_kit {path names} {
    if {![file isfile $path]} {
        error "$path: no such kit Liberty file"
    }
    set text [fileutil::cat $path]
    if {![regexp -indices {\n\s*cell\s*\(} $text first]} {
        error "$path: no cell group in the kit Liberty"
    }
    set parts [list [string range $text 0 [lindex $first 0]]]
    foreach name $names {
        if {[catch {cell_span $text $name} span]} {
            error "$path: $span"
        }
        if {![llength $span]} {
            error "$path: no cell $name in the kit Liberty"
        }
        lappend parts [string range $text {*}$span]
    }
    lappend parts "\}\n"
    if {[catch {libread::parse [join $parts \n]} library]} {
        error "$path: $library"
    }
    check_units $path $library
    return $library
}

proc datasheets::cell_group {library name path} {
    set groups [libread::children $library cell $name]
    if {[llength $groups] != 1} {
        error "$path: [llength $groups] cells $name"
    }
    return [lindex $groups 0]
}

proc datasheets::pin_group {cell name path} {
    set groups [libread::children $cell pin $name]
    if {[llength $groups] != 1} {
        error "$path: [llength $groups] pins $name of cell [lindex [dict get $cell args] 0]"
    }
    return [lindex $groups 0]
}

proc datasheets::number {group name path} {
    set value [libread::attr $group $name none]
    if {![string is double -strict $value]} {
        error "$path: $name of [dict get $group type] [lindex [dict get $group args] 0] is '$value', not a number"
    }
    return $value
}

# The timing or internal_power group of an output from one related pin,
# the one without a when condition
proc datasheets::arc_group {cell output related type path} {
    set found [list]
    foreach group [libread::children [pin_group $cell $output $path] $type] {
        if {[libread::attr $group related_pin] eq $related && ![libread::has $group when]} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] $type groups of [lindex [dict get $cell args] 0] from $related to $output without a when condition"
    }
    return [lindex $found 0]
}

# Related pins of an output's timing groups, in their order
proc datasheets::related_pins {cell output path} {
    set pins [list]
    foreach group [libread::children [pin_group $cell $output $path] timing] {
        set related [libread::attr $group related_pin]
        if {$related ni $pins} {
            lappend pins $related
        }
    }
    return $pins
}

# Value of one table of a group at a point; on_grid asks for a point that
# the table holds, as the Verilog specify block does
proc datasheets::table_value {library group kind point path {on_grid 0}} {
    set tables [libread::children $group $kind]
    if {![llength $tables]} {
        return ""
    }
    set table [libread::table $library [lindex $tables 0]]
    lassign $point slew load
    if {$on_grid && ([lsearch -real [lindex $table 0] $slew] < 0 || [lsearch -real [lindex $table 1] $load] < 0)} {
        error "$path: $slew ns, $load pF is not a point of the $kind table of [libread::attr $group related_pin]"
    }
    if {[catch {libread::lookup $table $slew $load} value]} {
        error "$path: $kind of [libread::attr $group related_pin]: $value"
    }
    return $value
}

# The specify point of a cell's timing tables, the same for all of them
proc datasheets::cell_point {cell path} {
    set templates [list]
    foreach pin [libread::children $cell pin] {
        foreach timing [libread::children $pin timing] {
            foreach kind {cell_rise cell_fall} {
                foreach table [libread::children $timing $kind] {
                    set template [lindex [dict get $table args] 0]
                    if {$template ni $templates} {
                        lappend templates $template
                    }
                }
            }
        }
    }
    set name [lindex [dict get $cell args] 0]
    if {[llength $templates] != 1} {
        error "$path: the delay tables of $name use [llength $templates] templates ([join $templates {, }]), a page takes one"
    }
    set template [lindex $templates 0]
    if {![dict exists $views::specify_points $template]} {
        error "$path: no specify point for template '$template' of $name"
    }
    return [dict get $views::specify_points $template]
}

# Results files

# The run line, values and charge point of a characteriser report
proc datasheets::read_results {path corner} {
    if {![file isfile $path]} {
        error "$path: no such results file"
    }
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set first [lindex $lines 0]
    if {![regexp {^# (tclsh char/char\.tcl\s.*), inputs at (\S.*)$} $first -> command commit]} {
        error "$path: the first line must name the command and the commit of the inputs, not '$first'"
    }
    if {![regexp {\s-corner\s+(\S+)} $command -> named] || $named ne $corner} {
        error "$path: the first line names no run at $corner: '$first'"
    }
    set values [dict create]
    set point ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp {^# cycle charges from VDD, CLK slew (\S+) ns, (\S+) pF on each output$} $line -> slew load]} {
            set point [list $slew $load]
            continue
        }
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.]+) = (.*)$} $line -> name value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {![string is double -strict $value]} {
            error "$path:$number: $name is not a number: '$value'"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set values $name $value
    }
    if {$point eq ""} {
        error "$path: no line names the table point of the cycle charges"
    }
    return [dict create path $path command $command commit $commit values $values point $point]
}

# Name of a legal input state, the true rail of every pair
proc datasheets::state_name {pairs state} {
    return [join [lmap pair $pairs {
        expr {[dict get $state [lindex $pair 0]] ? [lindex $pair 0] : [lindex $pair 1]}
    }] .]
}

# Cycle charge of a gate in each legal state, with its mean and spread,
# both checked against the charges
proc datasheets::charges {results cell} {
    variable mean_tolerance_fc
    variable spread_tolerance_pct
    set path [dict get $results path]
    set values [dict get $results values]
    set name [dict get $cell name]
    set pairs [arcs::pairs $cell]
    set charges [dict create]
    foreach state [arcs::arrived $pairs] {
        set key [state_name $pairs $state]
        if {![dict exists $values $name.charge_fc.$key]} {
            error "$path: no $name.charge_fc.$key"
        }
        dict set charges $key [dict get $values $name.charge_fc.$key]
    }
    foreach key [dict keys $values $name.charge_fc.*] {
        set state [string range $key [string length $name.charge_fc.] end]
        if {![dict exists $charges $state]} {
            error "$path: $key is not a legal input state of $name"
        }
    }
    foreach key {charge_mean_fc charge_spread_pct} {
        if {![dict exists $values $name.$key]} {
            error "$path: no $name.$key"
        }
    }
    set list [dict values $charges]
    set mean [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
    set high [tcl::mathfunc::max {*}$list]
    set low [tcl::mathfunc::min {*}$list]
    if {$low <= 0} {
        error "$path: a cycle charge of $name is not positive: $low fC"
    }
    set spread [expr {100.0 * ($high - $low) / $high}]
    set given_mean [dict get $values $name.charge_mean_fc]
    set given_spread [dict get $values $name.charge_spread_pct]
    if {abs($given_mean - $mean) > $mean_tolerance_fc} {
        error "$path: $name.charge_mean_fc is $given_mean, but its charges give [format %.3f $mean] fC"
    }
    if {abs($given_spread - $spread) > $spread_tolerance_pct} {
        error "$path: $name.charge_spread_pct is $given_spread, but its charges give [format %.3f $spread] %"
    }
    return [dict create charges $charges mean $given_mean spread $given_spread]
}

# Figures

# Check that a results file's charges and the Liberty's cycle energies
# come from one run: each output's rise and fall energy at the charge point,
# with the C*V^2 of its load, over VDD, against the mean charge of the
# states that raise that output
proc datasheets::check_run {library path results cell charges vdd} {
    variable run_tolerance_pct
    set name [dict get $cell name]
    set point [dict get $results point]
    lassign $point slew load
    set pairs [arcs::pairs $cell]
    foreach output [dict get $cell outputs] {
        set raised [list]
        foreach state [arcs::arrived $pairs] {
            if {[arcs::value [dict get $cell functions $output] [dict merge $state {CLK 1}]]} {
                lappend raised [dict get $charges [state_name $pairs $state]]
            }
        }
        set measured [expr {[tcl::mathop::+ {*}$raised] / [llength $raised]}]
        lassign [internal $library $name $output $point $path 0] rise fall
        set liberty [expr {1000.0 * ($rise + $fall + $load * $vdd * $vdd) / $vdd}]
        set apart [expr {100.0 * abs($liberty - $measured) / $measured}]
        if {$apart > $run_tolerance_pct} {
            error "[dict get $results path] gives $name [format %.3f $measured] fC in a cycle that raises\
                $output, but $path [format %.3f $liberty] fC ([format %.2f $apart] % apart), so they are\
                not from one run"
        }
    }
}

# Pins of a cell with each input's capacitance in pF
proc datasheets::capacitances {library cell path} {
    set result [dict create]
    foreach pin [dict get $cell inputs] {
        dict set result $pin [number [pin_group [cell_group $library [dict get $cell name] $path] $pin $path] capacitance $path]
    }
    return $result
}

# Delays of every arc of a cell in ns: a list of {related output rise fall},
# fall "" where the arc has none
proc datasheets::delays {library name outputs point path on_grid} {
    set cell [cell_group $library $name $path]
    set result [list]
    foreach output $outputs {
        foreach related [related_pins $cell $output $path] {
            set group [arc_group $cell $output $related timing $path]
            set rise [table_value $library $group cell_rise $point $path $on_grid]
            set fall [table_value $library $group cell_fall $point $path $on_grid]
            if {$rise eq ""} {
                error "$path: the arc of $name from $related to $output has no cell_rise"
            }
            lappend result [list $related $output $rise $fall]
        }
    }
    return $result
}

# Internal energy in pJ when an output rises and when it falls, the mean
# over the related pins of its internal_power groups
proc datasheets::internal {library name output point path on_grid} {
    set cell [cell_group $library $name $path]
    set rises [list]
    set falls [list]
    set relateds [list]
    foreach group [libread::children [pin_group $cell $output $path] internal_power] {
        set related [libread::attr $group related_pin]
        if {$related ni $relateds} {
            lappend relateds $related
        }
    }
    foreach related $relateds {
        set group [arc_group $cell $output $related internal_power $path]
        foreach kind {rise_power fall_power} list {rises falls} {
            set value [table_value $library $group $kind $point $path $on_grid]
            if {$value eq ""} {
                error "$path: the internal_power of $name from $related to $output has no $kind"
            }
            lappend $list $value
        }
    }
    if {![llength $relateds]} {
        error "$path: no internal_power of $name on $output"
    }
    return [list [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}] \
        [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]]
}

# Leakage states {when pW} and the cell's mean
proc datasheets::leakage {library name path} {
    set cell [cell_group $library $name $path]
    set states [list]
    foreach group [libread::children $cell leakage_power] {
        lappend states [list [libread::attr $group when] [number $group value $path]]
    }
    return [list $states [number $cell cell_leakage_power $path]]
}

proc datasheets::conditions {library path} {
    set vdd [libread::attr $library nom_voltage none]
    set temp [libread::attr $library nom_temperature none]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "$path: nom_voltage is '$vdd'"
    }
    if {![string is double -strict $temp]} {
        error "$path: nom_temperature is '$temp'"
    }
    return [list $vdd $temp]
}

# Text

# A simple reStructuredText table
proc datasheets::table {header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "a table row of [llength $row] cells under [llength $header] titles: $row"
        }
        if {[string trim [lindex $row 0]] eq ""} {
            error "a table row without its first cell: $row"
        }
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $border]
    foreach row [concat [list $header] $rows] {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
        if {$row eq $header} {
            lappend lines $border
        }
    }
    lappend lines $border
    return [join $lines \n]
}

proc datasheets::heading {title mark} {
    return "$title\n[string repeat $mark [string length $title]]"
}

# A paragraph wrapped at 78 columns
proc datasheets::paragraph {text} {
    set lines [list]
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# The first lines of a page: what made it
proc datasheets::comment {inputs} {
    variable generator
    set text [paragraph "Generated by $generator from [join $inputs {, }]. Do not edit."]
    set lines [split $text \n]
    return ".. [join $lines "\n   "]"
}

proc datasheets::ps {value} {
    return [expr {$value eq "" ? "" : [format %.1f [expr {1000.0 * $value}]]}]
}

proc datasheets::ff {value} {
    return [format %.2f [expr {1000.0 * $value}]]
}

proc datasheets::fj {value} {
    return [format %.2f [expr {1000.0 * $value}]]
}

proc datasheets::pw {value} {
    return [format %.1f $value]
}

proc datasheets::point_text {point} {
    lassign $point slew load
    return "an input slew of [format %g $slew] ns and a load of [format %g $load] pF"
}

# The sentence of what a cell is
proc datasheets::summary {cell library path} {
    variable kit_pairs
    variable guide_pages
    set name [dict get $cell name]
    set about [dict get $cell about]
    switch -- [arcs::kind $cell] {
        sabl {
            set text "``$name`` is a $about gate. Both outputs are low while CLK is low, and while CLK\
                is high exactly one of them rises once every input pair has arrived."
            if {[dict exists $kit_pairs $name]} {
                lassign [dict get $kit_pairs $name] first second
                lassign [dict get $cell outputs] high low
                append text " It does what the kit's ``$first`` and ``$second`` do together, ``$high``\
                    as the first and ``$low`` as the second."
            }
        }
        static {
            set text "``$name`` is a $about. It is a static cell"
            if {[dict exists $guide_pages $name]} {
                append text ", described with its bench in :doc:`../[dict get $guide_pages $name]`"
            }
            append text .
        }
        physical {
            set group [cell_group $library $name $path]
            if {[libread::attr $group is_filler_cell false] eq "true"} {
                set text "``$name`` is a filler cell without devices, which gives $about. Place it in\
                    every gap of a row so that the VDD and VSS rails and the NWell run on across the gap."
            } elseif {[string match *_tap_* $name]} {
                set text "``$name`` is the tap cell, an $about. The gates have no ties of their own, so\
                    place it so that no active area is more than 20 um from a tap (SG13G2 rules LU.a\
                    and LU.b)."
            } else {
                error "$path: $name is a physical cell that is neither a filler nor a tap"
            }
        }
    }
    return [paragraph $text]
}

# Pages

# Everything a page needs from one corner
proc datasheets::corner_figures {corner sources cell} {
    variable kit_pairs
    set name [dict get $cell name]
    set path [dict get $sources $corner lib_path]
    set library [dict get $sources $corner library]
    set group [cell_group $library $name $path]
    set figures [dict create area [number $group area $path]]
    if {[arcs::kind $cell] eq "physical"} {
        return $figures
    }
    set point [cell_point $group $path]
    lassign [conditions $library $path] vdd
    dict set figures point $point
    dict set figures vdd $vdd
    dict set figures capacitance [capacitances $library $cell $path]
    dict set figures delays [delays $library $name [dict get $cell outputs] $point $path 1]
    dict set figures leakage [leakage $library $name $path]
    set energies [dict create]
    foreach output [dict get $cell outputs] {
        dict set energies $output [internal $library $name $output $point $path 1]
    }
    dict set figures energies $energies
    if {[arcs::kind $cell] eq "sabl"} {
        set results [dict get $sources $corner results]
        set charges [charges $results $cell]
        check_run $library $path $results $cell [dict get $charges charges] $vdd
        dict set figures charges $charges
    }
    if {[dict exists $kit_pairs $name]} {
        set kit_path [dict get $sources $corner kit_path]
        set kit [dict get $sources $corner kit]
        lassign [conditions $kit $kit_path] kit_vdd kit_temp
        lassign [conditions $library $path] vdd temp
        if {$kit_vdd != $vdd || $kit_temp != $temp} {
            error "$kit_path is at $kit_vdd V, $kit_temp C, but $path at $vdd V, $temp C"
        }
        set kit_figures [dict create]
        foreach kit_name [dict get $kit_pairs $name] {
            set kit_group [cell_group $kit $kit_name $kit_path]
            set outputs [list]
            foreach pin [libread::children $kit_group pin] {
                if {[libread::attr $pin direction] eq "output"} {
                    lappend outputs [lindex [dict get $pin args] 0]
                }
            }
            if {[llength $outputs] != 1} {
                error "$kit_path: $kit_name has [llength $outputs] outputs, a comparison takes one"
            }
            set output [lindex $outputs 0]
            set conditional 0
            foreach type {timing internal_power} {
                foreach group [libread::children [pin_group $kit_group $output $kit_path] $type] {
                    set conditional [expr {$conditional || [libread::has $group when]}]
                }
            }
            dict set kit_figures $kit_name [dict create conditional $conditional area [number $kit_group area $kit_path] \
                output $output \
                delays [delays $kit $kit_name $outputs $point $kit_path 0] \
                leakage [leakage $kit $kit_name $kit_path] \
                energy [internal $kit $kit_name $output $point $kit_path 0]]
        }
        dict set figures kit $kit_figures
    }
    return $figures
}

# Pins table: inputs with their capacitance at each corner
proc datasheets::pins_table {cell figures} {
    set rows [list]
    foreach pin [dict get $cell ports] {
        set direction [expr {$pin in [dict get $cell inputs] ? "input" :
            $pin in [dict get $cell outputs] ? "output" :
            $pin in [dict get $cell supplies] ? "supply" : "ground"}]
        set row [list "``$pin``" $direction]
        if {[dict exists $figures tt capacitance]} {
            foreach corner {tt ss} {
                if {$direction eq "input"} {
                    lappend row [ff [dict get $figures $corner capacitance $pin]]
                } else {
                    lappend row ""
                }
            }
        }
        lappend rows $row
    }
    set header {Pin Direction}
    if {[dict exists $figures tt capacitance]} {
        lappend header "C at tt (fF)" "C at ss (fF)"
    }
    return [table $header $rows]
}

proc datasheets::delay_rows {delays_tt delays_ss prefix} {
    set rows [list]
    foreach tt $delays_tt ss $delays_ss {
        lassign $tt related output rise_tt fall_tt
        lassign $ss related_ss output_ss rise_ss fall_ss
        if {$related ne $related_ss || $output ne $output_ss} {
            error "the arcs differ between tt and ss: $related to $output against $related_ss to $output_ss"
        }
        lappend rows [list "$prefix``$related`` to ``$output``" [ps $rise_tt] [ps $fall_tt] [ps $rise_ss] [ps $fall_ss]]
    }
    return $rows
}

# The runs behind the figures
proc datasheets::sources_table {sources kit_names kind} {
    set rows [list]
    foreach corner {tt ss} {
        set results [dict get $sources $corner results]
        set run "``[dict get $results command]``, inputs at [dict get $results commit]"
        lappend rows [list "fisbox at $corner" "``[dict get $sources $corner lib_name]``" $run]
        if {$kind eq "sabl"} {
            lappend rows [list "charges at $corner" "``[dict get $sources $corner results_name]``" $run]
        }
    }
    if {[llength $kit_names]} {
        foreach corner {tt ss} {
            set kit [dict get $sources $corner kit]
            set revision [expr {[libread::has $kit revision] ? [libread::attr $kit revision] : ""}]
            regexp {\$Revision:\s*(\S+)\s*\$} $revision -> revision
            set run "the ihp-sg13g2 kit's Liberty"
            if {$revision ne ""} {
                append run ", revision $revision"
            }
            lappend rows [list "kit at $corner" "``[dict get $sources $corner kit_name]``" $run]
        }
    }
    return [table {Figures File Run} $rows]
}

proc datasheets::page {cell sources} {
    variable kit_pairs
    variable run_tolerance_pct
    set name [dict get $cell name]
    set kind [arcs::kind $cell]
    set kit_names [expr {[dict exists $kit_pairs $name] ? [dict get $kit_pairs $name] : {}}]
    set figures [dict create]
    foreach corner {tt ss} {
        dict set figures $corner [corner_figures $corner $sources $cell]
    }
    set area [dict get $figures tt area]
    if {$area != [dict get $figures ss area]} {
        error "$name: the area is $area um2 at tt and [dict get $figures ss area] um2 at ss"
    }

    # name the inputs
    set inputs [list [views::relative [dict get $cell path]]]
    foreach corner {tt ss} {
        lappend inputs [dict get $sources $corner lib_name]
    }
    if {$kind eq "sabl"} {
        foreach corner {tt ss} {
            lappend inputs [dict get $sources $corner results_name]
        }
    }
    if {[llength $kit_names]} {
        foreach corner {tt ss} {
            lappend inputs "the kit's [file tail [dict get $sources $corner kit_path]]"
        }
    }
    set parts [list [comment $inputs] "" [heading $name =] "" [summary $cell [dict get $sources tt library] \
        [dict get $sources tt lib_path]]]

    # list the pins
    lappend parts "" [heading Pins -] "" [pins_table $cell $figures]
    if {$kind eq "physical"} {
        lappend parts "" [paragraph "The cell has no logic and no Liberty timing. Its area is\
            [format %.2f $area] um2 in ``[dict get $sources tt lib_name]`` and\
            ``[dict get $sources ss lib_name]``."]
        lappend parts "" [heading Sources -] "" [sources_table $sources {} $kind]
        return "[join $parts \n]\n"
    }
    lappend parts "" [paragraph "Input capacitance is the mean of rise and fall, from\
        ``[dict get $sources tt lib_name]`` and ``[dict get $sources ss lib_name]``. The cell's area\
        is [format %.2f $area] um2."]

    # check the functions against the description
    set rows [list]
    foreach output [dict get $cell outputs] {
        foreach corner {tt ss} {
            set path [dict get $sources $corner lib_path]
            set group [cell_group [dict get $sources $corner library] $name $path]
            set function [libread::attr [pin_group $group $output $path] function]
            if {$function ne [dict get $cell functions $output]} {
                error "$path: the function of $output is '$function', but\
                    [views::relative [dict get $cell path]] gives '[dict get $cell functions $output]'"
            }
        }
        lappend rows [list "``$output``" "``$function``"]
    }
    lappend parts "" [heading Function -] "" [table {Output Function} $rows]
    if {$kind eq "sabl"} {
        lappend parts "" [paragraph "These are the Liberty functions, written in the physical pins.\
            They include the clock and completion. An output can be high only while CLK is high, and\
            only once every input pair it waits for has arrived."]
    } else {
        lappend parts "" [paragraph "This is the Liberty function."]
    }

    # tabulate the delays
    set point [dict get $figures tt point]
    if {$point ne [dict get $figures ss point]} {
        error "$name: the table point is $point at tt and [dict get $figures ss point] at ss"
    }
    lappend parts "" [heading Timing -] ""
    set text "Delays are at [point_text $point] on each output, the table point of the Verilog\
        specify block, from ``[dict get $sources tt lib_name]`` and ``[dict get $sources ss lib_name]``."
    if {$kind eq "sabl"} {
        append text " An input rail rises while CLK is high and falls only after CLK falls, so its\
            arcs have no fall."
    }
    lappend parts [paragraph $text] ""
    set rows [delay_rows [dict get $figures tt delays] [dict get $figures ss delays] ""]
    lappend parts [table {Arc "Rise at tt (ps)" "Fall at tt (ps)" "Rise at ss (ps)" "Fall at ss (ps)"} $rows]

    # add up the cycle energy
    lappend parts "" [heading "Energy and leakage" -] ""
    lassign $point slew load
    set cv [dict create]
    foreach corner {tt ss} {
        dict set cv $corner [expr {$load * [dict get $figures $corner vdd] ** 2}]
    }
    set rows [list]
    set cycle [dict create]
    if {$kind eq "sabl"} {
        lappend parts [paragraph "A cycle is CLK rising and falling with exactly one output rising and\
            falling. Its energy from VDD is the Liberty's rise_power and fall_power of the output that\
            rises, related to CLK, plus the C*V^2 of its [format %g $load] pF load\
            ([fj [dict get $cv tt]] fJ at tt, [fj [dict get $cv ss]] fJ at ss). The other output stays\
            low. The energy is the same whatever the data, within the charge spread given below."] ""
        foreach output [dict get $cell outputs] {
            set row [list "cycle in which ``$output`` rises"]
            foreach corner {tt ss} {
                lassign [dict get $figures $corner energies $output] rise fall
                set energy [expr {$rise + $fall + [dict get $cv $corner]}]
                dict lappend cycle $corner $energy
                lappend row [fj $energy]
            }
            lappend rows $row
        }
        set row [list "mean of the outputs"]
        foreach corner {tt ss} {
            set values [dict get $cycle $corner]
            dict set cycle $corner [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
            lappend row [fj [dict get $cycle $corner]]
        }
        lappend rows $row
    } else {
        lassign [dict get $cell outputs] output
        lassign [dict get $cell inputs] input
        lappend parts [paragraph "A cycle is ``$input`` rising and falling, so that ``$output`` rises and\
            falls once. Its energy from VDD is the Liberty's rise_power and fall_power plus the C*V^2 of\
            the [format %g $load] pF load ([fj [dict get $cv tt]] fJ at tt, [fj [dict get $cv ss]] fJ\
            at ss), which is drawn while ``$output`` rises."] ""
        foreach label [list "``$output`` rises" "``$output`` falls" cycle] index {0 1 2} {
            set row [list $label]
            foreach corner {tt ss} {
                lassign [dict get $figures $corner energies $output] rise fall
                set values [list [expr {$rise + [dict get $cv $corner]}] $fall \
                    [expr {$rise + $fall + [dict get $cv $corner]}]]
                lappend row [fj [lindex $values $index]]
            }
            lappend rows $row
        }
    }
    lappend parts [table {Event "Energy at tt (fJ)" "Energy at ss (fJ)"} $rows] ""

    lappend parts [paragraph "Leakage is given for each state that the Liberty holds, and the mean is\
        its cell_leakage_power."] ""
    set rows [list]
    lassign [dict get $figures tt leakage] states_tt mean_tt
    lassign [dict get $figures ss leakage] states_ss mean_ss
    foreach state_tt $states_tt state_ss $states_ss {
        lassign $state_tt when value_tt
        lassign $state_ss when_ss value_ss
        if {$when ne $when_ss} {
            error "$name: the leakage states differ between tt and ss: '$when' against '$when_ss'"
        }
        lappend rows [list "``$when``" [pw $value_tt] [pw $value_ss]]
    }
    lappend rows [list mean [pw $mean_tt] [pw $mean_ss]]
    lappend parts [table {State "Leakage at tt (pW)" "Leakage at ss (pW)"} $rows]

    # tabulate the cycle charges
    if {$kind eq "sabl"} {
        set charge_point [dict get $sources tt results point]
        if {$charge_point ne [dict get $sources ss results point]} {
            error "the cycle charges are at $charge_point at tt and [dict get $sources ss results point] at ss"
        }
        lassign $charge_point charge_slew charge_load
        lappend parts "" [heading "Supply charge per cycle" -] ""
        lappend parts [paragraph "The table gives the charge that the gate alone draws from VDD in\
            one cycle, in each of its four legal input states, at a CLK slew of [format %g $charge_slew] ns and\
            [format %g $charge_load] pF on each output, from ``[dict get $sources tt results_name]``\
            and ``[dict get $sources ss results_name]``. The spread is the largest less the least\
            charge, over the largest. It is information for the macro's charge budget, not a limit\
            that the gate must meet. The generator refuses a results file whose charges differ by\
            more than [format %g $run_tolerance_pct] % from the Liberty's cycle energy at the same\
            point, because the two would not come from one run. The charges are those of the second\
            cycle of the CLK arc's run, whose inputs rise 0.1 ns after CLK rises and fall 0.1 ns after\
            it falls, after a first cycle that held them high through the precharge. Only VDD is\
            counted, so this is not the figure of the gate charge row of the specification, which\
            also counts what the inputs and the clock deliver and runs every ordered pair of input\
            states (see :doc:`../charge`)."] ""
        set rows [list]
        set tt_charges [dict get $figures tt charges]
        set ss_charges [dict get $figures ss charges]
        dict for {state charge} [dict get $tt_charges charges] {
            set high [lmap rail [split $state .] {string cat ``$rail``}]
            lappend rows [list [join $high ", "] [format %.3f $charge] \
                [format %.3f [dict get $ss_charges charges $state]]]
        }
        lappend rows [list mean [format %.3f [dict get $tt_charges mean]] [format %.3f [dict get $ss_charges mean]]]
        lappend rows [list "spread (%)" [format %.3f [dict get $tt_charges spread]] [format %.3f [dict get $ss_charges spread]]]
        lappend parts [table {"Rails high" "Charge at tt (fC)" "Charge at ss (fC)"} $rows]
    }

    # set the kit's cells beside the gate
    if {[llength $kit_names]} {
        lappend parts "" [heading "Against the kit's cells" -] ""
        lassign $kit_names first second
        lappend parts [paragraph "``$first`` and ``$second`` together do what ``$name`` does. Their\
            figures are interpolated in the kit's tables at the same point, [point_text $point], with\
            libread::lookup (bilinear), from ``[dict get $sources tt kit_name]`` and\
            ``[dict get $sources ss kit_name]``."] ""
        set conditional [lmap kit_name $kit_names {
            if {[dict get $figures tt kit $kit_name conditional]} {string cat ``$kit_name``} else continue
        }]
        if {[llength $conditional]} {
            lappend parts [paragraph "The kit also gives [join $conditional " and "] an arc and an\
                internal energy for each state of the other input, and this page takes the ones\
                without a condition."] ""
        }

        # sum their area and leakage
        set rows [list [list "``$name``" [format %.2f $area] [pw $mean_tt] [pw $mean_ss]]]
        set sum [dict create area 0.0 tt 0.0 ss 0.0]
        foreach kit_name $kit_names {
            set row [list "``$kit_name``" [format %.2f [dict get $figures tt kit $kit_name area]]]
            dict set sum area [expr {[dict get $sum area] + [dict get $figures tt kit $kit_name area]}]
            foreach corner {tt ss} {
                set value [lindex [dict get $figures $corner kit $kit_name leakage] 1]
                dict set sum $corner [expr {[dict get $sum $corner] + $value}]
                lappend row [pw $value]
            }
            lappend rows $row
        }
        lappend rows [list "kit cells together" [format %.2f [dict get $sum area]] [pw [dict get $sum tt]] [pw [dict get $sum ss]]]
        lappend parts [table {Cell "Area (um2)" "Mean leakage at tt (pW)" "Mean leakage at ss (pW)"} $rows] ""
        lappend parts [paragraph "``$name`` takes [format %.2f [expr {$area / [dict get $sum area]}]] times the\
            area of the two kit cells and leaks [format %.2f [expr {$mean_tt / [dict get $sum tt]}]] times\
            as much at tt and [format %.2f [expr {$mean_ss / [dict get $sum ss]}]] times at ss."] ""

        # give each kit cell's delays
        set rows [list]
        foreach kit_name $kit_names {
            lappend rows {*}[delay_rows [dict get $figures tt kit $kit_name delays] \
                [dict get $figures ss kit $kit_name delays] "``$kit_name`` "]
        }
        lappend parts [table {Arc "Rise at tt (ps)" "Fall at tt (ps)" "Rise at ss (ps)" "Fall at ss (ps)"} $rows] ""

        # count the load's C*V^2 on every rising output
        set rows [list [list "``$name``, one cycle" [fj [dict get $cycle tt]] [fj [dict get $cycle ss]]]]
        set change [dict create tt 0.0 ss 0.0]
        foreach kit_name $kit_names {
            set output [dict get $figures tt kit $kit_name output]
            foreach edge {rises falls} index {0 1} {
                set row [list "``$kit_name``, ``$output`` $edge"]
                foreach corner {tt ss} {
                    set value [lindex [dict get $figures $corner kit $kit_name energy] $index]
                    if {$edge eq "rises"} {
                        set value [expr {$value + [dict get $cv $corner]}]
                    }
                    dict set change $corner [expr {[dict get $change $corner] + $value / 2.0}]
                    lappend row [fj $value]
                }
                lappend rows $row
            }
        }
        lappend rows [list "kit cells, one data change" [fj [dict get $change tt]] [fj [dict get $change ss]]]
        lappend parts [paragraph "A kit cell's toggle draws the Liberty's internal energy of that edge,\
            the mean over its inputs, and a rising output also draws the C*V^2 of its load, as the SABL\
            gate's rising output does. When the data changes, one kit output rises and the other falls,\
            and the last row is the mean of the two ways."] ""
        lappend parts [table {Event "Energy at tt (fJ)" "Energy at ss (fJ)"} $rows] ""
        set ratio_tt [expr {[dict get $cycle tt] / [dict get $change tt]}]
        set ratio_ss [expr {[dict get $cycle ss] / [dict get $change ss]}]
        lappend parts [paragraph "A cycle of ``$name`` draws [fj [dict get $cycle tt]] fJ at tt and\
            [fj [dict get $cycle ss]] fJ at ss, whatever the data. A data change of the two kit cells\
            draws [fj [dict get $change tt]] fJ at tt and [fj [dict get $change ss]] fJ at ss, so a\
            cycle of the SABL gate costs [format %.2f $ratio_tt] times a kit data change at tt and\
            [format %.2f $ratio_ss] times at ss. The SABL gate draws its energy in every cycle, while\
            the kit's Liberty gives its cells only leakage in a cycle where their outputs keep their\
            values. Neither\
            side counts the charge of its input pins, which their drivers pay. The SABL gate's CLK pin\
            ([ff [dict get $figures tt capacitance CLK]] fF at tt) and one rail of each input pair are\
            charged and discharged in every cycle."]
    }

    lappend parts "" [heading Sources -] "" [sources_table $sources $kit_names $kind]
    return "[join $parts \n]\n"
}

proc datasheets::index_page {names sources} {
    set inputs [list]
    foreach corner {tt ss} {
        lappend inputs [dict get $sources $corner lib_name]
    }
    set lines [list [comment $inputs] "" [heading "Cell datasheets" =] ""]
    lappend lines [paragraph "Every cell of the library has a page with its pins, function, area,\
        delays, energy and leakage at tt and ss, from the library's Liberty. The pages of the SABL\
        gates set each gate beside the kit cells that do the same work and give its supply charge\
        per cycle."] ""
    lappend lines ".. toctree::" "   :maxdepth: 1" ""
    foreach name $names {
        lappend lines "   $name"
    }
    return "[join $lines \n]\n"
}

# Main

proc datasheets::options {argv} {
    set options [dict create lib lib results char cells cells out doc/cells kit ""]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {-lib -results -cells -out -kit}} {
            error "usage: tclsh gen/datasheets.tcl ?-lib DIR? ?-results DIR? ?-cells DIR? ?-kit DIR? ?-out DIR?"
        }
        if {![llength $argv]} {
            error "$word needs a value"
        }
        set argv [lassign $argv value]
        dict set options [string range $word 1 end] $value
    }
    if {[dict get $options kit] eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, and the kit's Liberty is read from under it"
        }
        dict set options kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    }
    return $options
}

# Every input of the pages, read and checked before any page is written
proc datasheets::sources {options} {
    variable corners
    variable kit_pairs
    set kit_names [concat {*}[dict values $kit_pairs]]
    set sources [dict create]
    foreach corner {tt ss} {
        set files [dict get $corners $corner]
        set lib_path [file join [dict get $options lib] [dict get $files lib]]
        set results_path [file join [dict get $options results] [dict get $files results]]
        set kit_path [file join [dict get $options kit] [dict get $files kit]]
        progress "reading [views::relative $lib_path], [views::relative $results_path] and [file tail $kit_path]"
        dict set sources $corner [dict create \
            lib_path $lib_path lib_name [views::relative $lib_path] library [read_liberty $lib_path] \
            results_name [views::relative $results_path] results [read_results $results_path $corner] \
            kit_path $kit_path kit_name [file tail $kit_path] kit [read_kit $kit_path $kit_names]]
    }
    return $sources
}

proc datasheets::main {argv} {
    set options [options $argv]
    set sources [sources $options]
    set names [lmap cell [libread::children [dict get $sources tt library] cell] {lindex [dict get $cell args] 0}]
    set names_ss [lmap cell [libread::children [dict get $sources ss library] cell] {lindex [dict get $cell args] 0}]
    if {$names ne $names_ss} {
        error "the Liberty files hold different cells: $names at tt, $names_ss at ss"
    }
    if {![llength $names]} {
        error "[dict get $sources tt lib_name]: no cell"
    }
    set pages [dict create]
    foreach name $names {
        set cell [views::read_cell [file join [dict get $options cells] $name.tcl]]
        dict set pages $name.rst [page $cell $sources]
    }
    dict set pages index.rst [index_page $names $sources]
    set out [dict get $options out]
    file mkdir $out
    dict for {file text} $pages {
        fileutil::writeFile [file join $out $file] $text
        progress "wrote [views::relative [file join $out $file]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheets::main $argv} message]} {
        puts stderr "datasheets: $message"
        exit 1
    }
}
