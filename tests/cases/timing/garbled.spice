* fisbox_sbox4, extracted by Magic
.subckt fisbox_sbox4_partial Y0 Y0_N Y1 Y1_N
X0 xut2_n2 VDD xut2_n1 VSS sg13_lv_nmos w=0.3u l=0.13u
?? ~~ 0x3f 0x00
