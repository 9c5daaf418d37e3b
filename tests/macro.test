# Macro description and view tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root gen views.tcl]
source [file join $root gen cells.tcl]

set scratch [file join build tests macro]
set cases [file join tests cases macro]
set typical lib/fisbox_tt_1p20V_25C.lib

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

proc refusal {path} {
    if {[catch {views::read_cell $path} message]} {
        return $message
    }
    return accepted
}

# Generate views of cells/ with the typical Liberty's delays, as make does,
# the macros' own typical Liberty too
proc generate {folder args} {
    set macros [lmap lib [lsort [glob -nocomplain lib/macro/*_tt_1p20V_25C.lib]] {list -liberty $lib}]
    lassign [run_views -out $folder -liberty $::typical {*}[concat {*}$macros] \
        {*}[lmap cell $args {string cat cells/ $cell .tcl}]] status output
    if {$status} {
        error "generator failed: $output"
    }
    return $output
}

puts "descriptions with instances"

test macro-1.1 {a chain of two clock drivers is accepted} -body {
    set cell [views::read_cell $cases/fisbox_chain.tcl]
    list [dict get $cell name] [llength [dict get $cell devices]] \
        [lmap instance [dict get $cell instances] {list [dict get $instance name] [dict get $instance cell]}]
} -result {fisbox_chain 0 {{U1 fisbox_clkbuf_4} {U2 fisbox_clkbuf_4}}}

test macro-1.2 {fisbox_sbox4 holds the eight gates and the clock driver, and no device} -body {
    set sbox [views::read_cell cells/fisbox_sbox4.tcl]
    list [llength [dict get $sbox devices]] \
        [lsort [lmap instance [dict get $sbox instances] {string cat [dict get $instance name] = [dict get $instance cell]}]]
} -result {0 {UCLK=fisbox_clkbuf_4 UT1=fisbox_and2_1 UT2=fisbox_and2_1 UT3=fisbox_and2_1 UT4=fisbox_and2_1 UY0=fisbox_xor2_1 UY1=fisbox_xor2_1 UY2=fisbox_xor2_1 UY3=fisbox_xor2_1}}

test macro-1.3 {fisbox_sbox4 has the macro's ports in order} -body {
    dict get $sbox ports
} -result {Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N X0 X0_N X1 X1_N X2 X2_N X3 X3_N CLK VDD VSS}

test macro-1.4 {the clock driver takes CLK and clocks every gate from CLKI} -body {
    lmap instance [dict get $sbox instances] {
        set connections [dict get $instance connections]
        if {[dict get $instance cell] eq "fisbox_clkbuf_4"} {
            list [dict get $instance name] [dict get $connections A] [dict get $connections X]
        } else {
            dict get $connections CLK
        }
    }
} -result {CLKI CLKI CLKI CLKI CLKI CLKI CLKI CLKI {UCLK CLK CLKI}}

puts "refused descriptions"

# Name each refused case and the message it must be refused with
set refused {
    fisbox_unknowncell    {instance U1: no circuit description cells/fisbox_nand9_1.tcl}
    fisbox_connectedtwice {instance U2: port X of fisbox_clkbuf_4 is connected twice}
    fisbox_unconnected    {instance U2: port VSS of fisbox_clkbuf_4 is not connected}
    fisbox_unsupplied     {instance U1: ports VDD, VSS of fisbox_clkbuf_4 are not connected}
    fisbox_both           {both devices and instances given, and a description has one or the other}
    fisbox_unknownport    {instance U1: fisbox_clkbuf_4 has no port C}
    fisbox_oddpairs       {instance U1: needs PIN NET pairs, got 'X Z A A VDD VDD VSS'}
    fisbox_nested         {instance U1: fisbox_sbox4 is a macro, and a macro cannot hold another macro}
    fisbox_twice          {instance U1 given twice}
    fisbox_badnet         {instance U1: net 'A.1' on port A is not a name of letters, digits and _}
    fisbox_badcell        {instance U1: '../cells/fisbox_clkbuf_4' is not a cell name of the form fisbox_NAME}
    fisbox_chain_1        {macro name 'fisbox_chain_1' is not of the form fisbox_NAME}
    fisbox_function       {function of Z given, but a macro takes its function from its instances}
    fisbox_unused         {port B reaches no instance}
    fisbox_drivenin       {input A is driven by X of U1}
    fisbox_undriven       {output Z is not driven}
    fisbox_drivers        {net Z is driven by X of U1 and X of U2}
    fisbox_nodriver       {line 11: net MIDD is driven by no instance, and reaches A of U2}
    fisbox_noload         {line 11: net MID reaches no input, only X of U1}
    fisbox_supplyoff      {line 11: instance U1: supply VDD is on A, which is not a supply port}
    fisbox_signalon       {line 11: instance U1: input A is on the supply VDD}
}

set number 0
foreach {name message} $refused {
    set path $cases/$name.tcl
    test macro-2.[incr number] "$name is refused by read_cell, naming the path" -body {
        refusal $path
    } -result "$path: $message"

    test macro-2.[incr number] "$name makes the command line exit 1 and write nothing" -body {
        set out [workspace $name]
        lassign [run_views -out $out $path] status output
        list $status $output [glob -nocomplain -directory $out *]
    } -result [list 1 "views: $path: $message" {}]
}

# A leaf cell still needs its drive, and the message is the one it always had
test macro-2.[incr number] {a leaf cell without a drive is still refused} -body {
    refusal tests/cases/fisbox_badname_1.tcl
} -result {tests/cases/fisbox_badname_1.tcl: cell name 'fisbox_inv' is not of the form fisbox_FUNCTION_DRIVE}

puts "schematic"

set folder [workspace views]
if {[catch {generate $folder fisbox_and2_1 fisbox_xor2_1 fisbox_clkbuf_4 fisbox_sbox4} problem]} {
    puts $problem
}

test macro-3.1 {the schematic is one subcircuit of the macro's ports} -body {
    set lines [split [string trim [slurp $folder/spice/fisbox_sbox4.spice]] \n]
    list [lindex $lines 2] [lindex $lines end]
} -result {{.subckt fisbox_sbox4 Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N X0 X0_N X1 X1_N X2 X2_N X3 X3_N CLK VDD VSS} {.ends fisbox_sbox4}}

test macro-3.2 {the schematic instantiates the gates and the clock driver in the cells' port order} -body {
    lsearch -all -inline -glob $lines {XU[TC]*}
} -result {{XUT1 T1 T1_N X3 X3_N X2 X2_N CLKI VDD VSS fisbox_and2_1} {XUT2 T2 T2_N X2 X2_N X1 X1_N CLKI VDD VSS fisbox_and2_1} {XUT3 T3 T3_N Y3 Y3_N Y2 Y2_N CLKI VDD VSS fisbox_and2_1} {XUT4 T4 T4_N Y2 Y2_N Y1 Y1_N CLKI VDD VSS fisbox_and2_1} {XUCLK CLKI CLK VDD VSS fisbox_clkbuf_4}}

# Hold every X line to the .subckt line of its cell's own schematic
test macro-3.3 {every instance line has as many nets as its cell has ports} -body {
    set wrong {}
    set count 0
    foreach line [lsearch -all -inline -glob $lines X*] {
        incr count
        set cell [lindex $line end]
        set ports [lrange [lindex [split [slurp $folder/spice/$cell.spice] \n] 2] 2 end]
        if {[llength $line] - 2 != [llength $ports]} {
            lappend wrong $line
        }
    }
    list $count $wrong
} -result {9 {}}

puts "model"

test macro-4.1 {with the library's typical Liberty only, the model has no specify block and says why} -body {
    set out [workspace typical_only]
    lassign [run_views -out $out -liberty $typical cells/fisbox_sbox4.tcl] status output
    set text [slurp $out/verilog/fisbox_sbox4.v]
    list $status [lindex [split $text \n] 2] [regexp {specify} [string map {"No specify block" ""} $text]]
} -result {0 {// No specify block: lib/fisbox_tt_1p20V_25C.lib holds no fisbox_sbox4, so the delays are the instances' own.} 0}

test macro-4.6 {with the macro's own Liberty too, the model takes its path delays from it} -body {
    set text [slurp $folder/verilog/fisbox_sbox4.v]
    list [lrange [split $text \n] 2 3] [regexp -inline -line {^    \(CLK => Y0\).*$} $text] \
        [llength [regexp -all -inline -line {^    \(\S+ => \S+\) = .*$} $text]]
} -result {{{// Path delays from lib/macro/fisbox_sbox4_tt_1p20V_25C.lib at the table point named on each line.} {// The instances' models keep their own delays as well.}} {{    (CLK => Y0) = (1.3398, 0.5337); // rise, fall at 0.05 ns, 0.005 pF}} 64}

test macro-4.7 {a cell that two Liberty files hold fails} -body {
    set out [workspace twolibs]
    run_views -out $out -liberty $typical -liberty $typical cells/fisbox_and2_1.tcl
} -result {1 {views: fisbox_and2_1 is in more than one Liberty: lib/fisbox_tt_1p20V_25C.lib, lib/fisbox_tt_1p20V_25C.lib}}

test macro-4.2 {the model instantiates the cells by named ports, without supplies} -body {
    regexp -inline -line {^  fisbox_xor2_1 UY0 .*$} $text
} -result {{  fisbox_xor2_1 UY0 (.Q(Y0), .Q_N(Y0_N), .A(X2), .A_N(X2_N), .B(T4), .B_N(T4_N), .CLK(CLKI));}}

test macro-4.3 {without a Liberty the model has neither a specify block nor its note} -body {
    set out [workspace noliberty]
    lassign [run_views -out $out cells/fisbox_sbox4.tcl] status output
    set plain [slurp $out/verilog/fisbox_sbox4.v]
    list $status $output [regexp {specify} $plain]
} -result {0 {views: fisbox_sbox4 (9 instances)} 0}

test macro-4.4 {a macro that the Liberty holds takes its delays from it} -body {
    set out [workspace chainlib]
    lassign [run_views -out $out -liberty $cases/chain.lib $cases/fisbox_chain.tcl] status output
    set model [slurp $out/verilog/fisbox_chain.v]
    list $status [lindex [split $model \n] 2] [regexp -inline -line {^    \(A => Z\).*$} $model]
} -result {0 {// Path delays from tests/cases/macro/chain.lib at the table point named on each line.} {{    (A => Z) = (0.2500, 0.2000); // rise, fall at 0.1 ns, 0.01 pF}}}

test macro-4.5 {a leaf cell that the Liberty does not hold still fails} -body {
    set out [workspace absent]
    lassign [run_views -out $out -liberty $typical tests/cases/fisbox_w015_1.tcl] status output
    list $status $output [glob -nocomplain -directory $out *]
} -result {1 {views: 0 cells fisbox_w015_1 in the Liberty} {}}

puts "simulation"

# Equation (1): output, cell, pin A, pin B
set equation {
    T1 and X3 X2
    T2 and X2 X1
    Y3 xor X1 T1
    Y2 xor X0 T2
    T3 and Y3 Y2
    Y1 xor X3 T3
    T4 and Y2 Y1
    Y0 xor X2 T4
}
set outputs {Y0 Y1 Y2 Y3}
set pairs {X0 X1 X2 X3}

# Values of every signal of equation (1) for the input X3 X2 X1 X0
proc sbox {value} {
    set values {}
    foreach pair $::pairs bit {0 1 2 3} {
        dict set values $pair [expr {($value >> $bit) & 1}]
    }
    foreach {out cell a b} $::equation {
        set va [dict get $values $a]
        set vb [dict get $values $b]
        dict set values $out [expr {$cell eq "and" ? $va & $vb : $va ^ $vb}]
    }
    return $values
}

# Input pairs that each output waits for, the gates firing only when both pairs have arrived
proc support {} {
    set support {}
    foreach pair $::pairs {
        dict set support $pair [list $pair]
    }
    foreach {out cell a b} $::equation {
        dict set support $out [lsort -unique [concat [dict get $support $a] [dict get $support $b]]]
    }
    return $support
}

# Testbench text: each cycle is an input value and the pair that arrives late, or ""
proc bench {cycles} {
    set rails [join [lmap output $::outputs {string cat $output ", " $output _N}] {, }]
    set show {}
    foreach phase {pre clk eval late fall} {
        dict set show $phase "\$display(\"%0d $phase [string repeat %b 8]\", cycle, $rails);"
    }
    set ports [lmap signal [concat [lmap output $::outputs {list $output ${output}_N}] \
        [lmap pair $::pairs {list $pair ${pair}_N}] CLK] {
        join [lmap name $signal {string cat . $name ( $name )}] {, }
    }]
    set lines [list "`timescale 1ns/10ps" "module bench;" "  integer cycle;" \
        "  reg CLK, [join [lmap pair $::pairs {string cat $pair ", " $pair _N}] {, }];" \
        "  wire $rails;" "  fisbox_sbox4 dut ([join $ports {, }]);" "  initial begin"]
    set number 0
    foreach cycle $cycles {
        lassign $cycle value late
        lappend lines "    cycle = $number;" \
            "    CLK = 0; [join [lmap pair $::pairs {string cat $pair " = 0; " $pair "_N = 0;"}]]" \
            "    #1 [dict get $show pre]" \
            "    CLK = 1;" \
            "    #1 [dict get $show clk]"
        set arrive {}
        foreach pair $::pairs bit {0 1 2 3} {
            set true [expr {($value >> $bit) & 1}]
            set assign "$pair = $true; ${pair}_N = [expr {!$true}];"
            if {$pair eq $late} {
                set delayed $assign
            } else {
                lappend arrive $assign
            }
        }
        lappend lines "    [join $arrive { }]" "    #1 [dict get $show eval]"
        if {$late ne ""} {
            lappend lines "    $delayed" "    #1 [dict get $show late]"
        }
        lappend lines "    CLK = 0;" "    #1 [dict get $show fall]"
        incr number
    }
    lappend lines "    \$finish;" "  end" "endmodule"
    return [join $lines \n]\n
}

# Rails Y0 Y0_N .. Y3 Y3_N that a phase must show, the outputs that wait
# for the late pair low
proc expected {value late phase} {
    if {$phase in {pre clk fall}} {
        return [string repeat 0 8]
    }
    set values [sbox $value]
    set support [support]
    set rails ""
    foreach output $::outputs {
        if {$phase eq "eval" && $late in [dict get $support $output]} {
            append rails 00
        } elseif {[dict get $values $output]} {
            append rails 10
        } else {
            append rails 01
        }
    }
    return $rails
}

# Simulate the cycles and list every phase whose rails differ from the reference
proc mismatches {models cycles folder {include ""}} {
    spit $folder/bench.v [bench $cycles]
    if {$include ne ""} {
        # the models' own includes bring in the cells
        exec iverilog -I $include -o $folder/bench.vvp $folder/bench.v {*}$models 2>@1
    } else {
        # every module is listed, so a macro's includes are dropped
        set listed {}
        foreach model $models {
            set text [slurp $model]
            if {[regexp -line {^`include} $text]} {
                set model [file join $folder stripped_[file tail $model]]
                spit $model [regsub -all -line {^`include.*$} $text ""]
            }
            lappend listed $model
        }
        exec iverilog -o $folder/bench.vvp $folder/bench.v {*}$listed 2>@1
    }
    set results {}
    foreach line [split [exec vvp -n $folder/bench.vvp 2>@1] \n] {
        if {[regexp {^(\d+) (\w+) ([01xz]{8})$} $line -> number phase rails]} {
            dict set results $number $phase $rails
        }
    }
    set misses {}
    set number 0
    foreach cycle $cycles {
        lassign $cycle value late
        set phases {pre clk eval fall}
        if {$late ne ""} {
            set phases {pre clk eval late fall}
        }
        foreach phase $phases {
            set want [expected $value $late $phase]
            set label "X=[format %04b $value][expr {$late eq "" ? "" : " $late late"}] $phase"
            if {![dict exists $results $number $phase]} {
                lappend misses "$label: no output"
            } elseif {[dict get $results $number $phase] ne $want} {
                lappend misses "$label: Y0 Y0_N .. Y3 Y3_N = [dict get $results $number $phase], expected $want"
            }
        }
        incr number
    }
    return $misses
}

# Every input with the pairs together, then with each pair late in turn
set all {}
set late {}
for {set value 0} {$value < 16} {incr value} {
    lappend all [list $value ""]
    foreach pair $pairs {
        lappend late [list $value $pair]
    }
}
set models [lmap cell {fisbox_and2_1 fisbox_xor2_1 fisbox_clkbuf_4 fisbox_sbox4} {
    string cat $folder/verilog/ $cell .v
}]

# Fail, never skip, when the simulator is missing
test macro-5.1 {iverilog and vvp are on PATH} -body {
    list [expr {[auto_execok iverilog] ne ""}] [expr {[auto_execok vvp] ne ""}]
} -result {1 1}

# Hold the transcription of equation (1) to the published PRIDE table
test macro-5.2 {equation (1) gives the PRIDE Sbox} -body {
    lmap cycle $all {
        set values [sbox [lindex $cycle 0]]
        format %X [expr {[dict get $values Y3] << 3 | [dict get $values Y2] << 2 |
            [dict get $values Y1] << 1 | [dict get $values Y0]}]
    }
} -result {0 4 8 F 1 5 E 9 2 7 A C B D 6 3}

test macro-5.3 {each output waits for the pairs that equation (1) reads} -body {
    set support [support]
    lmap output $outputs {list $output [dict get $support $output]}
} -result {{Y0 {X0 X1 X2 X3}} {Y1 {X0 X1 X2 X3}} {Y2 {X0 X1 X2}} {Y3 {X1 X2 X3}}}

test macro-5.4 {the model gives the 16 values with one rail high in evaluation and none in precharge} -body {
    mismatches $models $all [workspace all]
} -result {}

test macro-5.5 {outputs that wait for a late pair stay low, and resolve when it arrives} -body {
    mismatches $models $late [workspace late]
} -result {}

test macro-5.6 {the committed library model behaves the same} -body {
    mismatches verilog/fisbox.v [concat $all $late] [workspace library]
} -result {}

test macro-5.9 {the macro's model alone reads its cells through its includes} -body {
    mismatches [list $folder/verilog/fisbox_sbox4.v] $all [workspace included] $folder/verilog
} -result {}

# Make sure both comparisons can fail at all
test macro-5.7 {a macro with the rails of X2 swapped at UY0 is caught} -body {
    set out [workspace swapped]
    set text [slurp $folder/verilog/fisbox_sbox4.v]
    spit $out/fisbox_sbox4.v [string map {".A(X2), .A_N(X2_N), .B(T4)" ".A(X2_N), .A_N(X2), .B(T4)"} $text]
    set misses [mismatches [lreplace $models end end $out/fisbox_sbox4.v] $all $out]
    list [llength $misses] [lindex $misses 0]
} -result {16 {X=0000 eval: Y0 Y0_N .. Y3 Y3_N = 10010101, expected 01010101}}

test macro-5.8 {an AND whose Q_N fires without its B pair is caught by the late pairs only} -body {
    set out [workspace early]
    spit $out/fisbox_and2_1.v [join {
        "`timescale 1ns/10ps"
        "module fisbox_and2_1 (Q, Q_N, A, A_N, B, B_N, CLK);"
        "  output Q, Q_N;"
        "  input A, A_N, B, B_N, CLK;"
        "  assign Q = CLK & A & B;"
        "  assign Q_N = CLK & (A_N | B_N);"
        "endmodule"
    } \n]\n
    set early [lreplace $models 0 0 $out/fisbox_and2_1.v]
    list [llength [mismatches $early $all $out]] [expr {[llength [mismatches $early $late $out]] > 0}]
} -result {0 1}

puts "library views"

# Build the library views from fresh cell views and the committed abstracts
test macro-6.1 {the committed library schematic and model end with the macro and equal fresh ones} -body {
    set out [workspace library_views]
    set cells [cells::leaves signoff/fisbox.toml]
    generate $out {*}$cells fisbox_sbox4
    file mkdir $out/lef
    foreach cell $cells {
        file copy lef/$cell.lef $out/lef
    }
    exec [info nameofexecutable] gen/library.tcl -out $out -macro fisbox_sbox4 {*}$cells
    list [regexp -all -inline -line {^\.subckt \S+} [slurp spice/fisbox.spice]] \
        [expr {[slurp spice/fisbox.spice] eq [slurp $out/spice/fisbox.spice]}] \
        [expr {[slurp verilog/fisbox.v] eq [slurp $out/verilog/fisbox.v]}]
} -result {{{.subckt fisbox_and2_1} {.subckt fisbox_xor2_1} {.subckt fisbox_clkbuf_4} {.subckt fisbox_tap_1} {.subckt fisbox_fill_1} {.subckt fisbox_sbox4}} 1 1}

# Keep the scratch folders only when something failed
if {!$::tcltest::numTests(Failed)} {
    file delete -force $scratch
    catch {file delete [file join build tests]}
    catch {file delete build}
}

cleanupTests
