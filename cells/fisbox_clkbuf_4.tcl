# fisbox_clkbuf_4
kit ihp-sg13g2
cell fisbox_clkbuf_4 "clock driver for up to 16 SABL gates"
ports X A VDD VSS

input A
output X
supply VDD
ground VSS

function X {A}

# sizes in um, chosen for rise and fall within 10 % of each other on 16
# extracted CLK pins at tt and ss (benches/clkbuf.tcl); the second stage is
# drawn as four fingers of a quarter
set l      0.13
set w_p1   1.24
set w_n1   0.45
set w_p2   4.96
set w_n2   2.20

device MP1 inverter pmos $w_p1 $l {Y1 A  VDD VDD}
device MN1 inverter nmos $w_n1 $l {Y1 A  VSS VSS}
device MP2 inverter pmos $w_p2 $l {X  Y1 VDD VDD}
device MN2 inverter nmos $w_n2 $l {X  Y1 VSS VSS}
