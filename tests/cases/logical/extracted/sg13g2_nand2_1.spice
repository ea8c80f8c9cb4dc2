* sg13g2_nand2_1, extracted by Magic
.subckt sg13g2_nand2_1 Y A B VDD VSS
X0 net1 B__label4xt0 VSS__label3xt1 VSS__label3xt0 sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y__label0xt1 A__label2xt0 net1 VSS__label3xt2 sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 Y__label0xt0 B__label4xt0 VDD__label1xt1 VDD__label1xt0 sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 VDD__label1xt2 A__label2xt0 Y__label0xt0 VDD__label1xt0 sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Rw0 Y Y__label0xt0 5.76284
Rw1 Y Y__label0xt1 9.1423
Rw2 A A__label2xt0 15.0069
Rw3 B B__label4xt0 15.0082
Rw4 VDD__label1xn1 VDD__label1xt0 4.2505
Rw5 VDD__label1xn1 VDD__label1xt2 569.977
Rw6 VDD__label1xn1 VDD__label1xt1 541.384
Rw7 VDD VDD__label1xn1 4.3627
Rw8 VDD VDD__label1xt2 6.17996
Rw9 VDD VDD__label1xt1 6.1885
Rw10 VSS__label3xt0 VSS__label3xt2 361.236
Rw11 VSS__label3xn1 VSS__label3xt1 8.8523
Rw12 VSS__label3xn1 VSS__label3xt0 45.5993
Rw13 VSS__label3xn1 VSS__label3xt2 45.5979
Rw14 VSS VSS__label3xn1 0.0517683
Cw0 A__label2xt0 B__label4xt0 3.549e-17
Cw1 A__label2xt0 VDD__label1xn1 3.40775e-17
Cw2 A__label2xt0 VDD__label1xt0 1.02232e-16
Cw3 A__label2xt0 VSS 1.1265e-16
Cw4 A__label2xt0 Y__label0xt0 9.052e-17
Cw5 A__label2xt0 Y__label0xt1 9.052e-17
Cw6 B__label4xt0 VDD__label1xn1 3.36775e-17
Cw7 B__label4xt0 VDD__label1xt0 1.01033e-16
Cw8 B__label4xt0 VSS 1.7568e-16
Cw9 B__label4xt0 Y__label0xt0 4.803e-17
Cw10 B__label4xt0 Y__label0xt1 4.803e-17
Cw11 VDD__label1xn1 VSS 4.6995e-17
Cw12 VDD__label1xn1 Y__label0xt0 8.8835e-17
Cw13 VDD__label1xt0 VSS 1.40985e-16
Cw14 VDD__label1xt0 Y__label0xt0 8.8835e-17
Cw15 VDD__label1xt0 Y__label0xt1 1.7767e-16
Cw16 VSS Y__label0xt0 7.4605e-17
Cw17 VSS Y__label0xt1 7.4605e-17
Cw18 VSS net1 9.54e-18
Cw19 Y__label0xt0 net1 7.39e-18
Cw20 Y__label0xt1 net1 7.39e-18
.ends sg13g2_nand2_1
