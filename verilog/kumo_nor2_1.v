// kumo_nor2_1: written by kumo.netlist from kumo/topology.py
`timescale 1ns/10ps
`celldefine
module kumo_nor2_1 (Y, A, B);
  output Y;
  input A;
  input B;
  assign Y = ~(A | B);
endmodule
`endcelldefine
