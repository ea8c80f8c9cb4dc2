* Capacitors around a two-input cell; A carries 0.385 fF and B 0.5 fF
.subckt wired A B Y VDD VSS
X0 Y A__t0 n1 VSS sg13_lv_nmos w=1u l=0.13u
X1 n1 B__t0 VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 Y A__t1 VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 Y B__t0 VDD VDD sg13_lv_pmos w=1u l=0.13u
Rw0 A A__t0 15
Rw1 A A__t1 15
Rw2 B B__t0 15
C0 A__t0 B__t0 0.2f
C1 A VSS 1e-16
c2 VDD A__t1
+ 3.5e-17
C3 AB Y 1f
C4 B VSS 0.3f
C5 A_t0 Y 2f
C6 Y A__t1 50a
C7 Y VSS 2f
.ends
