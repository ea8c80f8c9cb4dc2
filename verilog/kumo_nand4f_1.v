// kumo_nand4f_1: written by kumo.netlist from kumo/topology.py
`timescale 1ns/10ps
`celldefine
module kumo_nand4f_1 (Y, A, B, C, D);
  output Y;
  input A;
  input B;
  input C;
  input D;
  assign Y = ~(A & B & C & D);
endmodule
`endcelldefine
