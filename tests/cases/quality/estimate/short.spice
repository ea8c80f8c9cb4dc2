* A clamp whose WL perimeter leaves out the gate edge
.subckt kumo_wldrv A SLEEP WL VDD VSS
XN0 WL A VSS VSS sg13_lv_nmos ad=0.18p pd=1.9u as=0.18p ps=1.9u w=1.64u l=0.13u pre_layout=0
XC0 WL SLEEP VSS VSS sg13_lv_nmos ad=0.2p pd=0.5u as=0.2p ps=2.2u w=0.96u l=0.13u pre_layout=0
XP0 WL A VDD VDD sg13_lv_pmos ad=0.12p pd=1.5u as=0.12p ps=1.5u w=1u l=0.13u pre_layout=0
Cw0 WL VSS 0.5f
.ends
