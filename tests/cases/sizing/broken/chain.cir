* SABL chain with an undefined gate
VDD vdd 0 1.08
Xa_t2 a_t2 a_t2_n rz 0 rz 0 clk vdd 0 sabl_nand
.control
tran 10p 1n
quit
.endc
.end
