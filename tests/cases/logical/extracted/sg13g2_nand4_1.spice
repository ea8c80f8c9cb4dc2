* sg13g2_nand4_1, extracted by Magic
.subckt sg13g2_nand4_1 Y A B C D VDD VSS
X0 Y__label1xt2 D__label6xt0 VDD__label0xt2 VDD__label0xt0 sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 VDD__label0xt1 C__label3xt0 Y__label1xt2 VDD__label0xt0 sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X2 Y__label1xt0 B__label2xt0 VDD__label0xt1 VDD__label0xt0 sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X3 VDD__label0xt4 A__label5xt0 Y__label1xt0 VDD__label0xt0 sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 net5 D__label6xt0 VSS__label4xt2 VSS__label4xt1 sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X5 net3 C__label3xt0 net5 VSS__label4xt3 sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X6 net2 B__label2xt0 net3 VSS__label4xt0 sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X7 Y__label1xt1 A__label5xt0 net2 VSS__label4xt4 sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Rw0 Y__label1xn0 Y__label1xt1 9.63209
Rw1 Y__label1xn0 Y__label1xt2 6.28467
Rw2 Y__label1xn0 Y__label1xt0 13.8597
Rw3 Y Y__label1xt0 9.63809
Rw4 Y Y__label1xn0 0.236217
Rw5 A A__label5xt0 15.4924
Rw6 B B__label2xt0 15.2123
Rw7 C C__label3xt0 15.0349
Rw8 D D__label6xt0 15.0349
Rw9 VDD__label0xn3 VDD__label0xt0 2.83383
Rw10 VDD__label0xn3 VDD__label0xt4 226.757
Rw11 VDD__label0xn3 VDD__label0xt2 345.702
Rw12 VDD__label0xn3 VDD__label0xt1 787.995
Rw13 VDD__label0xt1 VDD__label0xt4 1279.19
Rw14 VDD VDD__label0xn3 2.97113
Rw15 VDD VDD__label0xt2 6.24311
Rw16 VDD VDD__label0xt1 8.95709
Rw17 VDD VDD__label0xt4 9.48895
Rw18 VSS__label4xt0 VSS__label4xt4 2889.42
Rw19 VSS__label4xt0 VSS__label4xt3 3297.78
Rw20 VSS__label4xt1 VSS__label4xt3 3968.49
Rw21 VSS__label4xn3 VSS__label4xt0 23.5753
Rw22 VSS__label4xn3 VSS__label4xt4 63.4026
Rw23 VSS__label4xn3 VSS__label4xt3 51.0864
Rw24 VSS__label4xn3 VSS__label4xt1 86.8322
Rw25 VSS__label4xn3 VSS__label4xt2 493.338
Rw26 VSS VSS__label4xt2 9.12347
Rw27 VSS VSS__label4xn3 2.91743
Cw0 A__label5xt0 B__label2xt0 1.5921e-16
Cw1 A__label5xt0 C__label3xt0 1.44e-18
Cw2 A__label5xt0 VDD__label0xn3 1.71025e-17
Cw3 A__label5xt0 VDD__label0xt0 5.13075e-17
Cw4 A__label5xt0 VSS 1.2094e-16
Cw5 A__label5xt0 Y__label1xn0 9.5775e-17
Cw6 A__label5xt0 Y__label1xt0 4.78875e-17
Cw7 A__label5xt0 Y__label1xt2 4.78875e-17
Cw8 A__label5xt0 net2 1.498e-17
Cw9 A__label5xt0 net3 4.38e-18
Cw10 A__label5xt0 net5 2.55e-18
Cw11 B__label2xt0 C__label3xt0 9.68e-17
Cw12 B__label2xt0 D__label6xt0 1.19e-18
Cw13 B__label2xt0 VDD__label0xn3 1.6055e-17
Cw14 B__label2xt0 VDD__label0xt0 4.8165e-17
Cw15 B__label2xt0 VSS 9.113e-17
Cw16 B__label2xt0 Y__label1xn0 1.9985e-17
Cw17 B__label2xt0 Y__label1xt0 9.9925e-18
Cw18 B__label2xt0 Y__label1xt2 9.9925e-18
Cw19 B__label2xt0 net3 8.94e-18
Cw20 B__label2xt0 net5 2.17e-18
Cw21 C__label3xt0 D__label6xt0 1.0021e-16
Cw22 C__label3xt0 VDD__label0xn3 1.55775e-17
Cw23 C__label3xt0 VDD__label0xt0 4.67325e-17
Cw24 C__label3xt0 VSS 7.215e-17
Cw25 C__label3xt0 Y__label1xn0 2.267e-17
Cw26 C__label3xt0 Y__label1xt0 1.1335e-17
Cw27 C__label3xt0 Y__label1xt2 1.1335e-17
Cw28 C__label3xt0 net5 4.63e-18
Cw29 D__label6xt0 VDD__label0xn3 2.70375e-17
Cw30 D__label6xt0 VDD__label0xt0 8.11125e-17
Cw31 D__label6xt0 VSS 1.5274e-16
Cw32 D__label6xt0 Y__label1xn0 3.075e-18
Cw33 D__label6xt0 Y__label1xt0 1.5375e-18
Cw34 D__label6xt0 Y__label1xt2 1.5375e-18
Cw35 VDD__label0xn3 VSS 4.64e-17
Cw36 VDD__label0xn3 Y__label1xn0 1.63798e-16
Cw37 VDD__label0xt0 VSS 1.392e-16
Cw38 VDD__label0xt0 Y__label1xn0 1.63798e-16
Cw39 VDD__label0xt0 Y__label1xt0 1.63798e-16
Cw40 VDD__label0xt0 Y__label1xt2 1.63798e-16
Cw41 VSS Y__label1xn0 5.942e-17
Cw42 VSS Y__label1xt0 2.971e-17
Cw43 VSS Y__label1xt2 2.971e-17
Cw44 VSS net2 3.26e-18
Cw45 VSS net3 7.87e-18
Cw46 VSS net5 1.185e-17
Cw47 Y__label1xn0 net2 1.7e-18
Cw48 Y__label1xn0 net3 5.8e-19
Cw49 Y__label1xt0 net2 8.5e-19
Cw50 Y__label1xt0 net3 2.9e-19
Cw51 Y__label1xt2 net2 8.5e-19
Cw52 Y__label1xt2 net3 2.9e-19
.ends sg13g2_nand4_1
