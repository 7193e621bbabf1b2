// Written by python -m wufas.verilog; do not edit.
`timescale 1ns / 1ps

module wufas__ha_1 (A, B, SUM, COUT, VGND, VPWR);
  input A;
  input B;
  output SUM;
  output COUT;
  inout VGND;
  inout VPWR;

  assign SUM = (A^B);
  assign COUT = (A&B);

  specify
    (A => SUM) = (0.213, 0.206);
    (B => SUM) = (0.237, 0.215);
    (A => COUT) = (0.124, 0.119);
    (B => COUT) = (0.132, 0.135);
  endspecify
endmodule
