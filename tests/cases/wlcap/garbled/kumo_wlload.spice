* kumo_wlload with a capacitor value that ngspice would misread
.subckt kumo_wlload WL VDD VSS
X0 X WL__t0 VSS VSS sg13_lv_nmos w=0.48u l=0.13u pre_layout=0
X1 X WL__t0 VDD VDD sg13_lv_pmos w=0.96u l=0.13u pre_layout=0
Rw0 WL WL__t0 15
Cw0 WL__t0 VSS 1,5e-16
.ends kumo_wlload
