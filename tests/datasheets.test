# Datasheet generator tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases datasheets]
set scratch [file normalize [file join build tests datasheets]]
set kit_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set kit_tt [file join $kit_dir sg13g2_stdcell_typ_1p20V_25C.lib]
set lib_tt [file join lib fisbox_tt_1p20V_25C.lib]

source [file join $root gen datasheets.tcl]
proc datasheets::progress {text} {
    puts "    $text"
}

# Outcome of a script: ok and the result, or error and the message
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# The text from the first match of each pattern in turn
proc after_each {text patterns} {
    set at 0
    foreach pattern $patterns {
        if {![regexp -indices -start $at $pattern $text whole]} {
            error "no '$pattern' after offset $at"
        }
        set at [lindex $whole 1]
    }
    return [string range $text $at end]
}

# Numbers of a quoted list such as "0.02, 0.05"
proc quoted_numbers {text} {
    return [lmap item [split $text ,] {string trim $item}]
}

# A table read by hand: its index_1, index_2 (from the table or else the
# given template) and rows
proc hand_table {text cell pin related kind template} {
    set rest [after_each $text [list "cell \\($cell\\)" "pin \\($pin\\)" "related_pin : \"$related\"" "$kind \\("]]
    set body [string range $rest 0 [string first "\}" $rest]]
    if {[regexp {index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} $body -> first second]} {
        set indices [list [quoted_numbers $first] [quoted_numbers $second]]
    } else {
        set header [after_each $text [list "_template \\($template\\)"]]
        regexp {index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} $header -> first second
        set indices [list [quoted_numbers $first] [quoted_numbers $second]]
    }
    set values [string range $body [string first "values" $body] end]
    set rows [lmap {whole row} [regexp -all -inline {"([^"]*)"} $values] {quoted_numbers $row}]
    return [list {*}$indices $rows]
}

# Linear weights of a value between the two indices around it
proc around {index value} {
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index $i+1]
        if {$value >= $low && $value <= $high} {
            return [list $i [expr {($value - $low) / ($high - $low)}]]
        }
    }
    error "$value is not in $index"
}

# A row of a page's table whose first cell is given: its other cells
proc page_row {page first} {
    foreach line [split $page \n] {
        if {[string match "$first  *" $line]} {
            return [regexp -all -inline {\S+} [string range $line [string length $first] end]]
        }
    }
    error "no row '$first'"
}

puts "the kit's Liberty"

test datasheets-1.1 {a cell is cut out of the kit's Liberty with the header} -body {
    set kit [datasheets::read_kit $kit_tt {sg13g2_and2_1 sg13g2_nand2_1}]
    list [lmap cell [libread::children $kit cell] {lindex [dict get $cell args] 0}] \
        [libread::attr [datasheets::cell_group $kit sg13g2_and2_1 kit] area] \
        [llength [libread::children $kit lu_table_template TIMING_DELAY_7x7ds1]]
} -result {{sg13g2_and2_1 sg13g2_nand2_1} 9.072 1}

test datasheets-1.2 {a cell missing from the kit's Liberty fails, naming it} -body {
    outcome {datasheets::read_kit $kit_tt {sg13g2_and2_1 sg13g2_nokit_1}}
} -result [list error "$kit_tt: no cell sg13g2_nokit_1 in the kit Liberty"]

test datasheets-1.3 {a cell name is not taken for a longer one} -body {
    outcome {datasheets::read_kit $kit_tt {sg13g2_and2}}
} -result [list error "$kit_tt: no cell sg13g2_and2 in the kit Liberty"]

test datasheets-1.4 {the generator stops on a kit cell that is missing, and writes no page} -setup {
    set saved $datasheets::kit_pairs
    dict set datasheets::kit_pairs fisbox_and2_1 {sg13g2_and2_1 sg13g2_nokit_1}
    file delete -force $scratch
} -body {
    list [outcome {datasheets::main [list -out [file join $scratch nokit]]}] \
        [file exists [file join $scratch nokit]]
} -cleanup {
    set datasheets::kit_pairs $saved
} -result [list [list error "$kit_tt: no cell sg13g2_nokit_1 in the kit Liberty"] 0]

