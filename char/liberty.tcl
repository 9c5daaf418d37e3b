# Liberty writer

package require Tcl 8.6

namespace eval liberty {}

proc liberty::number {value} {
    if {![string is double -strict $value]} {
        error "not a number: '$value'"
    }
    return [format %.6g $value]
}

proc liberty::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc liberty::table {kind template index_1 index_2 rows indent} {
    if {[llength $rows] != [llength $index_1]} {
        error "$kind: [llength $rows] rows for [llength $index_1] input slews"
    }
    set lines [list "$indent$kind ($template) \{"]
    set body [list]
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$kind: a row of [llength $row] values for [llength $index_2] loads"
        }
        lappend body "$indent    [quoted_list $row]"
    }
    lappend lines "$indent  values ( \\"
    lappend lines "[join $body ", \\\n"] \\"
    lappend lines "$indent  );"
    lappend lines "$indent\}"
    return [join $lines \n]
}

proc liberty::header {library} {
    dict with library {}
    set lines [list]
    foreach line [split [string trimright $comment \n] \n] {
        lappend lines "/* $line */"
    }
    lappend lines "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  capacitive_load_unit (1,pf);" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  nom_process : 1;" \
        "  nom_temperature : [number $temp];" \
        "  nom_voltage : [number $vdd];" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_output_pin_cap : 0;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_transition : [number $max_transition];" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [number $temp];" \
        "    voltage : [number $vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;"
    dict for {template indices} $templates {
        lassign $indices index_1 index_2
        foreach {group variable} {lu_table_template input_net_transition power_lut_template input_transition_time} {
            set prefix [expr {$group eq "lu_table_template" ? "delay" : "energy"}]
            lappend lines "  $group (${prefix}_$template) \{" \
                "    variable_1 : $variable;" \
                "    variable_2 : total_output_net_capacitance;" \
                "    index_1 ([quoted_list $index_1]);" \
                "    index_2 ([quoted_list $index_2]);" \
                "  \}"
        }
    }
    return [join $lines \n]
}

proc liberty::pin {pin templates} {
    set lines [list "    pin ([dict get $pin name]) \{" "      direction : \"[dict get $pin direction]\";"]
    if {[dict get $pin direction] eq "input"} {
        lassign [dict get $pin capacitance] rise fall
        lappend lines "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [number $rise];" \
            "      fall_capacitance : [number $fall];"
        if {[dict exists $pin clock] && [dict get $pin clock]} {
            lappend lines "      clock : true;"
        }
    } else {
        lappend lines "      function : \"[dict get $pin function]\";"
    }
    foreach timing [dict get $pin timings] {
        set template [dict get $timing template]
        lassign [dict get $templates $template] index_1 index_2
        if {[dict exists $timing note] && [dict get $timing note] ne ""} {
            lappend lines "      /* [dict get $timing note] */"
        }
        lappend lines "      timing () \{" \
            "        related_pin : \"[dict get $timing related]\";" \
            "        timing_sense : [dict get $timing sense];" \
            "        timing_type : combinational;"
        if {[dict exists $timing when] && [dict get $timing when] ne ""} {
            lappend lines "        when : \"[dict get $timing when]\";"
        }
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $timing tables $kind]} {
                lappend lines [table $kind delay_$template $index_1 $index_2 \
                    [dict get $timing tables $kind] "        "]
            }
        }
        lappend lines "      \}"
    }
    foreach power [dict get $pin powers] {
        set template [dict get $power template]
        lassign [dict get $templates $template] index_1 index_2
        lappend lines "      internal_power () \{" \
            "        related_pin : \"[dict get $power related]\";"
        foreach kind {rise_power fall_power} {
            if {[dict exists $power tables $kind]} {
                lappend lines [table $kind energy_$template $index_1 $index_2 \
                    [dict get $power tables $kind] "        "]
            }
        }
        lappend lines "      \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

proc liberty::cell {cell templates} {
    set lines [list "  cell ([dict get $cell name]) \{" "    area : [number [dict get $cell area]];"]
    if {[dict get $cell physical]} {
        lappend lines "    cell_leakage_power : 0;" "    dont_touch : true;" "    dont_use : true;"
        if {[dict exists $cell filler] && [dict get $cell filler]} {
            lappend lines "    is_filler_cell : true;"
        }
        lappend lines "  \}"
        return [join $lines \n]
    }
    set leakage [dict get $cell leakage]
    if {![llength $leakage]} {
        error "[dict get $cell name]: no leakage state"
    }
    set sum 0.0
    foreach item $leakage {
        set sum [expr {$sum + [lindex $item 1]}]
    }
    lappend lines "    cell_leakage_power : [number [expr {$sum / [llength $leakage]}]];"
    foreach item $leakage {
        lassign $item when value
        lappend lines "    leakage_power () \{" "      value : [number $value];" "      when : \"$when\";" "    \}"
    }
    foreach pin [dict get $cell pins] {
        lappend lines [pin $pin $templates]
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Whole library from a dict: name, comment, vdd, temp, max_transition,
# templates (name to its two indices) and cells. A cell holds name, area,
# physical, leakage ({when pW} pairs) and pins; a pin holds its timings
# (related, sense, note, template, tables of ns) and powers (tables of pJ).
proc liberty::text {library} {
    set parts [list [header $library]]
    foreach cell [dict get $library cells] {
        lappend parts [cell $cell [dict get $library templates]]
    }
    return "[join $parts \n]\n\}\n"
}
