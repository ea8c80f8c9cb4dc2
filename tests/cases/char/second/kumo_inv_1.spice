* kumo_inv_1 and a second cell after it, whose capacitor has a decimal comma
.subckt kumo_inv_1 A Y VDD VSS
X0 Y A__t0 VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 Y A__t0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Rw0 A A__t0 15
Cw0 A__t0 VSS 0.2f
.ends kumo_inv_1
.subckt second A Y VDD VSS
Cw0 A Y 1,5f
.ends second