test datasheets-1.5 {a missing kit Liberty fails} -body {
    outcome {datasheets::main [list -kit [file join $scratch nokit] -out [file join $scratch nokit]]}
} -result [list error "[file join $scratch nokit sg13g2_stdcell_typ_1p20V_25C.lib]: no such kit Liberty file"]

puts "results files"

test datasheets-2.1 {a results file gives its run, charges and charge point} -body {
    set results [datasheets::read_results [file join $cases good_tt.txt] tt]
    list [dict get $results command] [dict get $results commit] [dict get $results point] \
        [dict get $results values fisbox_and2_1.charge_fc.A.B]
} -result {{tclsh char/char.tcl -corner tt -libdir build/lib CELLS} 8e1448e {0.05 0.004} 28.545}

test datasheets-2.2 {a results file without its header line fails} -body {
    outcome {datasheets::read_results [file join $cases noheader_tt.txt] tt}
} -result [list error "[file join $cases noheader_tt.txt]: the first line must name the command and the commit of the inputs, not 'jobs = 25'"]

test datasheets-2.3 {a garbled value fails, naming its line} -body {
    outcome {datasheets::read_results [file join $cases garbled_tt.txt] tt}
} -result [list error "[file join $cases garbled_tt.txt]:6: fisbox_and2_1.charge_fc.A.B_N is not a number: '28.2x32'"]

test datasheets-2.4 {a results file of another corner fails} -body {
    outcome {datasheets::read_results [file join $cases good_tt.txt] ss}
} -result [list error "[file join $cases good_tt.txt]: the first line names no run at ss: '# tclsh char/char.tcl -corner tt -libdir build/lib CELLS, inputs at 8e1448e'"]

test datasheets-2.5 {a results file that names no charge point fails} -body {
    outcome {datasheets::read_results [file join $cases nopoint_tt.txt] tt}
} -result [list error "[file join $cases nopoint_tt.txt]: no line names the table point of the cycle charges"]

test datasheets-2.6 {a missing results file fails} -body {
    outcome {datasheets::read_results [file join $cases nofile_tt.txt] tt}
} -result [list error "[file join $cases nofile_tt.txt]: no such results file"]

test datasheets-2.7 {a charge of an illegal state fails} -body {
    set results [datasheets::read_results [file join $cases illegal_tt.txt] tt]
    outcome {datasheets::charges $results [views::read_cell cells/fisbox_xor2_1.tcl]}
} -result [list error "[file join $cases illegal_tt.txt]: no fisbox_xor2_1.charge_fc.A.B"]

puts "charges"

set and2 [views::read_cell cells/fisbox_and2_1.tcl]

# A results dict of the AND with these charges, mean and spread
proc and2_results {charges mean spread} {
    set values [dict create fisbox_and2_1.charge_mean_fc $mean fisbox_and2_1.charge_spread_pct $spread]
    foreach state {A.B A.B_N A_N.B A_N.B_N} charge $charges {
        dict set values fisbox_and2_1.charge_fc.$state $charge
    }
    return [dict create path case values $values]
}

test datasheets-3.1 {a mean 0.0015 fC off is read, 0.0025 fC off fails} -body {
    list [dict get [datasheets::charges [and2_results {10 10 10 10} 10.0015 0] $and2] mean] \
        [outcome {datasheets::charges [and2_results {10 10 10 10} 10.0025 0] $and2}]
} -result {10.0015 {error {case: fisbox_and2_1.charge_mean_fc is 10.0025, but its charges give 10.000 fC}}}

test datasheets-3.2 {a spread 0.009 % off is read, 0.011 % off fails, the least charge first or last} -body {
    list [dict get [datasheets::charges [and2_results {9.9 10 10 10} 9.975 1.009] $and2] spread] \
        [dict get [datasheets::charges [and2_results {10 10 10 9.9} 9.975 0.991] $and2] spread] \
        [outcome {datasheets::charges [and2_results {9.9 10 10 10} 9.975 1.011] $and2}] \
        [outcome {datasheets::charges [and2_results {10 10 10 9.9} 9.975 0.989] $and2}]
} -result {1.009 0.991 {error {case: fisbox_and2_1.charge_spread_pct is 1.011, but its charges give 1.000 %}} {error {case: fisbox_and2_1.charge_spread_pct is 0.989, but its charges give 1.000 %}}}

