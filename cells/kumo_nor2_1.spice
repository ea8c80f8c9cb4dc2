* kumo_nor2_1: written by kumo.netlist from kumo/topology.py
.subckt kumo_nor2_1 A B Y VDD VSS
XMNA0 Y A VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMNB1 Y B VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMPB0_0 Y B p0_B VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XMPB0_1 Y B p0_B VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XMPA0_0 p0_B A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XMPA0_1 p0_B A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends
