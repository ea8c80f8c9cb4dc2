* A kit cell lists its output first
.subckt other A Y VDD VSS
C0 A VSS 1f
.ends other
.subckt sg13g2_nand2_1 Y A B VDD VSS
X0 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
C0 A VSS 0.2f
C1 B VSS 0.3f
.ends sg13g2_nand2_1
