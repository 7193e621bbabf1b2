// Written by python -m wufas.verilog; do not edit.
`timescale 1ns / 1ps

module wufas__inv_2 (A, Y, VGND, VPWR);
  input A;
  output Y;
  inout VGND;
  inout VPWR;

  assign Y = (!A);

  specify
    (A => Y) = (0.033, 0.022);
  endspecify
endmodule
