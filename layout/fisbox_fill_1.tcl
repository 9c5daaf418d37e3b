# fisbox_fill_1 placement
source [file join [file dirname [info script]] lib.tcl]

fisbox::begin fisbox_fill_1 0.48
fisbox::frame
fisbox::finish "CORE SPACER"
