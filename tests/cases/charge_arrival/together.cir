* fisbox_sbox4 charge
* header
.include /cases/macro.spice
.include /cases/and.spice
.include /cases/clkbuf.spice

VDD vdd 0 1.2
VSBOX vsbox 0 1.2
VLOAD vload 0 1.2
VCLK clk 0 PWL(0 0 1.0000n 0 1.0600n 1.2 5.0000n 1.2 5.0600n 0 7.0000n 0 7.0600n 1.2 11.0000n 1.2 11.0600n 0 13.0000n 0 13.0600n 1.2 17.0000n 1.2 17.0600n 0 19.0000n 0 19.0600n 1.2 23.0000n 1.2 23.0600n 0 25.0000n 0 25.0600n 1.2 29.0000n 1.2 29.0600n 0 31.0000n 0 31.0600n 1.2 35.0000n 1.2 35.0600n 0 37.0000n 0 37.0600n 1.2 41.0000n 1.2 41.0600n 0 43.0000n 0 43.0600n 1.2 47.0000n 1.2 47.0600n 0 49.0000n 0 49.0600n 1.2 53.0000n 1.2 53.0600n 0 55.0000n 0 55.0600n 1.2 59.0000n 1.2 59.0600n 0 61.0000n 0 61.0600n 1.2 65.0000n 1.2 65.0600n 0 67.0000n 0 67.0600n 1.2 71.0000n 1.2 71.0600n 0 73.0000n 0 73.0600n 1.2 77.0000n 1.2 77.0600n 0 79.0000n 0 79.0600n 1.2 83.0000n 1.2 83.0600n 0 85.0000n 0 85.0600n 1.2 89.0000n 1.2 89.0600n 0 91.0000n 0 91.0600n 1.2 95.0000n 1.2 95.0600n 0 97.0000n 0 97.0600n 1.2 101.0000n 1.2 101.0600n 0)
VRZ rz 0 PWL(0 0 1.0000n 0 1.0600n 1.2 5.0000n 1.2 5.0600n 0 7.0000n 0 7.0600n 1.2 11.0000n 1.2 11.0600n 0 13.0000n 0 13.0600n 1.2 17.0000n 1.2 17.0600n 0 19.0000n 0 19.0600n 1.2 23.0000n 1.2 23.0600n 0 25.0000n 0 25.0600n 1.2 29.0000n 1.2 29.0600n 0 31.0000n 0 31.0600n 1.2 35.0000n 1.2 35.0600n 0 37.0000n 0 37.0600n 1.2 41.0000n 1.2 41.0600n 0 43.0000n 0 43.0600n 1.2 47.0000n 1.2 47.0600n 0 49.0000n 0 49.0600n 1.2 53.0000n 1.2 53.0600n 0 55.0000n 0 55.0600n 1.2 59.0000n 1.2 59.0600n 0 61.0000n 0 61.0600n 1.2 65.0000n 1.2 65.0600n 0 67.0000n 0 67.0600n 1.2 71.0000n 1.2 71.0600n 0 73.0000n 0 73.0600n 1.2 77.0000n 1.2 77.0600n 0 79.0000n 0 79.0600n 1.2 83.0000n 1.2 83.0600n 0 85.0000n 0 85.0600n 1.2 89.0000n 1.2 89.0600n 0 91.0000n 0 91.0600n 1.2 95.0000n 1.2 95.0600n 0 97.0000n 0 97.0600n 1.2 101.0000n 1.2 101.0600n 0)
Xclkd clk_drive clk vdd 0 fisbox_clkbuf_4
VIN_x0 in_x0 0 PWL(0 0 1.0000n 0 1.0600n 1.2 5.0000n 1.2 5.0600n 0 13.0000n 0 13.0600n 1.2 17.0000n 1.2 17.0600n 0 25.0000n 0 25.0600n 1.2 29.0000n 1.2 29.0600n 0 37.0000n 0 37.0600n 1.2 41.0000n 1.2 41.0600n 0 49.0000n 0 49.0600n 1.2 53.0000n 1.2 53.0600n 0 61.0000n 0 61.0600n 1.2 65.0000n 1.2 65.0600n 0 73.0000n 0 73.0600n 1.2 77.0000n 1.2 77.0600n 0 85.0000n 0 85.0600n 1.2 89.0000n 1.2 89.0600n 0 97.0000n 0 97.0600n 1.2 101.0000n 1.2 101.0600n 0)
VIN_x0_n in_x0_n 0 PWL(0 0 7.0000n 0 7.0600n 1.2 11.0000n 1.2 11.0600n 0 19.0000n 0 19.0600n 1.2 23.0000n 1.2 23.0600n 0 31.0000n 0 31.0600n 1.2 35.0000n 1.2 35.0600n 0 43.0000n 0 43.0600n 1.2 47.0000n 1.2 47.0600n 0 55.0000n 0 55.0600n 1.2 59.0000n 1.2 59.0600n 0 67.0000n 0 67.0600n 1.2 71.0000n 1.2 71.0600n 0 79.0000n 0 79.0600n 1.2 83.0000n 1.2 83.0600n 0 91.0000n 0 91.0600n 1.2 95.0000n 1.2 95.0600n 0)
Xdrive_x0 x0 x0_n in_x0 in_x0_n rz 0 clk_drive vdd 0 fisbox_and2_1
VIN_x1 in_x1 0 PWL(0 0 1.0000n 0 1.0600n 1.2 5.0000n 1.2 5.0600n 0 19.0000n 0 19.0600n 1.2 23.0000n 1.2 23.0600n 0 25.0000n 0 25.0600n 1.2 29.0000n 1.2 29.0600n 0 43.0000n 0 43.0600n 1.2 47.0000n 1.2 47.0600n 0 49.0000n 0 49.0600n 1.2 53.0000n 1.2 53.0600n 0 67.0000n 0 67.0600n 1.2 71.0000n 1.2 71.0600n 0 73.0000n 0 73.0600n 1.2 77.0000n 1.2 77.0600n 0 91.0000n 0 91.0600n 1.2 95.0000n 1.2 95.0600n 0 97.0000n 0 97.0600n 1.2 101.0000n 1.2 101.0600n 0)
VIN_x1_n in_x1_n 0 PWL(0 0 7.0000n 0 7.0600n 1.2 11.0000n 1.2 11.0600n 0 13.0000n 0 13.0600n 1.2 17.0000n 1.2 17.0600n 0 31.0000n 0 31.0600n 1.2 35.0000n 1.2 35.0600n 0 37.0000n 0 37.0600n 1.2 41.0000n 1.2 41.0600n 0 55.0000n 0 55.0600n 1.2 59.0000n 1.2 59.0600n 0 61.0000n 0 61.0600n 1.2 65.0000n 1.2 65.0600n 0 79.0000n 0 79.0600n 1.2 83.0000n 1.2 83.0600n 0 85.0000n 0 85.0600n 1.2 89.0000n 1.2 89.0600n 0)
Xdrive_x1 x1 x1_n in_x1 in_x1_n rz 0 clk_drive vdd 0 fisbox_and2_1
VIN_x2 in_x2 0 PWL(0 0 1.0000n 0 1.0600n 1.2 5.0000n 1.2 5.0600n 0 31.0000n 0 31.0600n 1.2 35.0000n 1.2 35.0600n 0 37.0000n 0 37.0600n 1.2 41.0000n 1.2 41.0600n 0 43.0000n 0 43.0600n 1.2 47.0000n 1.2 47.0600n 0 49.0000n 0 49.0600n 1.2 53.0000n 1.2 53.0600n 0 79.0000n 0 79.0600n 1.2 83.0000n 1.2 83.0600n 0 85.0000n 0 85.0600n 1.2 89.0000n 1.2 89.0600n 0 91.0000n 0 91.0600n 1.2 95.0000n 1.2 95.0600n 0 97.0000n 0 97.0600n 1.2 101.0000n 1.2 101.0600n 0)
VIN_x2_n in_x2_n 0 PWL(0 0 7.0000n 0 7.0600n 1.2 11.0000n 1.2 11.0600n 0 13.0000n 0 13.0600n 1.2 17.0000n 1.2 17.0600n 0 19.0000n 0 19.0600n 1.2 23.0000n 1.2 23.0600n 0 25.0000n 0 25.0600n 1.2 29.0000n 1.2 29.0600n 0 55.0000n 0 55.0600n 1.2 59.0000n 1.2 59.0600n 0 61.0000n 0 61.0600n 1.2 65.0000n 1.2 65.0600n 0 67.0000n 0 67.0600n 1.2 71.0000n 1.2 71.0600n 0 73.0000n 0 73.0600n 1.2 77.0000n 1.2 77.0600n 0)
Xdrive_x2 x2 x2_n in_x2 in_x2_n rz 0 clk_drive vdd 0 fisbox_and2_1
VIN_x3 in_x3 0 PWL(0 0 1.0000n 0 1.0600n 1.2 5.0000n 1.2 5.0600n 0 55.0000n 0 55.0600n 1.2 59.0000n 1.2 59.0600n 0 61.0000n 0 61.0600n 1.2 65.0000n 1.2 65.0600n 0 67.0000n 0 67.0600n 1.2 71.0000n 1.2 71.0600n 0 73.0000n 0 73.0600n 1.2 77.0000n 1.2 77.0600n 0 79.0000n 0 79.0600n 1.2 83.0000n 1.2 83.0600n 0 85.0000n 0 85.0600n 1.2 89.0000n 1.2 89.0600n 0 91.0000n 0 91.0600n 1.2 95.0000n 1.2 95.0600n 0 97.0000n 0 97.0600n 1.2 101.0000n 1.2 101.0600n 0)
VIN_x3_n in_x3_n 0 PWL(0 0 7.0000n 0 7.0600n 1.2 11.0000n 1.2 11.0600n 0 13.0000n 0 13.0600n 1.2 17.0000n 1.2 17.0600n 0 19.0000n 0 19.0600n 1.2 23.0000n 1.2 23.0600n 0 25.0000n 0 25.0600n 1.2 29.0000n 1.2 29.0600n 0 31.0000n 0 31.0600n 1.2 35.0000n 1.2 35.0600n 0 37.0000n 0 37.0600n 1.2 41.0000n 1.2 41.0600n 0 43.0000n 0 43.0600n 1.2 47.0000n 1.2 47.0600n 0 49.0000n 0 49.0600n 1.2 53.0000n 1.2 53.0600n 0)
Xdrive_x3 x3 x3_n in_x3 in_x3_n rz 0 clk_drive vdd 0 fisbox_and2_1
Xsbox clk vsbox 0 x3 x3_n x2 x2_n x1 x1_n x0 x0_n y3 y3_n y2 y2_n y1 y1_n y0 y0_n fisbox_sbox4
Xload_y0 load_y0 load_y0_n y0 y0_n rz 0 rz vload 0 fisbox_and2_1
Xload_y1 load_y1 load_y1_n y1 y1_n rz 0 rz vload 0 fisbox_and2_1
Xload_y2 load_y2 load_y2_n y2 y2_n rz 0 rz vload 0 fisbox_and2_1
Xload_y3 load_y3 load_y3_n y3 y3_n rz 0 rz vload 0 fisbox_and2_1

