// Written in the form that OpenROAD gives after CTS: a clock buffer drives both
// registers, and the data nets are as in the source.
module pair (clk,
    D,
    Q);
 input clk;
 input D;
 output Q;

 wire \q[0] ;
 wire \q[1] ;
 wire clknet_0_clk;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 reg_in (.CLK(clknet_0_clk),
    .D(D),
    .Q(\q[0] ));
 wufas__inv_1 in_d (.A(\q[0] ),
    .Y(\q[1] ));
 sky130_fd_sc_hd__dfxtp_1 reg_out (.CLK(clknet_0_clk),
    .D(\q[1] ),
    .Q(Q));
endmodule
