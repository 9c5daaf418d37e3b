* SABL AND and XOR gates

* AND gate (Q = A.B)
.subckt sabl_and Q Q_N A A_N B B_N CLK VDD VSS
* precharge
XMP_PRE1 OUT CLK VDD VDD sg13_lv_pmos w={w_pre} l=0.13u ng=1
XMP_PRE2 OUT_N CLK VDD VDD sg13_lv_pmos w={w_pre} l=0.13u ng=1

* sense amplifier
XMP_X1 OUT OUT_N VDD VDD sg13_lv_pmos w={w_xp} l=0.13u ng=1
XMP_X2 OUT_N OUT VDD VDD sg13_lv_pmos w={w_xp} l=0.13u ng=1
XMN_X1 OUT OUT_N N1 VSS sg13_lv_nmos w={w_xn} l=0.13u ng=1
XMN_X2 OUT_N OUT N2 VSS sg13_lv_nmos w={w_xn} l=0.13u ng=1
XMN_EQ N1 VDD N2 VSS sg13_lv_nmos w={w_eq} l=0.13u ng=1
XMN_FOOT COM CLK VSS VSS sg13_lv_nmos w={w_foot} l=0.13u ng=1

* output inverters
XMP_Q Q OUT VDD VDD sg13_lv_pmos w={w_invp} l=0.13u ng=1
XMN_Q Q OUT VSS VSS sg13_lv_nmos w={w_invn} l=0.13u ng=1
XMP_QN Q_N OUT_N VDD VDD sg13_lv_pmos w={w_invp} l=0.13u ng=1
XMN_QN Q_N OUT_N VSS VSS sg13_lv_nmos w={w_invn} l=0.13u ng=1

* pull-down network
XMN_A XA A COM VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_AN XB A_N COM VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_B1 N1 B XA VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_BN1 N2 B_N XA VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_B2 N2 B XB VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_BN2 N2 B_N XB VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
.ends sabl_and

* XOR gate (Q = A xor B)
.subckt sabl_xor Q Q_N A A_N B B_N CLK VDD VSS
* precharge
XMP_PRE1 OUT CLK VDD VDD sg13_lv_pmos w={w_pre} l=0.13u ng=1
XMP_PRE2 OUT_N CLK VDD VDD sg13_lv_pmos w={w_pre} l=0.13u ng=1

* sense amplifier
XMP_X1 OUT OUT_N VDD VDD sg13_lv_pmos w={w_xp} l=0.13u ng=1
XMP_X2 OUT_N OUT VDD VDD sg13_lv_pmos w={w_xp} l=0.13u ng=1
XMN_X1 OUT OUT_N N1 VSS sg13_lv_nmos w={w_xn} l=0.13u ng=1
XMN_X2 OUT_N OUT N2 VSS sg13_lv_nmos w={w_xn} l=0.13u ng=1
XMN_EQ N1 VDD N2 VSS sg13_lv_nmos w={w_eq} l=0.13u ng=1
XMN_FOOT COM CLK VSS VSS sg13_lv_nmos w={w_foot} l=0.13u ng=1

* output inverters
XMP_Q Q OUT VDD VDD sg13_lv_pmos w={w_invp} l=0.13u ng=1
XMN_Q Q OUT VSS VSS sg13_lv_nmos w={w_invn} l=0.13u ng=1
XMP_QN Q_N OUT_N VDD VDD sg13_lv_pmos w={w_invp} l=0.13u ng=1
XMN_QN Q_N OUT_N VSS VSS sg13_lv_nmos w={w_invn} l=0.13u ng=1

* pull-down network
XMN_A XA A COM VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_AN XB A_N COM VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_B1 N2 B XA VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_BN1 N1 B_N XA VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_B2 N1 B XB VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
XMN_BN2 N2 B_N XB VSS sg13_lv_nmos w={w_dpdn} l=0.13u ng=1
.ends sabl_xor