test datasheets-3.3 {a missing spread fails} -body {
    set results [and2_results {10 10 10 10} 10 0]
    dict unset results values fisbox_and2_1.charge_spread_pct
    outcome {datasheets::charges $results $and2}
} -result {error {case: no fisbox_and2_1.charge_spread_pct}}

puts "one run"

# The AND's cycle charges from the Liberty at the charge point, with the
# state that raises Q scaled
proc and2_run {library scale} {
    set charges [dict create]
    foreach output {Q Q_N} {
        lassign [datasheets::internal $library fisbox_and2_1 $output {0.05 0.004} lib 0] rise fall
        dict set charges $output [expr {1000.0 * ($rise + $fall + 0.004 * 1.2 * 1.2) / 1.2}]
    }
    set result [dict create A.B [expr {$scale * [dict get $charges Q]}]]
    foreach state {A.B_N A_N.B A_N.B_N} {
        dict set result $state [dict get $charges Q_N]
    }
    return $result
}

set library_tt [datasheets::read_liberty $lib_tt]
set run_results [dict create path case point {0.05 0.004}]

test datasheets-3.4 {charges 0.09 % from the Liberty's pass and 0.11 % fail, above or below} -body {
    lmap scale {1.0009 0.9991 1.0011 0.9989} {
        lindex [outcome {datasheets::check_run $library_tt lib $run_results $and2 [and2_run $library_tt $scale] 1.2}] 0
    }
} -result {ok ok error error}

test datasheets-3.5 {a charge apart from the Liberty's fails, naming both} -body {
    outcome {datasheets::check_run $library_tt lib $run_results $and2 [and2_run $library_tt 1.01] 1.2}
} -match glob -result {error {case gives fisbox_and2_1 * fC in a cycle that raises Q, but lib * fC (0.99 % apart), so they are not from one run}}

puts "table points"

set clock_q [datasheets::arc_group [datasheets::cell_group $library_tt fisbox_and2_1 $lib_tt] Q CLK timing $lib_tt]
set kit_tt_library [datasheets::read_kit $kit_tt {sg13g2_and2_1}]
set kit_a_x [datasheets::arc_group [datasheets::cell_group $kit_tt_library sg13g2_and2_1 $kit_tt] X A timing $kit_tt]

test datasheets-4.1 {the table's last slew is read, a slew just past it is refused} -body {
    list [string is double -strict [datasheets::table_value $library_tt $clock_q cell_rise {0.4 0.01} $lib_tt]] \
        [outcome {datasheets::table_value $library_tt $clock_q cell_rise {0.4001 0.01} $lib_tt}]
} -result [list 1 [list error "$lib_tt: cell_rise of CLK: 0.4001 is outside the table's indices 0.02 to 0.4"]]

test datasheets-4.2 {a load below the kit table's first is refused} -body {
    outcome {datasheets::table_value $kit_tt_library $kit_a_x cell_rise {0.1 0.0009} $kit_tt}
} -result [list error "$kit_tt: cell_rise of A: 0.0009 is outside the table's indices 0.001 to 0.3"]

test datasheets-4.3 {a point between the fisbox table's indices is refused where a table point is asked for} -body {
    outcome {datasheets::table_value $library_tt $clock_q cell_rise {0.1 0.011} $lib_tt 1}
} -result [list error "$lib_tt: 0.1 ns, 0.011 pF is not a point of the cell_rise table of CLK"]

test datasheets-4.4 {a specify point outside the tables stops the generator} -setup {
    set saved $views::specify_points
    dict set views::specify_points delay_gate {0.5 0.01}
} -body {
    outcome {datasheets::main [list -out [file join $scratch outside]]}
} -cleanup {
    set views::specify_points $saved
} -result [list error "$lib_tt: 0.5 ns, 0.01 pF is not a point of the cell_rise table of CLK"]

puts "pages"

