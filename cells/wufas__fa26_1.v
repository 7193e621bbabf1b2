// Written by python -m wufas.verilog; do not edit.
`timescale 1ns / 1ps

module wufas__fa26_1 (A, B, CIN, SUM, COUT, VGND, VPWR);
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
    (A => SUM) = (0.328, 0.392);
    (B => SUM) = (0.256, 0.399);
    (CIN => SUM) = (0.249, 0.216);
    (A => COUT) = (0.357, 0.365);
    (B => COUT) = (0.239, 0.260);
    (CIN => COUT) = (0.207, 0.252);
  endspecify
endmodule
