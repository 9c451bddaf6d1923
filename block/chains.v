// Eight chains of sixteen inverters and one error-flagging cluster, the routed block of the row cells.

module chains (a, y, clk, reset_b, d, q, err, pck);
  input [7:0] a;
  output [7:0] y;
  input clk;
  input reset_b;
  input [7:0] d;
  output [7:0] q;
  output [7:0] err;
  output pck;

  wire c0_1, c0_2, c0_3, c0_4, c0_5, c0_6, c0_7, c0_8, c0_9, c0_10, c0_11, c0_12, c0_13, c0_14, c0_15;
  wire c1_1, c1_2, c1_3, c1_4, c1_5, c1_6, c1_7, c1_8, c1_9, c1_10, c1_11, c1_12, c1_13, c1_14, c1_15;
  wire c2_1, c2_2, c2_3, c2_4, c2_5, c2_6, c2_7, c2_8, c2_9, c2_10, c2_11, c2_12, c2_13, c2_14, c2_15;
  wire c3_1, c3_2, c3_3, c3_4, c3_5, c3_6, c3_7, c3_8, c3_9, c3_10, c3_11, c3_12, c3_13, c3_14, c3_15;
  wire c4_1, c4_2, c4_3, c4_4, c4_5, c4_6, c4_7, c4_8, c4_9, c4_10, c4_11, c4_12, c4_13, c4_14, c4_15;
  wire c5_1, c5_2, c5_3, c5_4, c5_5, c5_6, c5_7, c5_8, c5_9, c5_10, c5_11, c5_12, c5_13, c5_14, c5_15;
  wire c6_1, c6_2, c6_3, c6_4, c6_5, c6_6, c6_7, c6_8, c6_9, c6_10, c6_11, c6_12, c6_13, c6_14, c6_15;
  wire c7_1, c7_2, c7_3, c7_4, c7_5, c7_6, c7_7, c7_8, c7_9, c7_10, c7_11, c7_12, c7_13, c7_14, c7_15;

  // CHAIN 0
  zr_inv_2 u0_0 (.A(a[0]), .Y(c0_1));
  zr_inv_2 u0_1 (.A(c0_1), .Y(c0_2));
  zr_inv_2 u0_2 (.A(c0_2), .Y(c0_3));
  zr_inv_2 u0_3 (.A(c0_3), .Y(c0_4));
  zr_inv_2 u0_4 (.A(c0_4), .Y(c0_5));
  zr_inv_2 u0_5 (.A(c0_5), .Y(c0_6));
  zr_inv_2 u0_6 (.A(c0_6), .Y(c0_7));
  zr_inv_2 u0_7 (.A(c0_7), .Y(c0_8));
  zr_inv_2 u0_8 (.A(c0_8), .Y(c0_9));
  zr_inv_2 u0_9 (.A(c0_9), .Y(c0_10));
  zr_inv_2 u0_10 (.A(c0_10), .Y(c0_11));
  zr_inv_2 u0_11 (.A(c0_11), .Y(c0_12));
  zr_inv_2 u0_12 (.A(c0_12), .Y(c0_13));
  zr_inv_2 u0_13 (.A(c0_13), .Y(c0_14));
  zr_inv_2 u0_14 (.A(c0_14), .Y(c0_15));
  zr_inv_2 u0_15 (.A(c0_15), .Y(y[0]));

  // CHAIN 1
  zr_inv_2 u1_0 (.A(a[1]), .Y(c1_1));
  zr_inv_2 u1_1 (.A(c1_1), .Y(c1_2));
  zr_inv_2 u1_2 (.A(c1_2), .Y(c1_3));
  zr_inv_2 u1_3 (.A(c1_3), .Y(c1_4));
  zr_inv_2 u1_4 (.A(c1_4), .Y(c1_5));
  zr_inv_2 u1_5 (.A(c1_5), .Y(c1_6));
  zr_inv_2 u1_6 (.A(c1_6), .Y(c1_7));
  zr_inv_2 u1_7 (.A(c1_7), .Y(c1_8));
  zr_inv_2 u1_8 (.A(c1_8), .Y(c1_9));
  zr_inv_2 u1_9 (.A(c1_9), .Y(c1_10));
  zr_inv_2 u1_10 (.A(c1_10), .Y(c1_11));
  zr_inv_2 u1_11 (.A(c1_11), .Y(c1_12));
  zr_inv_2 u1_12 (.A(c1_12), .Y(c1_13));
  zr_inv_2 u1_13 (.A(c1_13), .Y(c1_14));
  zr_inv_2 u1_14 (.A(c1_14), .Y(c1_15));
  zr_inv_2 u1_15 (.A(c1_15), .Y(y[1]));

  // CHAIN 2
  zr_inv_2 u2_0 (.A(a[2]), .Y(c2_1));
  zr_inv_2 u2_1 (.A(c2_1), .Y(c2_2));
  zr_inv_2 u2_2 (.A(c2_2), .Y(c2_3));
  zr_inv_2 u2_3 (.A(c2_3), .Y(c2_4));
  zr_inv_2 u2_4 (.A(c2_4), .Y(c2_5));
  zr_inv_2 u2_5 (.A(c2_5), .Y(c2_6));
  zr_inv_2 u2_6 (.A(c2_6), .Y(c2_7));
  zr_inv_2 u2_7 (.A(c2_7), .Y(c2_8));
  zr_inv_2 u2_8 (.A(c2_8), .Y(c2_9));
  zr_inv_2 u2_9 (.A(c2_9), .Y(c2_10));
  zr_inv_2 u2_10 (.A(c2_10), .Y(c2_11));
  zr_inv_2 u2_11 (.A(c2_11), .Y(c2_12));
  zr_inv_2 u2_12 (.A(c2_12), .Y(c2_13));
  zr_inv_2 u2_13 (.A(c2_13), .Y(c2_14));
  zr_inv_2 u2_14 (.A(c2_14), .Y(c2_15));
  zr_inv_2 u2_15 (.A(c2_15), .Y(y[2]));

  // CHAIN 3
  zr_inv_2 u3_0 (.A(a[3]), .Y(c3_1));
  zr_inv_2 u3_1 (.A(c3_1), .Y(c3_2));
  zr_inv_2 u3_2 (.A(c3_2), .Y(c3_3));
  zr_inv_2 u3_3 (.A(c3_3), .Y(c3_4));
  zr_inv_2 u3_4 (.A(c3_4), .Y(c3_5));
  zr_inv_2 u3_5 (.A(c3_5), .Y(c3_6));
  zr_inv_2 u3_6 (.A(c3_6), .Y(c3_7));
  zr_inv_2 u3_7 (.A(c3_7), .Y(c3_8));
  zr_inv_2 u3_8 (.A(c3_8), .Y(c3_9));
  zr_inv_2 u3_9 (.A(c3_9), .Y(c3_10));
  zr_inv_2 u3_10 (.A(c3_10), .Y(c3_11));
  zr_inv_2 u3_11 (.A(c3_11), .Y(c3_12));
  zr_inv_2 u3_12 (.A(c3_12), .Y(c3_13));
  zr_inv_2 u3_13 (.A(c3_13), .Y(c3_14));
  zr_inv_2 u3_14 (.A(c3_14), .Y(c3_15));
  zr_inv_2 u3_15 (.A(c3_15), .Y(y[3]));

  // CHAIN 4
  zr_inv_2 u4_0 (.A(a[4]), .Y(c4_1));
  zr_inv_2 u4_1 (.A(c4_1), .Y(c4_2));
  zr_inv_2 u4_2 (.A(c4_2), .Y(c4_3));
  zr_inv_2 u4_3 (.A(c4_3), .Y(c4_4));
  zr_inv_2 u4_4 (.A(c4_4), .Y(c4_5));
  zr_inv_2 u4_5 (.A(c4_5), .Y(c4_6));
  zr_inv_2 u4_6 (.A(c4_6), .Y(c4_7));
  zr_inv_2 u4_7 (.A(c4_7), .Y(c4_8));
  zr_inv_2 u4_8 (.A(c4_8), .Y(c4_9));
  zr_inv_2 u4_9 (.A(c4_9), .Y(c4_10));
  zr_inv_2 u4_10 (.A(c4_10), .Y(c4_11));
  zr_inv_2 u4_11 (.A(c4_11), .Y(c4_12));
  zr_inv_2 u4_12 (.A(c4_12), .Y(c4_13));
  zr_inv_2 u4_13 (.A(c4_13), .Y(c4_14));
  zr_inv_2 u4_14 (.A(c4_14), .Y(c4_15));
  zr_inv_2 u4_15 (.A(c4_15), .Y(y[4]));

  // CHAIN 5
  zr_inv_2 u5_0 (.A(a[5]), .Y(c5_1));
  zr_inv_2 u5_1 (.A(c5_1), .Y(c5_2));
  zr_inv_2 u5_2 (.A(c5_2), .Y(c5_3));
  zr_inv_2 u5_3 (.A(c5_3), .Y(c5_4));
  zr_inv_2 u5_4 (.A(c5_4), .Y(c5_5));
  zr_inv_2 u5_5 (.A(c5_5), .Y(c5_6));
  zr_inv_2 u5_6 (.A(c5_6), .Y(c5_7));
  zr_inv_2 u5_7 (.A(c5_7), .Y(c5_8));
  zr_inv_2 u5_8 (.A(c5_8), .Y(c5_9));
  zr_inv_2 u5_9 (.A(c5_9), .Y(c5_10));
  zr_inv_2 u5_10 (.A(c5_10), .Y(c5_11));
  zr_inv_2 u5_11 (.A(c5_11), .Y(c5_12));
  zr_inv_2 u5_12 (.A(c5_12), .Y(c5_13));
  zr_inv_2 u5_13 (.A(c5_13), .Y(c5_14));
  zr_inv_2 u5_14 (.A(c5_14), .Y(c5_15));
  zr_inv_2 u5_15 (.A(c5_15), .Y(y[5]));

  // CHAIN 6
  zr_inv_2 u6_0 (.A(a[6]), .Y(c6_1));
  zr_inv_2 u6_1 (.A(c6_1), .Y(c6_2));
  zr_inv_2 u6_2 (.A(c6_2), .Y(c6_3));
  zr_inv_2 u6_3 (.A(c6_3), .Y(c6_4));
  zr_inv_2 u6_4 (.A(c6_4), .Y(c6_5));
  zr_inv_2 u6_5 (.A(c6_5), .Y(c6_6));
  zr_inv_2 u6_6 (.A(c6_6), .Y(c6_7));
  zr_inv_2 u6_7 (.A(c6_7), .Y(c6_8));
  zr_inv_2 u6_8 (.A(c6_8), .Y(c6_9));
  zr_inv_2 u6_9 (.A(c6_9), .Y(c6_10));
  zr_inv_2 u6_10 (.A(c6_10), .Y(c6_11));
  zr_inv_2 u6_11 (.A(c6_11), .Y(c6_12));
  zr_inv_2 u6_12 (.A(c6_12), .Y(c6_13));
  zr_inv_2 u6_13 (.A(c6_13), .Y(c6_14));
  zr_inv_2 u6_14 (.A(c6_14), .Y(c6_15));
  zr_inv_2 u6_15 (.A(c6_15), .Y(y[6]));

  // CHAIN 7
  zr_inv_2 u7_0 (.A(a[7]), .Y(c7_1));
  zr_inv_2 u7_1 (.A(c7_1), .Y(c7_2));
  zr_inv_2 u7_2 (.A(c7_2), .Y(c7_3));
  zr_inv_2 u7_3 (.A(c7_3), .Y(c7_4));
  zr_inv_2 u7_4 (.A(c7_4), .Y(c7_5));
  zr_inv_2 u7_5 (.A(c7_5), .Y(c7_6));
  zr_inv_2 u7_6 (.A(c7_6), .Y(c7_7));
  zr_inv_2 u7_7 (.A(c7_7), .Y(c7_8));
  zr_inv_2 u7_8 (.A(c7_8), .Y(c7_9));
  zr_inv_2 u7_9 (.A(c7_9), .Y(c7_10));
  zr_inv_2 u7_10 (.A(c7_10), .Y(c7_11));
  zr_inv_2 u7_11 (.A(c7_11), .Y(c7_12));
  zr_inv_2 u7_12 (.A(c7_12), .Y(c7_13));
  zr_inv_2 u7_13 (.A(c7_13), .Y(c7_14));
  zr_inv_2 u7_14 (.A(c7_14), .Y(c7_15));
  zr_inv_2 u7_15 (.A(c7_15), .Y(y[7]));

  // CLUSTER
  wire ckl, ctl;

  zr_eclk_1 clock (.CLK(clk), .CKL(ckl), .CTL(ctl), .PCK(pck));
  zr_idff_1 register0 (.D(d[0]), .CLK(ckl), .CTL(ctl), .RESET_B(reset_b), .Q(q[0]), .ERR(err[0]));
  zr_idff_1 register1 (.D(d[1]), .CLK(ckl), .CTL(ctl), .RESET_B(reset_b), .Q(q[1]), .ERR(err[1]));
  zr_idff_1 register2 (.D(d[2]), .CLK(ckl), .CTL(ctl), .RESET_B(reset_b), .Q(q[2]), .ERR(err[2]));
  zr_idff_1 register3 (.D(d[3]), .CLK(ckl), .CTL(ctl), .RESET_B(reset_b), .Q(q[3]), .ERR(err[3]));
  zr_idff_1 register4 (.D(d[4]), .CLK(ckl), .CTL(ctl), .RESET_B(reset_b), .Q(q[4]), .ERR(err[4]));
  zr_idff_1 register5 (.D(d[5]), .CLK(ckl), .CTL(ctl), .RESET_B(reset_b), .Q(q[5]), .ERR(err[5]));
  zr_idff_1 register6 (.D(d[6]), .CLK(ckl), .CTL(ctl), .RESET_B(reset_b), .Q(q[6]), .ERR(err[6]));
  zr_idff_1 register7 (.D(d[7]), .CLK(ckl), .CTL(ctl), .RESET_B(reset_b), .Q(q[7]), .ERR(err[7]));
endmodule
