// Two registered 4-bit ripple adders, one of wufas__fa28_1 and one of
// wufas__fa13_1, and two registered half adders. The kit's dfxtp_1 registers
// every operand and result on clk, with one of our inverters between each
// register and its full adder. A full adder is self-dual, so inverted operands
// give the inverted sum and carry, and the output inverters restore them:
// S = A + B + CI and S13 = A13 + B13 + CI13, two clock edges after the operands
// are presented. Each half adder gives {HCO[k], HS[k]} = HA[k] + HB[k].
module wufas_block (
  input        clk,
  input  [3:0] A,
  input  [3:0] B,
  input        CI,
  output [3:0] S,
  output       CO,
  input  [3:0] A13,
  input  [3:0] B13,
  input        CI13,
  output [3:0] S13,
  output       CO13,
  input  [1:0] HA,
  input  [1:0] HB,
  output [1:0] HS,
  output [1:0] HCO
);

  wire [3:0] a_q, b_q, a_n, b_n, s_n, s_d;
  wire       ci_q, co_d;
  wire [4:0] c_n;
  wire [3:0] a13_q, b13_q, a13_n, b13_n, s13_n, s13_d;
  wire       ci13_q, co13_d;
  wire [4:0] c13_n;
  wire [1:0] ha_q, hb_q, hs_d, hc_d;

  // fa28 input registers
  sky130_fd_sc_hd__dfxtp_1 reg_a0 (.CLK(clk), .D(A[0]), .Q(a_q[0]));
  sky130_fd_sc_hd__dfxtp_1 reg_a1 (.CLK(clk), .D(A[1]), .Q(a_q[1]));
  sky130_fd_sc_hd__dfxtp_1 reg_a2 (.CLK(clk), .D(A[2]), .Q(a_q[2]));
  sky130_fd_sc_hd__dfxtp_1 reg_a3 (.CLK(clk), .D(A[3]), .Q(a_q[3]));
  sky130_fd_sc_hd__dfxtp_1 reg_b0 (.CLK(clk), .D(B[0]), .Q(b_q[0]));
  sky130_fd_sc_hd__dfxtp_1 reg_b1 (.CLK(clk), .D(B[1]), .Q(b_q[1]));
  sky130_fd_sc_hd__dfxtp_1 reg_b2 (.CLK(clk), .D(B[2]), .Q(b_q[2]));
  sky130_fd_sc_hd__dfxtp_1 reg_b3 (.CLK(clk), .D(B[3]), .Q(b_q[3]));
  sky130_fd_sc_hd__dfxtp_1 reg_ci (.CLK(clk), .D(CI), .Q(ci_q));

  // fa28 input inverters
  wufas__inv_1 in_a0 (.A(a_q[0]), .Y(a_n[0]));
  wufas__inv_1 in_a1 (.A(a_q[1]), .Y(a_n[1]));
  wufas__inv_1 in_a2 (.A(a_q[2]), .Y(a_n[2]));
  wufas__inv_1 in_a3 (.A(a_q[3]), .Y(a_n[3]));
  wufas__inv_1 in_b0 (.A(b_q[0]), .Y(b_n[0]));
  wufas__inv_1 in_b1 (.A(b_q[1]), .Y(b_n[1]));
  wufas__inv_1 in_b2 (.A(b_q[2]), .Y(b_n[2]));
  wufas__inv_1 in_b3 (.A(b_q[3]), .Y(b_n[3]));
  wufas__inv_1 in_ci (.A(ci_q), .Y(c_n[0]));

  // fa28 carry chain, routed between the padded slices
  wufas__fa28_1 bit0 (.A(a_n[0]), .B(b_n[0]), .CIN(c_n[0]), .SUM(s_n[0]), .COUT(c_n[1]));
  wufas__fa28_1 bit1 (.A(a_n[1]), .B(b_n[1]), .CIN(c_n[1]), .SUM(s_n[1]), .COUT(c_n[2]));
  wufas__fa28_1 bit2 (.A(a_n[2]), .B(b_n[2]), .CIN(c_n[2]), .SUM(s_n[2]), .COUT(c_n[3]));
  wufas__fa28_1 bit3 (.A(a_n[3]), .B(b_n[3]), .CIN(c_n[3]), .SUM(s_n[3]), .COUT(c_n[4]));

  // fa28 output inverters
  wufas__inv_2 out_s0 (.A(s_n[0]), .Y(s_d[0]));
  wufas__inv_2 out_s1 (.A(s_n[1]), .Y(s_d[1]));
  wufas__inv_2 out_s2 (.A(s_n[2]), .Y(s_d[2]));
  wufas__inv_2 out_s3 (.A(s_n[3]), .Y(s_d[3]));
  wufas__inv_2 out_co (.A(c_n[4]), .Y(co_d));

  // fa28 output registers
  sky130_fd_sc_hd__dfxtp_1 reg_s0 (.CLK(clk), .D(s_d[0]), .Q(S[0]));
  sky130_fd_sc_hd__dfxtp_1 reg_s1 (.CLK(clk), .D(s_d[1]), .Q(S[1]));
  sky130_fd_sc_hd__dfxtp_1 reg_s2 (.CLK(clk), .D(s_d[2]), .Q(S[2]));
  sky130_fd_sc_hd__dfxtp_1 reg_s3 (.CLK(clk), .D(s_d[3]), .Q(S[3]));
  sky130_fd_sc_hd__dfxtp_1 reg_co (.CLK(clk), .D(co_d), .Q(CO));

  // fa13 input registers
  sky130_fd_sc_hd__dfxtp_1 reg13_a0 (.CLK(clk), .D(A13[0]), .Q(a13_q[0]));
  sky130_fd_sc_hd__dfxtp_1 reg13_a1 (.CLK(clk), .D(A13[1]), .Q(a13_q[1]));
  sky130_fd_sc_hd__dfxtp_1 reg13_a2 (.CLK(clk), .D(A13[2]), .Q(a13_q[2]));
  sky130_fd_sc_hd__dfxtp_1 reg13_a3 (.CLK(clk), .D(A13[3]), .Q(a13_q[3]));
  sky130_fd_sc_hd__dfxtp_1 reg13_b0 (.CLK(clk), .D(B13[0]), .Q(b13_q[0]));
  sky130_fd_sc_hd__dfxtp_1 reg13_b1 (.CLK(clk), .D(B13[1]), .Q(b13_q[1]));
  sky130_fd_sc_hd__dfxtp_1 reg13_b2 (.CLK(clk), .D(B13[2]), .Q(b13_q[2]));
  sky130_fd_sc_hd__dfxtp_1 reg13_b3 (.CLK(clk), .D(B13[3]), .Q(b13_q[3]));
  sky130_fd_sc_hd__dfxtp_1 reg13_ci (.CLK(clk), .D(CI13), .Q(ci13_q));

  // fa13 input inverters
  wufas__inv_1 in13_a0 (.A(a13_q[0]), .Y(a13_n[0]));
  wufas__inv_1 in13_a1 (.A(a13_q[1]), .Y(a13_n[1]));
  wufas__inv_1 in13_a2 (.A(a13_q[2]), .Y(a13_n[2]));
  wufas__inv_1 in13_a3 (.A(a13_q[3]), .Y(a13_n[3]));
  wufas__inv_1 in13_b0 (.A(b13_q[0]), .Y(b13_n[0]));
  wufas__inv_1 in13_b1 (.A(b13_q[1]), .Y(b13_n[1]));
  wufas__inv_1 in13_b2 (.A(b13_q[2]), .Y(b13_n[2]));
  wufas__inv_1 in13_b3 (.A(b13_q[3]), .Y(b13_n[3]));
  wufas__inv_1 in13_ci (.A(ci13_q), .Y(c13_n[0]));

  // fa13 carry chain, routed between the padded slices
  wufas__fa13_1 bit13_0 (.A(a13_n[0]), .B(b13_n[0]), .CIN(c13_n[0]), .SUM(s13_n[0]), .COUT(c13_n[1]));
  wufas__fa13_1 bit13_1 (.A(a13_n[1]), .B(b13_n[1]), .CIN(c13_n[1]), .SUM(s13_n[1]), .COUT(c13_n[2]));
  wufas__fa13_1 bit13_2 (.A(a13_n[2]), .B(b13_n[2]), .CIN(c13_n[2]), .SUM(s13_n[2]), .COUT(c13_n[3]));
  wufas__fa13_1 bit13_3 (.A(a13_n[3]), .B(b13_n[3]), .CIN(c13_n[3]), .SUM(s13_n[3]), .COUT(c13_n[4]));

  // fa13 output inverters
  wufas__inv_2 out13_s0 (.A(s13_n[0]), .Y(s13_d[0]));
  wufas__inv_2 out13_s1 (.A(s13_n[1]), .Y(s13_d[1]));
  wufas__inv_2 out13_s2 (.A(s13_n[2]), .Y(s13_d[2]));
  wufas__inv_2 out13_s3 (.A(s13_n[3]), .Y(s13_d[3]));
  wufas__inv_2 out13_co (.A(c13_n[4]), .Y(co13_d));

  // fa13 output registers
  sky130_fd_sc_hd__dfxtp_1 reg13_s0 (.CLK(clk), .D(s13_d[0]), .Q(S13[0]));
  sky130_fd_sc_hd__dfxtp_1 reg13_s1 (.CLK(clk), .D(s13_d[1]), .Q(S13[1]));
  sky130_fd_sc_hd__dfxtp_1 reg13_s2 (.CLK(clk), .D(s13_d[2]), .Q(S13[2]));
  sky130_fd_sc_hd__dfxtp_1 reg13_s3 (.CLK(clk), .D(s13_d[3]), .Q(S13[3]));
  sky130_fd_sc_hd__dfxtp_1 reg13_co (.CLK(clk), .D(co13_d), .Q(CO13));

  // half adder input registers
  sky130_fd_sc_hd__dfxtp_1 regh_a0 (.CLK(clk), .D(HA[0]), .Q(ha_q[0]));
  sky130_fd_sc_hd__dfxtp_1 regh_a1 (.CLK(clk), .D(HA[1]), .Q(ha_q[1]));
  sky130_fd_sc_hd__dfxtp_1 regh_b0 (.CLK(clk), .D(HB[0]), .Q(hb_q[0]));
  sky130_fd_sc_hd__dfxtp_1 regh_b1 (.CLK(clk), .D(HB[1]), .Q(hb_q[1]));

  // two half adders
  wufas__ha_1 half0 (.A(ha_q[0]), .B(hb_q[0]), .SUM(hs_d[0]), .COUT(hc_d[0]));
  wufas__ha_1 half1 (.A(ha_q[1]), .B(hb_q[1]), .SUM(hs_d[1]), .COUT(hc_d[1]));

  // half adder output registers
  sky130_fd_sc_hd__dfxtp_1 regh_s0 (.CLK(clk), .D(hs_d[0]), .Q(HS[0]));
  sky130_fd_sc_hd__dfxtp_1 regh_s1 (.CLK(clk), .D(hs_d[1]), .Q(HS[1]));
  sky130_fd_sc_hd__dfxtp_1 regh_co0 (.CLK(clk), .D(hc_d[0]), .Q(HCO[0]));
  sky130_fd_sc_hd__dfxtp_1 regh_co1 (.CLK(clk), .D(hc_d[1]), .Q(HCO[1]));

endmodule