test datasheets-5.1 {every cell has a page, and every page says what made it} -setup {
    file delete -force [file join $scratch pages]
} -body {
    datasheets::main [list -out [file join $scratch pages]]
    lmap file [lsort [glob -tails -directory [file join $scratch pages] *.rst]] {
        set text [fileutil::cat [file join $scratch pages $file]]
        list $file [string match ".. Generated by gen/datasheets.tcl from *" $text] \
            [string match "*Do not edit.*" [lindex [split $text =] 0]]
    }
} -result {{fisbox_and2_1.rst 1 1} {fisbox_clkbuf_4.rst 1 1} {fisbox_fill_1.rst 1 1} {fisbox_tap_1.rst 1 1} {fisbox_xor2_1.rst 1 1} {index.rst 1 1}}

test datasheets-5.6 {the committed pages equal the ones just generated} -body {
    lmap file [lsort [glob -tails -directory [file join $scratch pages] *.rst]] {
        list $file [expr {[fileutil::cat [file join $scratch pages $file]] eq [fileutil::cat [file join doc cells $file]]}]
    }
} -result {{fisbox_and2_1.rst 1} {fisbox_clkbuf_4.rst 1} {fisbox_fill_1.rst 1} {fisbox_tap_1.rst 1} {fisbox_xor2_1.rst 1} {index.rst 1}}

set page [fileutil::cat [file join $scratch pages fisbox_and2_1.rst]]
set lib_text [fileutil::cat $lib_tt]
set kit_text [fileutil::cat $kit_tt]

test datasheets-5.2 {the AND's CLK to Q rise at tt is the Liberty's value at 0.1 ns, 0.01 pF} -body {
    lassign [hand_table $lib_text fisbox_and2_1 Q CLK cell_rise delay_gate] slews loads rows
    set value [lindex $rows [lsearch -real $slews 0.1] [lsearch -real $loads 0.01]]
    set hand [format %.1f [expr {1000 * $value}]]
    set shown [lindex [page_row $page "``CLK`` to ``Q``"] 0]
    list [expr {$hand eq $shown}] $hand $shown
} -match glob -result {1 *}

test datasheets-5.3 {the kit AND's A to X rise at tt is its table interpolated by hand} -body {
    lassign [hand_table $kit_text sg13g2_and2_1 X A cell_rise ""] slews loads rows
    lassign [around $slews 0.1] i x
    lassign [around $loads 0.01] j y
    set value [expr {(1 - $x) * ((1 - $y) * [lindex $rows $i $j] + $y * [lindex $rows $i $j+1]) \
        + $x * ((1 - $y) * [lindex $rows $i+1 $j] + $y * [lindex $rows $i+1 $j+1])}]
    set hand [format %.1f [expr {1000 * $value}]]
    set shown [lindex [page_row $page "``sg13g2_and2_1`` ``A`` to ``X``"] 0]
    list [expr {$hand eq $shown}] $hand $shown
} -match glob -result {1 *}

test datasheets-5.4 {a cycle of the AND is its outputs' mean rise and fall energy plus C*V^2} -body {
    set energies [list]
    foreach output {Q Q_N} {
        set sum [expr {0.01 * 1.2 * 1.2}]
        foreach kind {rise_power fall_power} {
            lassign [hand_table $lib_text fisbox_and2_1 $output CLK $kind energy_gate] slews loads rows
            set sum [expr {$sum + [lindex $rows [lsearch -real $slews 0.1] [lsearch -real $loads 0.01]]}]
        }
        lappend energies $sum
    }
    set hand [format %.2f [expr {500 * [tcl::mathop::+ {*}$energies]}]]
    set shown [lindex [page_row $page "mean of the outputs"] 0]
    list [expr {$hand eq $shown}] $hand $shown
} -match glob -result {1 *}

test datasheets-5.5 {the charge table holds the results file's figures at ss} -body {
    set values [dict get [datasheets::read_results char/results_ss.txt ss] values]
    set file [list [format %.3f [dict get $values fisbox_and2_1.charge_fc.A_N.B]] \
        [format %.3f [dict get $values fisbox_and2_1.charge_spread_pct]]]
    set shown [list [lindex [page_row $page "``A_N``, ``B``"] 1] [lindex [page_row $page "spread (%)"] 1]]
    list [expr {$file eq $shown}] $file $shown
} -match glob -result {1 *}

cleanupTests
