// kumo_nor2_1: written by kumo.netlist from kumo/topology.py
// Path delays from kumo_typ_1p20V_25C.lib, cell_rise and cell_fall at an input slew of 0.09 ns and a load of 0.007 pF (index point 5, 3).
`timescale 1ns/100fs
`celldefine
module kumo_nor2_1 (Y, A, B);
  output Y;
  input A;
  input B;
  assign Y = ~(A | B);
  specify
    (A => Y) = (0.0752, 0.0881);
    (B => Y) = (0.0695, 0.0795);
  endspecify
endmodule
`endcelldefine
