// Written by python -m wufas.verilog; do not edit.
`timescale 1ns / 1ps

module wufas__chain16_fa26 (CIN, COUT, VGND, VPWR);
  input CIN;
  output COUT;
  inout VGND;
  inout VPWR;

  assign COUT = CIN;
endmodule
