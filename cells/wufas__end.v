// Written by python -m wufas.verilog; do not edit.
`timescale 1ns / 1ps

module wufas__end (CARRY, VGND, VPWR);
  input CARRY;
  inout VGND;
  inout VPWR;

endmodule
