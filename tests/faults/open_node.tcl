# XOR with its XA B_N drain off N1

source [file join [file dirname [info script]] sabl_fault.tcl]

fault::draw fisbox_xor2_1 {N2 N1 N1 N2}

# take the MN_BN1 drain column off the N1 line, keeping its contact and pad
fault::remove_via -2.43 $sabl::n1line
fault::cut_line $sabl::n1line -2.53 -0.49

fisbox::finish
