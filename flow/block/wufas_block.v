// Two 4-bit ripple adders, one of wufas__fa28_1 and one of wufas__fa13_1, with
// inverters on every port. A full adder is self-dual, so inverted operands give
// the inverted sum and carry, and the output inverters restore them:
// S = A + B + CI and S13 = A13 + B13 + CI13.
module wufas_block (
  input  [3:0] A,
  input  [3:0] B,
  input        CI,
  output [3:0] S,
  output       CO,
  input  [3:0] A13,
  input  [3:0] B13,
  input        CI13,
  output [3:0] S13,
  output       CO13
);

  wire [3:0] a_n, b_n, s_n;
  wire [4:0] c_n;
  wire [3:0] a13_n, b13_n, s13_n;
  wire [4:0] c13_n;

  // fa28 input inverters
  wufas__inv_1 in_a0 (.A(A[0]), .Y(a_n[0]));
  wufas__inv_1 in_a1 (.A(A[1]), .Y(a_n[1]));
  wufas__inv_1 in_a2 (.A(A[2]), .Y(a_n[2]));
  wufas__inv_1 in_a3 (.A(A[3]), .Y(a_n[3]));
  wufas__inv_1 in_b0 (.A(B[0]), .Y(b_n[0]));
  wufas__inv_1 in_b1 (.A(B[1]), .Y(b_n[1]));
  wufas__inv_1 in_b2 (.A(B[2]), .Y(b_n[2]));
  wufas__inv_1 in_b3 (.A(B[3]), .Y(b_n[3]));
  wufas__inv_1 in_ci (.A(CI),   .Y(c_n[0]));

  // fa28 carry chain, routed between the padded slices
  wufas__fa28_1 bit0 (.A(a_n[0]), .B(b_n[0]), .CIN(c_n[0]), .SUM(s_n[0]), .COUT(c_n[1]));
  wufas__fa28_1 bit1 (.A(a_n[1]), .B(b_n[1]), .CIN(c_n[1]), .SUM(s_n[1]), .COUT(c_n[2]));
  wufas__fa28_1 bit2 (.A(a_n[2]), .B(b_n[2]), .CIN(c_n[2]), .SUM(s_n[2]), .COUT(c_n[3]));
  wufas__fa28_1 bit3 (.A(a_n[3]), .B(b_n[3]), .CIN(c_n[3]), .SUM(s_n[3]), .COUT(c_n[4]));

  // fa28 output inverters
  wufas__inv_2 out_s0 (.A(s_n[0]), .Y(S[0]));
  wufas__inv_2 out_s1 (.A(s_n[1]), .Y(S[1]));
  wufas__inv_2 out_s2 (.A(s_n[2]), .Y(S[2]));
  wufas__inv_2 out_s3 (.A(s_n[3]), .Y(S[3]));
  wufas__inv_2 out_co (.A(c_n[4]), .Y(CO));

  // fa13 input inverters
  wufas__inv_1 in13_a0 (.A(A13[0]), .Y(a13_n[0]));
  wufas__inv_1 in13_a1 (.A(A13[1]), .Y(a13_n[1]));
  wufas__inv_1 in13_a2 (.A(A13[2]), .Y(a13_n[2]));
  wufas__inv_1 in13_a3 (.A(A13[3]), .Y(a13_n[3]));
  wufas__inv_1 in13_b0 (.A(B13[0]), .Y(b13_n[0]));
  wufas__inv_1 in13_b1 (.A(B13[1]), .Y(b13_n[1]));
  wufas__inv_1 in13_b2 (.A(B13[2]), .Y(b13_n[2]));
  wufas__inv_1 in13_b3 (.A(B13[3]), .Y(b13_n[3]));
  wufas__inv_1 in13_ci (.A(CI13),   .Y(c13_n[0]));

  // fa13 carry chain, routed between the padded slices
  wufas__fa13_1 bit13_0 (.A(a13_n[0]), .B(b13_n[0]), .CIN(c13_n[0]), .SUM(s13_n[0]), .COUT(c13_n[1]));
  wufas__fa13_1 bit13_1 (.A(a13_n[1]), .B(b13_n[1]), .CIN(c13_n[1]), .SUM(s13_n[1]), .COUT(c13_n[2]));
  wufas__fa13_1 bit13_2 (.A(a13_n[2]), .B(b13_n[2]), .CIN(c13_n[2]), .SUM(s13_n[2]), .COUT(c13_n[3]));
  wufas__fa13_1 bit13_3 (.A(a13_n[3]), .B(b13_n[3]), .CIN(c13_n[3]), .SUM(s13_n[3]), .COUT(c13_n[4]));

  // fa13 output inverters
  wufas__inv_2 out13_s0 (.A(s13_n[0]), .Y(S13[0]));
  wufas__inv_2 out13_s1 (.A(s13_n[1]), .Y(S13[1]));
  wufas__inv_2 out13_s2 (.A(s13_n[2]), .Y(S13[2]));
  wufas__inv_2 out13_s3 (.A(s13_n[3]), .Y(S13[3]));
  wufas__inv_2 out13_co (.A(c13_n[4]), .Y(CO13));

endmodule
