# fisbox_and2_1 placement
source [file join [file dirname [info script]] sabl.tcl]

sabl::draw fisbox_and2_1
