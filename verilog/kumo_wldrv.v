// kumo_wldrv: written by kumo.netlist from kumo/topology.py
// Path delays from kumo_typ_1p20V_25C.lib, cell_rise and cell_fall at an input slew of 0.09 ns and a load of 0.007 pF (index point 5, 3).
`timescale 1ns/100fs
`celldefine
module kumo_wldrv (WL, A, SLEEP);
  output WL;
  input A;
  input SLEEP;
  assign WL = ~A;
  specify
    (A => WL) = (0.0383, 0.0430);
  endspecify
endmodule
`endcelldefine
