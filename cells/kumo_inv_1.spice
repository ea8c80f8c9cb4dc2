* kumo_inv_1: written by kumo.netlist from kumo/topology.py
.subckt kumo_inv_1 A Y VDD VSS
XMNA0 Y A VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMPA0 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends
