* kumo_inv_1 with an a for the e of Cw0's exponent, which ngspice reads as 1.1123 aF followed by -16
.subckt kumo_inv_1 A Y VDD VSS
X0 Y A__t0 VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 Y A__t0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Rw0 A A__t0 15
Cw0 A__t0 VSS 1.1123a-16
Cw1 A__t0 Y 0.1f
Cw2 Y VSS 0.3f
.ends kumo_inv_1
