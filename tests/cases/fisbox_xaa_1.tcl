# XA written XAA in one DPDN source
kit ihp-sg13g2
cell fisbox_xaa_1 "case: XA written XAA in one DPDN source"
ports Q Q_N A A_N B B_N CLK VDD VSS

input A A_N B B_N CLK
output Q Q_N
supply VDD
ground VSS

# completion included: Q_N waits for the B pair
function Q   {CLK & A & B}
function Q_N {CLK & ((A_N & (B | B_N)) | (B_N & (A | A_N)))}

include ../../cells/sabl_common.tcl

# differential pull-down, A pair below two B pairs
device MN_A    dpdn      nmos $w_dpdn $l  {XA    A     COM VSS}
device MN_AN   dpdn      nmos $w_dpdn $l  {XB    A_N   COM VSS}
device MN_B1   dpdn      nmos $w_dpdn $l  {N1    B     XAA VSS}
device MN_BN1  dpdn      nmos $w_dpdn $l  {N2    B_N   XA  VSS}
device MN_B2   dpdn      nmos $w_dpdn $l  {N2    B     XB  VSS}
device MN_BN2  dpdn      nmos $w_dpdn $l  {N2    B_N   XB  VSS}
