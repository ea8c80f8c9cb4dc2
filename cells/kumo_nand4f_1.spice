* kumo_nand4f_1: written by kumo.netlist from kumo/topology.py
.subckt kumo_nand4f_1 A B C D Y VDD VSS
XMNA0 Y A n0_A VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNB0_0 n0_A B n0_B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNB0_1 n0_A B n0_B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNB0_2 n0_A B n0_B VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNC0_0 n0_B C n0_C VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNC0_1 n0_B C n0_C VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNC0_2 n0_B C n0_C VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMND0_0 n0_C D VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMND0_1 n0_C D VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMND0_2 n0_C D VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMPA0 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XMPB1 Y B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XMPC2 Y C VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XMPD3 Y D VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends
