* fisbox_sbox4, cut off in the middle of its pin list
.subckt fisbox_sbox4_ Y0 Y0_N Y1
X0 xut2_n2 VDD xut2_n1 VSS sg13_lv_nmos w=0.3u l=0.13u
%% 0x7f 0x00 ~~
