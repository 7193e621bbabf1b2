// A register, one of our inverters and a register, as the block is written.
module pair (
  input  clk,
  input  D,
  output Q
);

  wire [1:0] q;

  sky130_fd_sc_hd__dfxtp_1 reg_in (.CLK(clk), .D(D), .Q(q[0]));
  wufas__inv_1 in_d (.A(q[0]), .Y(q[1]));
  sky130_fd_sc_hd__dfxtp_1 reg_out (.CLK(clk), .D(q[1]), .Q(Q));

endmodule
