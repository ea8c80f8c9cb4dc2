* kumo_wldrv: written by kumo.netlist from kumo/topology.py
.subckt kumo_wldrv A SLEEP WL VDD VSS
XMNA0_0 WL A VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XMNA0_1 WL A VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XMNA0_2 WL A VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XMNA0_3 WL A VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XMNSLEEP1_0 WL SLEEP VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNSLEEP1_1 WL SLEEP VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMPA0_0 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_1 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_2 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_3 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_4 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_5 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
.ends
