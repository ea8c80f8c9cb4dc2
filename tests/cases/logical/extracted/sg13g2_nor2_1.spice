* sg13g2_nor2_1, extracted by Magic
.subckt sg13g2_nor2_1 Y A B VDD VSS
X0 Y__label2xt1 A__label0xt0 VSS__label3xt1 VSS__label3xt0 sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 net1 A__label0xt0 VDD__label1xt1 VDD__label1xt0 sg13_lv_pmos ad=0.1176p pd=1.33u as=0.4032p ps=2.96u w=1.12u l=0.13u pre_layout=0
X2 VSS__label3xt3 B__label4xt0 Y__label2xt1 VSS__label3xt2 sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 Y__label2xt0 B__label4xt0 net1 VDD__label1xt0 sg13_lv_pmos ad=0.3808p pd=2.92u as=0.1176p ps=1.33u w=1.12u l=0.13u pre_layout=0
Rw0 Y__label2xn0 Y__label2xt0 17.0005
Rw1 Y__label2xn0 Y__label2xt1 9.41086
Rw2 Y Y__label2xt0 8.58906
Rw3 Y Y__label2xn0 0.0589375
Rw4 B B__label4xt0 15.0251
Rw5 A A__label0xt0 15.0272
Rw6 VDD__label1xn0 VDD__label1xt0 8.50121
Rw7 VDD__label1xn0 VDD__label1xt1 6.04128
Rw8 VDD VDD__label1xn0 0.046551
Rw9 VSS__label3xt0 VSS__label3xt2 5814.93
Rw10 VSS__label3xn2 VSS__label3xt3 796.583
Rw11 VSS__label3xn2 VSS__label3xt2 126.478
Rw12 VSS__label3xn2 VSS__label3xt0 97.1408
Rw13 VSS__label3xn2 VSS__label3xt1 817.007
Rw14 VSS VSS__label3xt3 8.99572
Rw15 VSS VSS__label3xn2 4.34168
Rw16 VSS VSS__label3xt1 8.97143
Cw0 A__label0xt0 B__label4xt0 5.647e-17
Cw1 A__label0xt0 VDD__label1xn0 2.59225e-17
Cw2 A__label0xt0 VDD__label1xt0 7.77675e-17
Cw3 A__label0xt0 VSS 1.5404e-16
Cw4 A__label0xt0 Y__label2xn0 4.285e-17
Cw5 A__label0xt0 Y__label2xt0 2.1425e-17
Cw6 A__label0xt0 Y__label2xt1 2.1425e-17
Cw7 B__label4xt0 VDD__label1xn0 1.69675e-17
Cw8 B__label4xt0 VDD__label1xt0 5.09025e-17
Cw9 B__label4xt0 VSS 1.4134e-16
Cw10 B__label4xt0 Y__label2xn0 6.2025e-17
Cw11 B__label4xt0 Y__label2xt0 3.10125e-17
Cw12 B__label4xt0 Y__label2xt1 3.10125e-17
Cw13 VDD__label1xn0 VSS 3.721e-17
Cw14 VDD__label1xn0 Y__label2xn0 3.63275e-17
Cw15 VDD__label1xn0 net1 1.96e-18
Cw16 VDD__label1xt0 VSS 1.1163e-16
Cw17 VDD__label1xt0 Y__label2xn0 3.63275e-17
Cw18 VDD__label1xt0 Y__label2xt0 3.63275e-17
Cw19 VDD__label1xt0 Y__label2xt1 3.63275e-17
Cw20 VDD__label1xt0 net1 5.88e-18
Cw21 VSS Y__label2xn0 1.50985e-16
Cw22 VSS Y__label2xt0 7.54925e-17
Cw23 VSS Y__label2xt1 7.54925e-17
Cw24 Y__label2xn0 net1 6.42e-18
Cw25 Y__label2xt0 net1 3.21e-18
Cw26 Y__label2xt1 net1 3.21e-18
.ends sg13g2_nor2_1
