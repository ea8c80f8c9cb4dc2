* kumo_inv_1 with a capacitor after .ends, which ngspice would put in every deck that includes it
.subckt kumo_inv_1 A Y VDD VSS
X0 Y A__t0 VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 Y A__t0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Rw0 A A__t0 15
Cw0 A__t0 VSS 0.2f
Cw1 A__t0 Y 0.1f
Cw2 Y VSS 0.3f
.ends kumo_inv_1
Cw3 Y VSS 0.3f
