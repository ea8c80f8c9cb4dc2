* A driver without source and drain areas, as the schematic gives it
.subckt kumo_wldrv A SLEEP WL VDD VSS
XN0 WL A VSS VSS sg13_lv_nmos ad=0.18p as=0.18p w=1.64u l=0.13u
XC0 WL SLEEP VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XP0 WL A VDD VDD sg13_lv_pmos ad=0.12p as=0.12p w=1u l=0.13u
.ends
