// Written by python -m wufas.verilog; do not edit.
`timescale 1ns / 1ps

module wufas__fa13_1 (A, B, CIN, SUM, COUT, VGND, VPWR);
  input A;
  input B;
  input CIN;
  output SUM;
  output COUT;
  inout VGND;
  inout VPWR;

  assign SUM = (A^B^CIN);
  assign COUT = ((A&B)|(A&CIN)|(B&CIN));

  specify
    (A => SUM) = (2.217, 0.310);
    (B => SUM) = (2.172, 0.313);
    (CIN => SUM) = (2.172, 0.317);
    (A => COUT) = (0.180, 1.386);
    (B => COUT) = (0.180, 1.388);
    (CIN => COUT) = (0.169, 1.364);
  endspecify
endmodule
