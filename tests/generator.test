# Cell view generator tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root gen views.tcl]

set scratch [file join build tests generator]

# Take the cells from the sign-off configuration, the library's one list
source [file join $root gen cells.tcl]
set gates [cells::sabl signoff/fisbox.toml]
set logic [cells::gates signoff/fisbox.toml]
set fillers [lmap cell [cells::leaves signoff/fisbox.toml] {
    if {$cell in $logic} continue
    set cell
}]

# Give each test an empty folder of its own
proc workspace {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the generator as a user would, returning the exit code and output
proc run_views {args} {
    set code [catch {exec [info nameofexecutable] gen/views.tcl {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# Return the message a description is refused with, or accepted
proc refusal {path} {
    if {[catch {views::read_cell $path} message]} {
        return $message
    }
    return accepted
}

# Generate cells/ views as make does, with the typical Liberty's delays
proc generate {folder args} {
    set macros [lmap lib [lsort [glob -nocomplain lib/macro/*_tt_1p20V_25C.lib]] {list -liberty $lib}]
    lassign [run_views -out $folder -liberty lib/fisbox_tt_1p20V_25C.lib {*}[concat {*}$macros] \
        {*}[lmap cell $args {string cat cells/ $cell .tcl}]] status output
    if {$status} {
        error "generator failed: $output"
    }
    return $output
}

# Count the X lines of a schematic by model
proc spice_devices {path} {
    set counts [dict create devices 0 sg13_lv_nmos 0 sg13_lv_pmos 0 other 0]
    foreach line [split [slurp $path] \n] {
        if {![string match X* $line]} {
            continue
        }
        dict incr counts devices
        set model [lindex $line 5]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            dict incr counts $model
        } else {
            dict incr counts other
        }
    }
    return $counts
}

# Count the devices of a description by role and type
proc dict_devices {cell} {
    set counts [dict create devices 0 dpdn 0 nmos 0 pmos 0]
    foreach device [dict get $cell devices] {
        dict incr counts devices
        foreach key {role type} {
            if {[dict get $device $key] in {dpdn nmos pmos}} {
                dict incr counts [dict get $device $key]
            }
        }
    }
    return $counts
}

# List the inputs CLK A A_N B B_N, leaving out every state where a pair is 1 1
proc legal_vectors {} {
    set vectors {}
    for {set index 0} {$index < 32} {incr index} {
        set vector [split [format %05b $index] ""]
        lassign $vector clk a a_n b b_n
        if {!($a && $a_n) && !($b && $b_n)} {
            lappend vectors $vector
        }
    }
    return $vectors
}

# Compute Q Q_N from the architecture table, independently of the descriptions
proc expected {gate vector} {
    lassign $vector clk a a_n b b_n
    switch $gate {
        fisbox_and2_1 {
            set q [expr {$clk & $a & $b}]
            set q_n [expr {$clk & (($a_n & ($b | $b_n)) | ($b_n & ($a | $a_n)))}]
        }
        fisbox_xor2_1 {
            set q [expr {$clk & (($a & $b_n) | ($a_n & $b))}]
            set q_n [expr {$clk & (($a & $b) | ($a_n & $b_n))}]
        }
        default {
            error "no reference for $gate"
        }
    }
    return $q$q_n
}

proc describe {vector} {
    join [lmap name {CLK A A_N B B_N} value $vector {string cat $name = $value}]
}

# Simulate a model over every legal vector, returning vector -> Q Q_N
proc simulate {model module folder} {
    set lines [list "`timescale 1ns/10ps" "module testbench;" \
        "  reg CLK, A, A_N, B, B_N;" "  wire Q, Q_N;" \
        "  $module dut (.Q(Q), .Q_N(Q_N), .A(A), .A_N(A_N), .B(B), .B_N(B_N), .CLK(CLK));" \
        "  initial begin"]
    foreach vector [legal_vectors] {
        lappend lines "    {CLK, A, A_N, B, B_N} = 5'b[join $vector {}];" \
            {    #1 $display("%b%b%b%b%b %b%b", CLK, A, A_N, B, B_N, Q, Q_N);}
    }
    lappend lines "  end" "endmodule"
    set bench [file join $folder testbench.v]
    set program [file join $folder testbench.vvp]
    spit $bench [join $lines \n]\n

    exec iverilog -o $program $bench $model 2>@1
    set results {}
    foreach line [split [exec vvp -n $program] \n] {
        if {[regexp {^([01]{5}) ([01xz]{2})$} $line -> inputs outputs]} {
            dict set results $inputs $outputs
        }
    }
    return $results
}

# List every vector where a model differs from the reference
proc mismatches {gate model folder} {
    set results [simulate $model $gate $folder]
    set misses {}
    foreach vector [legal_vectors] {
        set key [join $vector ""]
        set want [expected $gate $vector]
        if {![dict exists $results $key]} {
            lappend misses "[describe $vector]: no output"
        } elseif {[dict get $results $key] ne $want} {
            lappend misses "[describe $vector]: Q Q_N = [dict get $results $key],\
                expected $want"
        }
    }
    return $misses
}

puts "missing description"

set absent tests/cases/fisbox_absent_1.tcl

test generator-1.1 {a missing description is refused by read_cell, naming the path} -body {
    list [file exists $absent] [refusal $absent]
} -result [list 0 "$absent: no such circuit description"]

test generator-1.2 {a missing description makes the command line exit 1, naming the path} -body {
    run_views -out [workspace generator-1.2] $absent
} -result [list 1 "views: $absent: no such circuit description"]

puts "garbled descriptions"

# Name each refused case and the message it must be refused with
set refused {
    fisbox_braces_1        {unbalanced braces or quotes}
    fisbox_unknown_1       {invalid command name "transistor"}
    fisbox_wtext_1         {device MN: W = 'wide' um is not a size of at least 0.15 um}
    fisbox_w014_1          {device MN: W = '0.14' um is not a size of at least 0.15 um}
    fisbox_l012_1          {device MP: L = '0.12' um is not a size of at least 0.13 um}
    fisbox_nets3_1         {device MN: needs four nets (drain gate source bulk), got 'Q A VSS'}
    fisbox_nofunction_1    {output Q_N has no function}
    fisbox_notinput_1      {function of Q names VDD, which is not an input}
    fisbox_misnamed_1      {describes fisbox_inv_1, not fisbox_misnamed_1}
    fisbox_badname_1       {cell name 'fisbox_inv' is not of the form fisbox_FUNCTION_DRIVE}
    fisbox_withoutkit_1    {no kit given}
    fisbox_withoutcell_1   {no name given}
    fisbox_unknowntype_1   {device MN: unknown type 'sg13_lv_nmos'}
    fisbox_unknownrole_1   {device MN: unknown role 'pulldown'}
    fisbox_deviceargs_1    {wrong # args: should be "device name role type w l nets"}
    fisbox_twodevices_1    {device MN given twice}
    fisbox_twofunctions_1  {function of Q given twice}
    fisbox_noports_1       {no ports given}
    fisbox_porttwice_1     {a port is listed twice}
    fisbox_nodirection_1   {port A has no direction}
    fisbox_notport_1       {B is not a port}
    fisbox_twodirections_1 {port A is given more than one direction}
    fisbox_functioninput_1 {function given for A, which is not an output}
    fisbox_badchar_1       {function of Q has a character other than names, ( ) & | !}
    fisbox_unreached_1     {port B reaches no device}
    fisbox_noinclude_1     {include include/absent.tcl: no such file}
    fisbox_includebraces_1 {in include/braces.tcl: unbalanced braces or quotes}
    fisbox_nest5_1         {in include/nest_1.tcl: in nest_2.tcl: in nest_3.tcl: in nest_4.tcl: include nested too deep at nest_5.tcl}
}

set number 0
foreach {name message} $refused {
    set path tests/cases/$name.tcl
    test generator-2.[incr number] "$name is refused by read_cell, naming the path" -body {
        refusal $path
    } -result "$path: $message"

    # Check the command line too, and that nothing is written
    test generator-2.[incr number] "$name makes the command line exit 1, naming the path" -body {
        set out [workspace $name]
        lassign [run_views -out $out $path] status output
        list $status $output [glob -nocomplain -directory $out *]
    } -result [list 1 "views: $path: $message" {}]
}

test generator-2.[incr number] {W at exactly 0.15 um is accepted} -body {
    set cell [views::read_cell tests/cases/fisbox_w015_1.tcl]
    lmap device [dict get $cell devices] {dict get $device w}
} -result {0.5 0.15}

test generator-2.[incr number] {W at exactly 0.15 um reaches the schematic} -body {
    set out [workspace generator-2.w015]
    lassign [run_views -out $out tests/cases/fisbox_w015_1.tcl] status
    list $status [regexp {\nXMN Q A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1\n} \
        [slurp $out/spice/fisbox_w015_1.spice]]
} -result {0 1}

test generator-2.[incr number] {L at exactly 0.13 um is accepted} -body {
    set cell [views::read_cell tests/cases/fisbox_l013_1.tcl]
    lmap device [dict get $cell devices] {dict get $device l}
} -result {0.13 0.13}

test generator-2.[incr number] {L at exactly 0.13 um reaches the schematic} -body {
    set out [workspace generator-2.l013]
    lassign [run_views -out $out tests/cases/fisbox_l013_1.tcl] status
    list $status [regexp {\nXMP Q A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1\n} \
        [slurp $out/spice/fisbox_l013_1.spice]]
} -result {0 1}

puts "process kit"

set nokit tests/cases/fisbox_nokit_1.tcl

test generator-3.1 {kit nokit is refused by read_cell} -body {
    refusal $nokit
} -result "$nokit: kit 'nokit' is not supported, only 'ihp-sg13g2'"

test generator-3.2 {kit nokit makes the command line exit 1 and write nothing} -body {
    set out [workspace generator-3.2]
    lassign [run_views -out $out $nokit] status output
    list $status $output [glob -nocomplain -directory $out *]
} -result [list 1 "views: $nokit: kit 'nokit' is not supported, only 'ihp-sg13g2'" {}]

puts "schematics"

# Let the tests below fail one by one if the generator stops here
set folder [workspace schematics]
if {[catch {generate $folder {*}$gates {*}$fillers} problem]} {
    puts $problem
}

set number 0
foreach gate $gates {
    test generator-4.[incr number] "$gate schematic has 18 sg13_lv devices, 12 nmos and 6 pmos" -body {
        spice_devices $folder/spice/$gate.spice
    } -result {devices 18 sg13_lv_nmos 12 sg13_lv_pmos 6 other 0}

    test generator-4.[incr number] "$gate description has 18 devices, 6 of role dpdn" -body {
        dict_devices [views::read_cell cells/$gate.tcl]
    } -result {devices 18 dpdn 6 nmos 12 pmos 6}
}
foreach filler $fillers {
    test generator-4.[incr number] "$filler schematic has no devices" -body {
        spice_devices $folder/spice/$filler.spice
    } -result {devices 0 sg13_lv_nmos 0 sg13_lv_pmos 0 other 0}

    test generator-4.[incr number] "$filler description has no devices" -body {
        dict_devices [views::read_cell cells/$filler.tcl]
    } -result {devices 0 dpdn 0 nmos 0 pmos 0}
}

test generator-4.[incr number] "fisbox_clkbuf_4 schematic has two inverters, 2 nmos and 2 pmos" -body {
    generate $folder fisbox_clkbuf_4
    spice_devices $folder/spice/fisbox_clkbuf_4.spice
} -result {devices 4 sg13_lv_nmos 2 sg13_lv_pmos 2 other 0}

puts "functional models"

# Check the clock driver's model against its function
test generator-5.0 {the clock driver's model follows A} -body {
    set out [workspace generator-5.clkbuf]
    generate $out fisbox_clkbuf_4
    spit $out/bench.v [join {
        "`timescale 1ns/10ps"
        "module bench;"
        "  reg A;"
        "  wire X;"
        "  fisbox_clkbuf_4 dut (.X(X), .A(A));"
        "  initial begin"
        "    A = 0; #1 $display(\"A=%b X=%b\", A, X);"
        "    A = 1; #1 $display(\"A=%b X=%b\", A, X);"
        "    A = 0; #1 $display(\"A=%b X=%b\", A, X);"
        "  end"
        "endmodule"
    } \n]\n
    exec iverilog -o $out/bench.vvp $out/bench.v $out/verilog/fisbox_clkbuf_4.v
    regexp -all -inline -line {^A=. X=.$} [exec vvp $out/bench.vvp]
} -result {{A=0 X=0} {A=1 X=1} {A=0 X=0}}

# Fail, never skip, when the simulator is missing
test generator-5.1 {iverilog and vvp are on PATH} -body {
    list [expr {[auto_execok iverilog] ne ""}] [expr {[auto_execok vvp] ne ""}]
} -result {1 1}

test generator-5.2 {the reference covers 18 legal input states} -body {
    llength [legal_vectors]
} -result 18

set number 2
foreach gate $gates {
    test generator-5.[incr number] "$gate model matches the reference for every legal input" -body {
        set out [workspace generator-5.$gate]
        generate $out $gate
        mismatches $gate $out/verilog/$gate.v $out
    } -result {}
}

# Make sure the comparison can fail at all
test generator-5.[incr number] {a model whose Q_N ignores the B pair is caught} -body {
    set out [workspace generator-5.wrong]
    spit $out/wrong.v [join {
        "`timescale 1ns/10ps"
        "module fisbox_and2_1 (Q, Q_N, A, A_N, B, B_N, CLK);"
        "  output Q, Q_N;"
        "  input A, A_N, B, B_N, CLK;"
        "  assign Q = CLK & A & B;"
        "  assign Q_N = CLK & (A_N | B_N);"
        "endmodule"
    } \n]\n
    set misses [mismatches fisbox_and2_1 $out/wrong.v $out]
    list [expr {[llength $misses] > 0}] \
        [expr {"CLK=1 A=0 A_N=1 B=0 B_N=0: Q Q_N = 01, expected 00" in $misses}]
} -result {1 1}

puts "headers and committed views"

# Regenerate every description in cells/, not only the four above
set cells [lsort [lmap path [glob cells/fisbox_*.tcl] {file rootname [file tail $path]}]]
set folder [workspace committed]
if {[catch {generate $folder {*}$cells} problem]} {
    puts $problem
}

set number 0
foreach cell $cells {
    foreach {view extension comment} {spice spice * verilog v //} {
        set file $cell.$extension
        test generator-6.[incr number] "$view/$file header names the generator and the description" -body {
            lrange [split [slurp $folder/$view/$file] \n] 0 1
        } -match glob -result [list "[string map {* \\*} $comment] $cell: ?*" \
            "[string map {* \\*} $comment] Generated by gen/views.tcl from cells/$cell.tcl. Do not edit."]

        test generator-6.[incr number] "committed $view/$file equals a fresh one" -body {
            expr {[file exists $view/$file] && [slurp $view/$file] eq [slurp $folder/$view/$file]}
        } -result 1
    }
}

# The library view fisbox of gen/library.tcl sits beside the cell views
test generator-6.[incr number] {spice/ and verilog/ hold one view per description and the library view} -body {
    list [lsort [lmap path [glob -nocomplain spice/*] {file tail $path}]] \
        [lsort [lmap path [glob -nocomplain verilog/*] {file tail $path}]]
} -result [list [lsort [lmap cell [list {*}$cells fisbox] {string cat $cell .spice}]] \
    [lsort [lmap cell [list {*}$cells fisbox] {string cat $cell .v}]]]

# Refuse malformed sizes, expressions and directions
puts "malformed values"

test generator-7.1 {W of NaN is refused} -body {
    refusal tests/cases/fisbox_wnan_1.tcl
} -match glob -result "tests/cases/fisbox_wnan_1.tcl: device MN: W = 'NaN' um*"

test generator-7.2 {W of Inf is refused} -body {
    refusal tests/cases/fisbox_winf_1.tcl
} -match glob -result "tests/cases/fisbox_winf_1.tcl: device MN: W = 'Inf' um*"

test generator-7.3 {W written in hexadecimal is refused} -body {
    refusal tests/cases/fisbox_whex_1.tcl
} -match glob -result "tests/cases/fisbox_whex_1.tcl: device MN: W = '0x1' um*"

test generator-7.4 {a function that is not an expression is refused} -body {
    refusal tests/cases/fisbox_badexpr_1.tcl
} -result "tests/cases/fisbox_badexpr_1.tcl: function of Q is not a well-formed expression"

test generator-7.5 {a pin declared twice is refused} -body {
    refusal tests/cases/fisbox_twice_1.tcl
} -result "tests/cases/fisbox_twice_1.tcl: port A is given more than one direction"

puts "nets with a single terminal"

# Name each misspelt net with the file and line of its device
set single {
    fisbox_xaa_1
        {line 20: net XAA has a single terminal, the source of MN_B1}
    fisbox_vs_1
        {line 14: net VS has a single terminal, the bulk of MN}
    fisbox_vslines_1
        {line 15: net VS has a single terminal, the bulk of MN}
    fisbox_vsinclude_1
        {in tests/cases/include/vs.tcl, line 3: net VS has a single terminal, the bulk of MN}
}

set number 0
foreach {name message} $single {
    set path tests/cases/$name.tcl
    test generator-8.[incr number] "$name is refused by read_cell, naming the net and its line" -body {
        refusal $path
    } -result "$path: $message"

    test generator-8.[incr number] "$name makes the command line exit 1 and write nothing" -body {
        set out [workspace $name]
        lassign [run_views -out $out $path] status output
        list $status $output [glob -nocomplain -directory $out *]
    } -result [list 1 "views: $path: $message" {}]
}

# A port is driven from outside, so one terminal is enough
test generator-8.[incr number] {the ports A and A_N of fisbox_and2_1 reach one terminal each and are accepted} -body {
    set cell [views::read_cell cells/fisbox_and2_1.tcl]
    set counts {}
    foreach port {A A_N} {
        set count 0
        foreach device [dict get $cell devices] {
            incr count [llength [lsearch -all -exact [dict get $device nets] $port]]
        }
        lappend counts $port $count
    }
    set counts
} -result {A 1 A_N 1}

puts "includes and the command line"

test generator-9.1 {includes nested four deep are accepted} -body {
    set cell [views::read_cell tests/cases/fisbox_nest4_1.tcl]
    lmap device [dict get $cell devices] {dict get $device name}
} -result {MP MN}

test generator-9.2 {the command line without descriptions exits 1 with its usage} -body {
    run_views
} -result {1 {views: usage: tclsh gen/views.tcl ?-out DIR? ?-liberty TYPICAL.lib ...? cells/CELL.tcl ...}}

puts "paths in headers"

# Run the generator from another folder, by its absolute path
proc run_views_in {folder args} {
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec [info nameofexecutable] [file join $::root gen views.tcl] \
            {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    if {$code} {
        error "generator failed in $folder: $output"
    }
    return $output
}

set number 0
foreach {place description} [list / [file join $root cells fisbox_and2_1.tcl] \
        build/tests/generator [file join .. .. .. cells fisbox_and2_1.tcl]] {
    test generator-10.[incr number] "views generated in $place from $description equal the committed ones" -body {
        set out [file normalize [workspace paths$number]]
        run_views_in $place -out $out -liberty [file join $::root lib fisbox_tt_1p20V_25C.lib] $description
        list [expr {[slurp $out/spice/fisbox_and2_1.spice] eq [slurp spice/fisbox_and2_1.spice]}] \
            [expr {[slurp $out/verilog/fisbox_and2_1.v] eq [slurp verilog/fisbox_and2_1.v]}]
    } -result {1 1}
}

# Keep the scratch folders only when something failed
if {!$::tcltest::numTests(Failed)} {
    file delete -force $scratch
    catch {file delete [file join build tests]}
    catch {file delete build}
}

cleanupTests
