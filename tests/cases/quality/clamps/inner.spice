* A driver with a second stage, whose input is an inner node
.subckt kumo_wldrv A SLEEP WL VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos ad=0.1p as=0.1p w=0.48u l=0.13u
XP0 n1 A VDD VDD sg13_lv_pmos ad=0.1p as=0.1p w=0.96u l=0.13u
XN1 WL n1 VSS VSS sg13_lv_nmos ad=0.18p as=0.18p w=1.64u l=0.13u
XC0 WL SLEEP VSS VSS sg13_lv_nmos ad=0.2p as=0.2p w=0.96u l=0.13u
XP1 WL n1 VDD VDD sg13_lv_pmos ad=0.12p as=0.12p w=1u l=0.13u
.ends
