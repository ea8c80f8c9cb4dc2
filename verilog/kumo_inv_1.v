// kumo_inv_1: written by kumo.netlist from kumo/topology.py
// Path delays from kumo_typ_1p20V_25C.lib, cell_rise and cell_fall at an input slew of 0.09 ns and a load of 0.007 pF (index point 5, 3).
`timescale 1ns/100fs
`celldefine
module kumo_inv_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
  specify
    (A => Y) = (0.0692, 0.0747);
  endspecify
endmodule
`endcelldefine
