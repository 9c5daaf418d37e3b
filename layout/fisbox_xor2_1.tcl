# fisbox_xor2_1 placement
source [file join [file dirname [info script]] sabl.tcl]

# DPDN drains c1 c3 of the XA side, c1 c3 of the XB side
sabl::draw fisbox_xor2_1 {N2 N1 N1 N2}
