* kumo_wlload as signoff extract would write it, with wire R and C
.subckt kumo_wlload WL VDD VSS
X0 X__t1 WL__t0 VSS VSS sg13_lv_nmos ad=0.1632p pd=1.64u as=0.1632p ps=1.64u w=0.48u l=0.13u pre_layout=0
X1 X__t0 WL__t0 VDD VDD sg13_lv_pmos ad=0.3264p pd=2.6u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
Rw0 X__t0 X__t1 26.4
Rw1 WL WL__t0 15
Cw0 WL__t0 VDD 0.1f
Cw1 WL__t0 VSS 0.15f
Cw2 WL__t0 X__t0 0.07f
Cw3 X__t0 VSS 0.15f
.ends kumo_wlload
