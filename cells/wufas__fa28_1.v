// Written by python -m wufas.verilog; do not edit.
`timescale 1ns / 1ps

module wufas__fa28_1 (A, B, CIN, SUM, COUT, VGND, VPWR);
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
    (A => SUM) = (0.408, 0.329);
    (B => SUM) = (0.406, 0.319);
    (CIN => SUM) = (0.387, 0.330);
    (A => COUT) = (0.157, 0.276);
    (B => COUT) = (0.158, 0.275);
    (CIN => COUT) = (0.158, 0.270);
  endspecify
endmodule
