# fisbox_xor2_1 placement
source [file join [file dirname [info script]] sabl.tcl]

# DPDN top drains d0 d2 d4
sabl::draw fisbox_xor2_1 {N2 N1 N2}
