* sg13g2_inv_8 as Magic would extract it, its eight fingers of each device merged, in the kit's port order
.subckt sg13g2_inv_8 Y A VDD VSS
X0 Y A__t0 VSS VSS sg13_lv_nmos ad=1.14p pd=9.3u as=1.14p ps=9.3u w=5.92u l=0.13u pre_layout=0
X1 Y A__t0 VDD VDD sg13_lv_pmos ad=1.72p pd=11.6u as=1.72p ps=11.6u w=8.96u l=0.13u pre_layout=0
Rw0 A A__t0 10
Cw0 A__t0 VSS 0.5f
Cw1 Y VSS 1f
.ends
