# Liberty reader

package require Tcl 8.6

namespace eval libread {}

# Tokens of a Liberty text: a list of {kind text line}
proc libread::tokens {text} {
    set tokens [list]
    set line 1
    set length [string length $text]
    set at 0
    set pattern {\A(?:(\s+)|(/\*(?:[^*]|\*+[^*/])*\*+/)|(//[^\n]*)|(\\\n)|("(?:[^"\\]|\\.)*")|([-+A-Za-z0-9_.!&|*^'\[\]<>=]+)|([(){}:;,]))}
    while {$at < $length} {
        if {![regexp -start $at -indices $pattern $text whole space block linec cont string word punct]} {
            set rest [lindex [split [string range $text $at [expr {$at + 20}]] \n] 0]
            error "line $line: cannot read '$rest'"
        }
        lassign $whole from to
        set piece [string range $text $from $to]
        if {[lindex $string 0] >= 0} {
            lappend tokens [list string [string range $piece 1 end-1] $line]
        } elseif {[lindex $word 0] >= 0} {
            lappend tokens [list word $piece $line]
        } elseif {[lindex $punct 0] >= 0} {
            lappend tokens [list punct $piece $line]
        }
        incr line [regexp -all \n $piece]
        set at [expr {$to + 1}]
    }
    return $tokens
}

# Parse the whole text into its top group
proc libread::parse {text} {
    variable tokens [tokens $text]
    variable at 0
    if {![llength $tokens]} {
        error "no Liberty statement in the text"
    }
    set group [statement]
    if {$at < [llength $tokens]} {
        error "line [lindex $tokens $at 2]: text after the library group"
    }
    if {![dict exists $group groups]} {
        error "no group in the text"
    }
    return $group
}

proc libread::peek {} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        return {end "" 0}
    }
    return [lindex $tokens $at]
}

proc libread::take {{kind ""} {text ""}} {
    variable tokens
    variable at
    set token [peek]
    lassign $token found_kind found_text line
    if {$found_kind eq "end"} {
        set last [lindex $tokens end 2]
        error "line $last: the text ends early"
    }
    if {$kind ne "" && ($found_kind ne $kind || ($text ne "" && $found_text ne $text))} {
        error "line $line: expected [expr {$text ne "" ? "'$text'" : $kind}], found '$found_text'"
    }
    incr at
    return $token
}

# One statement: a simple attribute, a complex attribute or a group
proc libread::statement {} {
    lassign [take] kind name line
    if {$kind eq "punct"} {
        error "line $line: expected a name, found '$name'"
    }
    lassign [peek] next text
    if {$next eq "punct" && $text eq ":"} {
        take
        lassign [take] value_kind value value_line
        if {$value_kind eq "punct"} {
            error "line $value_line: $name has no value, found '$value'"
        }
        # a value may run over several words, as in an expression
        while {[lindex [peek] 0] eq "word"} {
            append value " " [lindex [take] 1]
        }
        if {[lindex [peek] 1] eq ";"} {
            take
        }
        return [dict create attr $name value $value line $line]
    }
    take punct (
    set args [list]
    while {[lindex [peek] 1] ne ")"} {
        lappend args [lindex [take] 1]
        if {[lindex [peek] 1] eq ","} {
            take
        }
    }
    take punct )
    if {[lindex [peek] 1] eq "\{"} {
        take
        set group [dict create type $name args $args attrs {} groups {} line $line]
        while {[lindex [peek] 1] ne "\}"} {
            set item [statement]
            if {[dict exists $item attr]} {
                dict lappend group attrs [dict get $item attr] [dict get $item value]
            } else {
                dict lappend group groups $item
            }
        }
        take punct "\}"
        return $group
    }
    if {[lindex [peek] 1] eq ";"} {
        take
    }
    return [dict create attr $name value $args line $line]
}

# The first value of an attribute of a group, or the default
proc libread::attr {group name {default ""}} {
    foreach {key value} [dict get $group attrs] {
        if {$key eq $name} {
            return $value
        }
    }
    if {$default ne ""} {
        return $default
    }
    error "[dict get $group type] ([join [dict get $group args] ,]): no attribute $name"
}

proc libread::has {group name} {
    foreach {key value} [dict get $group attrs] {
        if {$key eq $name} {
            return 1
        }
    }
    return 0
}

# Subgroups of one type, with the given first argument if any
proc libread::children {group type {name ""}} {
    set result [list]
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [lindex [dict get $child args] 0] eq $name)} {
            lappend result $child
        }
    }
    return $result
}

proc libread::child {group type name} {
    set found [children $group $type $name]
    if {[llength $found] != 1} {
        error "[llength $found] $type groups named '$name'"
    }
    return [lindex $found 0]
}

# Numbers of a quoted, comma separated list
proc libread::numbers {text} {
    set values [list]
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "not a number: '$item'"
        }
        lappend values $item
    }
    return $values
}

# A table group as {index_1 index_2 rows}, its indices from the table or its
# template in the library
proc libread::table {library group} {
    set template [lindex [dict get $group args] 0]
    set indices [list]
    foreach index {index_1 index_2} {
        if {[has $group $index]} {
            lappend indices [numbers [lindex [attr $group $index] 0]]
        } else {
            set found ""
            foreach type {lu_table_template power_lut_template} {
                foreach candidate [children $library $type $template] {
                    set found [numbers [lindex [attr $candidate $index] 0]]
                }
            }
            if {$found eq ""} {
                error "table [dict get $group type] ($template): no $index"
            }
            lappend indices $found
        }
    }
    set rows [lmap row [attr $group values] {numbers $row}]
    return [list {*}$indices $rows]
}

# Value of a table at a point, by bilinear interpolation inside its range;
# a point outside the indices is refused
proc libread::lookup {table x y} {
    lassign $table index_1 index_2 rows
    lassign [bracket $index_1 $x] i0 i1 fx
    lassign [bracket $index_2 $y] j0 j1 fy
    set v00 [lindex $rows $i0 $j0]
    set v01 [lindex $rows $i0 $j1]
    set v10 [lindex $rows $i1 $j0]
    set v11 [lindex $rows $i1 $j1]
    return [expr {(1 - $fx) * ((1 - $fy) * $v00 + $fy * $v01) + $fx * ((1 - $fy) * $v10 + $fy * $v11)}]
}

proc libread::bracket {index value} {
    set count [llength $index]
    if {$count == 1} {
        if {$value != [lindex $index 0]} {
            error "$value is not the only index [lindex $index 0]"
        }
        return [list 0 0 0.0]
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$value is outside the table's indices [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index [expr {$i + 1}]]
        if {$value <= $high} {
            return [list $i [expr {$i + 1}] [expr {double($value - $low) / ($high - $low)}]]
        }
    }
}
