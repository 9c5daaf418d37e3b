# AND without its XB B_N device

source [file join [file dirname [info script]] sabl_fault.tcl]

fault::draw fisbox_and2_1 {N1 N2 N2 N2}

# remove MN_BN2 and its N2 column, the end of the AND's one Metal2 line
fault::remove_via 2.43 $sabl::n1line
fault::cut_line $sabl::n1line 1.51 2.53
fault::remove_contact 2.43
fault::remove_active 2.07 2.58
fault::remove_gate 2.175

fisbox::finish
