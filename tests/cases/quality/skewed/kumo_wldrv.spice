* kumo_wldrv with a 1 um pMOS, so that WL rises about seven times slower than it falls after a step, as Magic would extract it
.subckt kumo_wldrv A SLEEP WL VDD VSS
XN0 WL__t0 A__t0 VSS VSS sg13_lv_nmos ad=0.18p pd=1.9u as=0.18p ps=1.9u w=1.64u l=0.13u pre_layout=0
XN1 WL__t0 A__t0 VSS VSS sg13_lv_nmos ad=0.18p pd=1.9u as=0.18p ps=1.9u w=1.64u l=0.13u pre_layout=0
XC0 WL__t1 SLEEP__t0 VSS VSS sg13_lv_nmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=0.96u l=0.13u pre_layout=0
XC1 WL__t1 SLEEP__t0 VSS VSS sg13_lv_nmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=0.96u l=0.13u pre_layout=0
XP0 WL__t0 A__t0 VDD VDD sg13_lv_pmos ad=0.12p pd=1.5u as=0.12p ps=1.5u w=1u l=0.13u pre_layout=0
Rw0 A A__t0 20
Rw1 SLEEP SLEEP__t0 20
Rw2 WL WL__t0 5
Rw3 WL WL__t1 5
Cw0 WL VSS 0.5f
Cw1 A__t0 WL__t0 0.1f
.ends
