// kumo_wlload: written by kumo.netlist from kumo/topology.py
`timescale 1ns/10ps
`celldefine
module kumo_wlload (WL);
  input WL;
endmodule
`endcelldefine
