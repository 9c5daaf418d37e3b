# fisbox_tap_1 placement
source [file join [file dirname [info script]] lib.tcl]

fisbox::begin fisbox_tap_1 0.96
fisbox::frame

# substrate tie under VSS
fisbox::rect psubdiff 0 -0.15 0.96 0.15
fisbox::rect psc 0.16 -0.08 0.32 0.08
fisbox::rect psc 0.64 -0.08 0.80 0.08

# NWell tie under VDD
fisbox::rect nsubdiff 0 3.63 0.96 3.93
fisbox::rect nsc 0.16 3.70 0.32 3.86
fisbox::rect nsc 0.64 3.70 0.80 3.86

fisbox::finish
