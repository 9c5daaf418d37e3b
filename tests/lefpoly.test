# LEF pin poly tests

package require Tcl 8.6
package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*
configure -verbose bps
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases lefpoly]
source [file join $root layout lefpoly.tcl]

# Layers of each pin and of the obstructions, in order
proc layers {text} {
    set found {}
    set owner ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN {set owner [lindex $words 1]}
            OBS {set owner OBS}
            LAYER {lappend found $owner/[lindex $words 1]}
        }
    }
    return $found
}

puts "moving poly out of pins"

test lefpoly-1.1 {a pin's poly goes to the head of the obstructions} -body {
    set text [lefpoly::move [fileutil::cat [file join $cases with_obs.lef]]]
    list [layers $text] [regexp {OBS\n      LAYER GatPoly ;\n        RECT 0.100 0.500 0.230 1.500 ;\n      LAYER Metal1 ;} $text]
} -result {{A/Metal1 OBS/GatPoly OBS/Metal1} 1}

test lefpoly-1.2 {a macro without obstructions gets one for the moved poly, before its END} -body {
    set text [lefpoly::move [fileutil::cat [file join $cases without_obs.lef]]]
    list [layers $text] [string trim [lindex [split [string trim $text] \n] end]]
} -result {{A/Metal1 OBS/GatPoly} {END fisbox_case_2}}

test lefpoly-1.3 {a LEF without poly in its pins is unchanged} -body {
    set text [fileutil::cat [file join $cases with_obs.lef]]
    set once [lefpoly::move $text]
    string equal [lefpoly::move $once] $once
} -result 1

test lefpoly-1.4 {a pin poly shape that is not a rectangle or polygon fails, naming its line} -body {
    lefpoly::move [fileutil::cat [file join $cases garbled.lef]]
} -returnCodes error -result {line 5: cannot move 'VIA 0.100 0.500 Cont ;' out of a pin}

test lefpoly-1.5 {a LEF that ends inside a pin fails} -body {
    lefpoly::move [fileutil::cat [file join $cases truncated.lef]]
} -returnCodes error -result {the LEF ends inside a pin}

puts "committed views"

foreach path [lsort [glob -directory lef fisbox_*.lef]] {
    test lefpoly-2.[file rootname [file tail $path]] "no pin of $path holds poly" -body {
        set text [fileutil::cat $path]
        set pins [lsearch -all -inline -not [layers $text] OBS/*]
        list [llength $pins] [lsearch -all -inline $pins */GatPoly]
    } -match glob -result {[1-9]* {}}
}

cleanupTests