.control
set num_threads=1
tran 5p 103.0000n 0 5p
meas tran q_sbox_1 integ i(VSBOX) from=7.0000n to=13.0000n
meas tran y0_top_1 max v(y0_n) from=7.0000n to=11.0000n
meas tran y1_top_1 max v(y1_n) from=7.0000n to=11.0000n
meas tran y2_top_1 max v(y2_n) from=7.0000n to=11.0000n
meas tran y3_top_1 max v(y3_n) from=7.0000n to=11.0000n
meas tran q_sbox_2 integ i(VSBOX) from=13.0000n to=19.0000n
meas tran y0_top_2 max v(y0_n) from=13.0000n to=17.0000n
meas tran y1_top_2 max v(y1_n) from=13.0000n to=17.0000n
meas tran y2_top_2 max v(y2) from=13.0000n to=17.0000n
meas tran y3_top_2 max v(y3_n) from=13.0000n to=17.0000n
meas tran q_sbox_3 integ i(VSBOX) from=19.0000n to=25.0000n
meas tran y0_top_3 max v(y0_n) from=19.0000n to=23.0000n
meas tran y1_top_3 max v(y1_n) from=19.0000n to=23.0000n
meas tran y2_top_3 max v(y2_n) from=19.0000n to=23.0000n
meas tran y3_top_3 max v(y3) from=19.0000n to=23.0000n
meas tran q_sbox_4 integ i(VSBOX) from=25.0000n to=31.0000n
meas tran y0_top_4 max v(y0) from=25.0000n to=29.0000n
meas tran y1_top_4 max v(y1) from=25.0000n to=29.0000n
meas tran y2_top_4 max v(y2) from=25.0000n to=29.0000n
meas tran y3_top_4 max v(y3) from=25.0000n to=29.0000n
meas tran q_sbox_5 integ i(VSBOX) from=31.0000n to=37.0000n
meas tran y0_top_5 max v(y0) from=31.0000n to=35.0000n
meas tran y1_top_5 max v(y1_n) from=31.0000n to=35.0000n
meas tran y2_top_5 max v(y2_n) from=31.0000n to=35.0000n
meas tran y3_top_5 max v(y3_n) from=31.0000n to=35.0000n
meas tran q_sbox_6 integ i(VSBOX) from=37.0000n to=43.0000n
meas tran y0_top_6 max v(y0) from=37.0000n to=41.0000n
meas tran y1_top_6 max v(y1_n) from=37.0000n to=41.0000n
meas tran y2_top_6 max v(y2) from=37.0000n to=41.0000n
meas tran y3_top_6 max v(y3_n) from=37.0000n to=41.0000n
meas tran q_sbox_7 integ i(VSBOX) from=43.0000n to=49.0000n
meas tran y0_top_7 max v(y0_n) from=43.0000n to=47.0000n
meas tran y1_top_7 max v(y1) from=43.0000n to=47.0000n
meas tran y2_top_7 max v(y2) from=43.0000n to=47.0000n
meas tran y3_top_7 max v(y3) from=43.0000n to=47.0000n
meas tran q_sbox_8 integ i(VSBOX) from=49.0000n to=55.0000n
meas tran y0_top_8 max v(y0) from=49.0000n to=53.0000n
meas tran y1_top_8 max v(y1_n) from=49.0000n to=53.0000n
meas tran y2_top_8 max v(y2_n) from=49.0000n to=53.0000n
meas tran y3_top_8 max v(y3) from=49.0000n to=53.0000n
meas tran q_sbox_9 integ i(VSBOX) from=55.0000n to=61.0000n
meas tran y0_top_9 max v(y0_n) from=55.0000n to=59.0000n
meas tran y1_top_9 max v(y1) from=55.0000n to=59.0000n
meas tran y2_top_9 max v(y2_n) from=55.0000n to=59.0000n
meas tran y3_top_9 max v(y3_n) from=55.0000n to=59.0000n
meas tran q_sbox_10 integ i(VSBOX) from=61.0000n to=67.0000n
meas tran y0_top_10 max v(y0) from=61.0000n to=65.0000n
meas tran y1_top_10 max v(y1) from=61.0000n to=65.0000n
meas tran y2_top_10 max v(y2) from=61.0000n to=65.0000n
meas tran y3_top_10 max v(y3_n) from=61.0000n to=65.0000n
meas tran q_sbox_11 integ i(VSBOX) from=67.0000n to=73.0000n
meas tran y0_top_11 max v(y0_n) from=67.0000n to=71.0000n
meas tran y1_top_11 max v(y1) from=67.0000n to=71.0000n
meas tran y2_top_11 max v(y2_n) from=67.0000n to=71.0000n
meas tran y3_top_11 max v(y3) from=67.0000n to=71.0000n
meas tran q_sbox_12 integ i(VSBOX) from=73.0000n to=79.0000n
meas tran y0_top_12 max v(y0_n) from=73.0000n to=77.0000n
meas tran y1_top_12 max v(y1_n) from=73.0000n to=77.0000n
meas tran y2_top_12 max v(y2) from=73.0000n to=77.0000n
meas tran y3_top_12 max v(y3) from=73.0000n to=77.0000n
meas tran q_sbox_13 integ i(VSBOX) from=79.0000n to=85.0000n
meas tran y0_top_13 max v(y0) from=79.0000n to=83.0000n
meas tran y1_top_13 max v(y1) from=79.0000n to=83.0000n
meas tran y2_top_13 max v(y2_n) from=79.0000n to=83.0000n
meas tran y3_top_13 max v(y3) from=79.0000n to=83.0000n
meas tran q_sbox_14 integ i(VSBOX) from=85.0000n to=91.0000n
meas tran y0_top_14 max v(y0) from=85.0000n to=89.0000n
meas tran y1_top_14 max v(y1_n) from=85.0000n to=89.0000n
meas tran y2_top_14 max v(y2) from=85.0000n to=89.0000n
meas tran y3_top_14 max v(y3) from=85.0000n to=89.0000n
meas tran q_sbox_15 integ i(VSBOX) from=91.0000n to=97.0000n
meas tran y0_top_15 max v(y0_n) from=91.0000n to=95.0000n
meas tran y1_top_15 max v(y1) from=91.0000n to=95.0000n
meas tran y2_top_15 max v(y2) from=91.0000n to=95.0000n
meas tran y3_top_15 max v(y3_n) from=91.0000n to=95.0000n
meas tran q_sbox_16 integ i(VSBOX) from=97.0000n to=103.0000n
meas tran y0_top_16 max v(y0) from=97.0000n to=101.0000n
meas tran y1_top_16 max v(y1) from=97.0000n to=101.0000n
meas tran y2_top_16 max v(y2_n) from=97.0000n to=101.0000n
meas tran y3_top_16 max v(y3_n) from=97.0000n to=101.0000n
quit
.endc
.end
