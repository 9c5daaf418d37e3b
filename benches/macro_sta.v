// The timing bench of the Sbox-4 macro as a netlist for OpenSTA: every X
// pair from a fisbox_and2_1 whose B pair is set, the four ANDs clocked by one
// fisbox_clkbuf_4 on the ideal clock, the macro's CLK on the ideal clock, and
// the A pair of a fisbox_and2_1 on every output pair (benches/timing.tcl).
module macro_sta (CLK, RZ, ZERO,
                  IN0, IN0_N, IN1, IN1_N, IN2, IN2_N, IN3, IN3_N,
                  Y0, Y0_N, Y1, Y1_N, Y2, Y2_N, Y3, Y3_N);
  input CLK, RZ, ZERO;
  input IN0, IN0_N, IN1, IN1_N, IN2, IN2_N, IN3, IN3_N;
  output Y0, Y0_N, Y1, Y1_N, Y2, Y2_N, Y3, Y3_N;
  wire clk_drive;
  wire X0, X0_N, X1, X1_N, X2, X2_N, X3, X3_N;
  wire L0, L0_N, L1, L1_N, L2, L2_N, L3, L3_N;

  fisbox_clkbuf_4 clkd (.A(CLK), .X(clk_drive));
  fisbox_and2_1 drive_x0 (.A(IN0), .A_N(IN0_N), .B(RZ), .B_N(ZERO), .CLK(clk_drive), .Q(X0), .Q_N(X0_N));
  fisbox_and2_1 drive_x1 (.A(IN1), .A_N(IN1_N), .B(RZ), .B_N(ZERO), .CLK(clk_drive), .Q(X1), .Q_N(X1_N));
  fisbox_and2_1 drive_x2 (.A(IN2), .A_N(IN2_N), .B(RZ), .B_N(ZERO), .CLK(clk_drive), .Q(X2), .Q_N(X2_N));
  fisbox_and2_1 drive_x3 (.A(IN3), .A_N(IN3_N), .B(RZ), .B_N(ZERO), .CLK(clk_drive), .Q(X3), .Q_N(X3_N));

  fisbox_sbox4 sbox (.CLK(CLK),
    .X0(X0), .X0_N(X0_N), .X1(X1), .X1_N(X1_N), .X2(X2), .X2_N(X2_N), .X3(X3), .X3_N(X3_N),
    .Y0(Y0), .Y0_N(Y0_N), .Y1(Y1), .Y1_N(Y1_N), .Y2(Y2), .Y2_N(Y2_N), .Y3(Y3), .Y3_N(Y3_N));

  fisbox_and2_1 load_y0 (.A(Y0), .A_N(Y0_N), .B(RZ), .B_N(ZERO), .CLK(RZ), .Q(L0), .Q_N(L0_N));
  fisbox_and2_1 load_y1 (.A(Y1), .A_N(Y1_N), .B(RZ), .B_N(ZERO), .CLK(RZ), .Q(L1), .Q_N(L1_N));
  fisbox_and2_1 load_y2 (.A(Y2), .A_N(Y2_N), .B(RZ), .B_N(ZERO), .CLK(RZ), .Q(L2), .Q_N(L2_N));
  fisbox_and2_1 load_y3 (.A(Y3), .A_N(Y3_N), .B(RZ), .B_N(ZERO), .CLK(RZ), .Q(L3), .Q_N(L3_N));
endmodule
