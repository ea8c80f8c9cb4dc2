// kumo_nand4f_1: written by kumo.netlist from kumo/topology.py
// Path delays from kumo_typ_1p20V_25C.lib, cell_rise and cell_fall at an input slew of 0.09 ns and a load of 0.007 pF (index point 5, 3).
`timescale 1ns/100fs
`celldefine
module kumo_nand4f_1 (Y, A, B, C, D);
  output Y;
  input A;
  input B;
  input C;
  input D;
  assign Y = ~(A & B & C & D);
  specify
    (A => Y) = (0.0792, 0.0739);
    (B => Y) = (0.0917, 0.0748);
    (C => Y) = (0.1018, 0.0844);
    (D => Y) = (0.1095, 0.0884);
  endspecify
endmodule
`endcelldefine
