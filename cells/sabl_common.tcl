# SABL sense amplifier, footer and output inverters

# sizes in um, chosen on the extracted gates at ss (user guide, Gate sizing)
# The footer is drawn as two fingers of half its width, the widest that keep
# 0.30 um (pSD.j) from the ties under the VSS rail. The inverter PMOS is drawn
# as two fingers in each half, which makes the gate 26 sites wide.
set l       0.13
set w_pre   0.32
set w_xp    0.35
set w_xn    0.71
set w_eq    0.3
set w_foot  1.88
set w_invp  2.20
set w_invn  0.60
set w_dpdn  0.71

# sense amplifier
device MP_PRE1 precharge pmos $w_pre  $l {OUT   CLK   VDD VDD}
device MP_PRE2 precharge pmos $w_pre  $l {OUT_N CLK   VDD VDD}
device MP_X1   cross     pmos $w_xp   $l {OUT   OUT_N VDD VDD}
device MP_X2   cross     pmos $w_xp   $l {OUT_N OUT   VDD VDD}
device MN_X1   cross     nmos $w_xn   $l {OUT   OUT_N N1  VSS}
device MN_X2   cross     nmos $w_xn   $l {OUT_N OUT   N2  VSS}
device MN_EQ   equaliser nmos $w_eq   $l {N1    VDD   N2  VSS}
device MN_FOOT footer    nmos $w_foot $l {COM   CLK   VSS VSS}

# output inverters, both outputs low in precharge
device MP_Q    inverter  pmos $w_invp $l {Q     OUT   VDD VDD}
device MN_Q    inverter  nmos $w_invn $l {Q     OUT   VSS VSS}
device MP_QN   inverter  pmos $w_invp $l {Q_N   OUT_N VDD VDD}
device MN_QN   inverter  nmos $w_invn $l {Q_N   OUT_N VSS VSS}
