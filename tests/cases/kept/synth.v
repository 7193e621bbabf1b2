/* Written in the form that Yosys gives, with attributes and escaped names. */

(* top =  1  *)
module pair(clk, D, Q);
  (* src = "source.v:3.10-3.13" *)
  input clk;
  wire clk;
  input D;
  wire D;
  output Q;
  wire Q;
  wire \q[0] ;
  wire \q[1] ;
  (* src = "source.v:10.28-10.69" *)
  sky130_fd_sc_hd__dfxtp_1 reg_in (
    .CLK(clk),
    .D(D),
    .Q(\q[0] )
  );
  wufas__inv_1 in_d (
    .A(\q[0] ),
    .Y(\q[1] )
  );
  sky130_fd_sc_hd__dfxtp_1 reg_out (
    .CLK(clk),
    .D(\q[1] ),
    .Q(Q)
  );
endmodule
