# Block LEF edge pins tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases lefblock]
source [file join $root layout lefblock.tcl]

set block [fileutil::cat [file join $cases block.lef]]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list error $message]
    }
    return ok
}

# The rectangles of one pin, or of the OBS on a layer
proc rects {text name {layer Metal2}} {
    set lines [split $text \n]
    set inside 0
    set found {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq [list PIN $name] || ($name eq "OBS" && [lindex $words 0] eq "OBS")} {
            set inside 1
        } elseif {$inside && ([lrange $words 0 1] eq [list END $name] || ($name eq "OBS" && $words eq "END"))} {
            set inside 0
        } elseif {$inside && [lindex $words 0] eq "LAYER"} {
            set current [lindex $words 1]
        } elseif {$inside && [lindex $words 0] eq "RECT" && $current eq $layer} {
            lappend found [lrange $words 1 4]
        }
    }
    return $found
}

puts "edge pins"

test lefblock-1.1 {a pin line to the top edge keeps its top 0.42 um} -body {
    rects [lefblock::edge_pins $block] TOP
} -result {{1.000 19.580 1.200 20.000}}

test lefblock-1.2 {the rest of the line joins the head of the Metal2 OBS} -body {
    rects [lefblock::edge_pins $block] OBS
} -result {{1.000 5.000 1.200 19.580} {2.000 1.000 8.000 19.000}}

test lefblock-1.3 {pins already within the band at the bottom and side edges stay whole} -body {
    set text [lefblock::edge_pins $block]
    list [rects $text LOW] [rects $text SIDE]
} -result {{{3.000 0.000 3.200 0.420}} {{9.700 7.000 10.000 7.500}}}

test lefblock-1.4 {a supply pin keeps its whole line} -body {
    rects [lefblock::edge_pins $block] VDD
} -result {{0.500 0.000 0.700 20.000}}

test lefblock-1.5 {a pin line just past the band from the edge is cut at the band} -body {
    set text [string map {"RECT 3.000 0.000 3.200 0.420" "RECT 3.000 0.000 3.200 0.430"} $block]
    list [rects [lefblock::edge_pins $text] LOW] [expr {{3.000 0.420 3.200 0.430} in [rects [lefblock::edge_pins $text] OBS]}]
} -result {{{3.000 0.000 3.200 0.420}} 1}

puts "refused abstracts"

test lefblock-2.1 {a signal pin with no shape at the edge fails} -body {
    outcome {lefblock::edge_pins [string map {"RECT 9.700 7.000 10.000 7.500" "RECT 9.000 7.000 9.300 7.500"} $block]}
} -result {error {pin SIDE has no Metal2 shape at the edge}}

test lefblock-2.2 {a signal pin on Metal1 fails} -body {
    outcome {lefblock::edge_pins [string map {"      LAYER Metal2 ;\n        RECT 3.000" "      LAYER Metal1 ;\n        RECT 3.000"} $block]}
} -result {error {pin LOW has a shape on Metal1, a block's signal pins are on Metal2}}

test lefblock-2.3 {a garbled rectangle fails} -body {
    outcome {lefblock::edge_pins [string map {"RECT 3.000 0.000 3.200 0.420 ;" "RECT 3.000 0.000 3.2x0 0.420 ;"} $block]}
} -result {error {not a number: '3.2x0'}}

test lefblock-2.4 {an abstract without SIZE or without OBS fails} -body {
    list [outcome {lefblock::edge_pins [string map {"SIZE 10.000 BY 20.000 ;" ""} $block]}] \
        [outcome {lefblock::edge_pins [regsub {  OBS.*  END\n} $block ""]}]
} -result {{error {no SIZE in the LEF text}} {error {no OBS in the LEF text}}}

puts "the macro's abstract"

test lefblock-3.1 {every signal pin of the macro is one Metal2 shape within 0.42 um of an edge} -body {
    set text [fileutil::cat lef/fisbox_sbox4.lef]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $text -> width height
    set bad {}
    foreach pin {Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N X0 X0_N X1 X1_N X2 X2_N X3 X3_N CLK} {
        set shapes [rects $text $pin]
        lassign [lindex $shapes 0] x1 y1 x2 y2
        set near [expr {$y2 >= $height - 1e-6 && $y1 >= $height - 0.42 - 1e-6
            || $y1 <= 1e-6 && $y2 <= 0.42 + 1e-6
            || $x2 >= $width - 1e-6 && $x1 >= $width - 0.42 - 1e-6
            || $x1 <= 1e-6 && $x2 <= 0.42 + 1e-6}]
        if {[llength $shapes] != 1 || !$near || [llength [rects $text $pin Metal1]]} {
            lappend bad $pin
        }
    }
    set bad
} -result {}

cleanupTests
