* kumo_wlload as Magic would extract it, with round capacitors
.subckt kumo_wlload WL VDD VSS
X0 X WL__t0 VSS VSS sg13_lv_nmos ad=0.12p pd=1.5u as=0.12p ps=1.5u w=0.48u l=0.13u pre_layout=0
X1 X WL__t0 VDD VDD sg13_lv_pmos ad=0.2p pd=2.3u as=0.2p ps=2.3u w=0.96u l=0.13u pre_layout=0
Rw0 WL WL__t0 15
Cw0 WL__t0 VSS 0.2f
Cw1 WL__t0 X 0.05f
.ends
