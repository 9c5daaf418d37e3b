# fisbox_offsite_1 placement, 1.00 um wide
source [file join [file dirname [info script]] .. .. .. layout lib.tcl]

fisbox::begin fisbox_offsite_1 1.00
fisbox::frame
fisbox::finish
