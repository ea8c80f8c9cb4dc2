* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y__label0xt0 A__label1xt0 VSS__label2xt1 VSS__label2xt0 sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y__label0xt1 A__label1xt0 VDD__label3xt1 VDD__label3xt0 sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Rw0 Y Y__label0xt0 8.8337
Rw1 Y Y__label0xt1 6.08097
Rw2 A A__label1xt0 15.0022
Rw3 VDD__label3xn0 VDD__label3xt0 11.3426
Rw4 VDD__label3xn0 VDD__label3xt1 6.007
Rw5 VDD VDD__label3xn0 0.0213781
Rw6 VSS__label2xt0 VSS__label2xt1 581182
Rw7 VSS VSS__label2xt0 1515.3
Rw8 VSS VSS__label2xt1 8.82478
Cw0 A__label1xt0 VDD__label3xn0 2.757e-17
Cw1 A__label1xt0 VDD__label3xt0 8.271e-17
Cw2 A__label1xt0 VSS 1.7806e-16
Cw3 A__label1xt0 Y__label0xt0 3.618e-17
Cw4 A__label1xt0 Y__label0xt1 3.618e-17
Cw5 VDD__label3xn0 VSS 3.499e-17
Cw6 VDD__label3xn0 Y__label0xt0 4.3865e-17
Cw7 VDD__label3xt0 VSS 1.0497e-16
Cw8 VDD__label3xt0 Y__label0xt0 4.3865e-17
Cw9 VDD__label3xt0 Y__label0xt1 8.773e-17
Cw10 VSS Y__label0xt0 1.0867e-16
Cw11 VSS Y__label0xt1 1.0867e-16
.ends sg13g2_inv_1
