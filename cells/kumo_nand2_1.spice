* kumo_nand2_1: written by kumo.netlist from kumo/topology.py
.subckt kumo_nand2_1 A B Y VDD VSS
XMNA0 Y A n0_A VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNB0 n0_A B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMPA0 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XMPB1 Y B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends
