# fisbox_xor2_1
kit ihp-sg13g2
cell fisbox_xor2_1 "dual-rail SABL XOR/XNOR"
ports Q Q_N A A_N B B_N CLK VDD VSS

input A A_N B B_N CLK
output Q Q_N
supply VDD
ground VSS

# both pairs decide every output
function Q   {CLK & ((A & B_N) | (A_N & B))}
function Q_N {CLK & ((A & B) | (A_N & B_N))}

include sabl_common.tcl

# differential pull-down, A pair below two B pairs
device MN_A    dpdn      nmos $w_dpdn $l  {XA    A     COM VSS}
device MN_AN   dpdn      nmos $w_dpdn $l  {XB    A_N   COM VSS}
device MN_B1   dpdn      nmos $w_dpdn $l  {N2    B     XA  VSS}
device MN_BN1  dpdn      nmos $w_dpdn $l  {N1    B_N   XA  VSS}
device MN_B2   dpdn      nmos $w_dpdn $l  {N1    B     XB  VSS}
device MN_BN2  dpdn      nmos $w_dpdn $l  {N2    B_N   XB  VSS}
