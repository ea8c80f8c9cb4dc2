* A driver whose SLEEP gates no device
.subckt kumo_wldrv A SLEEP WL VDD VSS
XN0 WL A VSS VSS sg13_lv_nmos ad=0.18p as=0.18p w=1.64u l=0.13u
XP0 WL A VDD VDD sg13_lv_pmos ad=0.12p as=0.12p w=1u l=0.13u
C0 SLEEP VSS 0.1f
.ends
