# AND with the four-transistor pull-down

source [file join [file dirname [info script]] sabl_fault.tcl]

fault::draw fisbox_and2_1 {N1 N2 N2 N2}

# drop the B_N device from XA to N2, keeping the B device to N1
fault::remove_via -2.43 $sabl::n1line
fault::cut_line $sabl::n1line -2.53 0.29
fault::remove_contact -2.43
fault::remove_active -2.58 -2.07
fault::remove_gate -2.175

# drop the B device from XB, leaving B_N between the XB column and N2
fault::remove_via 1.41 $sabl::n1line
fault::remove_contact 1.41
fault::remove_active 1.26 1.77
fault::remove_gate 1.665

# join the XB column to COM on T0, and the A_N drain on T1 to the N2 column
lassign $sabl::t0 t0_low
lassign $sabl::t1 t1_low t1_high
fault::clear metal1 2.00 $t1_low 2.35 $t1_high
sabl::strap 1.92 $t0_low $t1_high
sabl::strap 2.43 $t1_low [lindex $sabl::t2 1]

fisbox::finish
