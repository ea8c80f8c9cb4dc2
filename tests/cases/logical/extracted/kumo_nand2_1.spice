* kumo_nand2_1, extracted by Magic
.subckt kumo_nand2_1 A B Y VDD VSS
X0 VDD__label1xt2 B__label3xt0 Y__label4xt0 VDD__label1xt0 sg13_lv_pmos ad=0.3264p pd=2.6u as=0.2064p ps=1.39u w=0.96u l=0.13u pre_layout=0
X1 VSS__label0xt2 B__label3xt0 n0_a VSS__label0xt1 sg13_lv_nmos ad=0.3264p pd=2.6u as=0.2064p ps=1.39u w=0.96u l=0.13u pre_layout=0
X2 n0_a A__label2xt0 Y__label4xt1 VSS__label0xt0 sg13_lv_nmos ad=0.2064p pd=1.39u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
X3 Y__label4xt0 A__label2xt0 VDD__label1xt1 VDD__label1xt0 sg13_lv_pmos ad=0.2064p pd=1.39u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
Rw0 Y Y__label4xt1 9.31317
Rw1 Y Y__label4xt0 8.86171
Rw2 B B__label3xt0 15.0463
Rw3 A A__label2xt0 15.0463
Rw4 VDD__label1xn1 VDD__label1xt0 4.2505
Rw5 VDD__label1xn1 VDD__label1xt2 316.676
Rw6 VDD__label1xn1 VDD__label1xt1 28098.5
Rw7 VDD VDD__label1xt2 9.36443
Rw8 VDD VDD__label1xn1 4.38475
Rw9 VDD VDD__label1xt1 17.3035
Rw10 VSS__label0xt0 VSS__label0xt1 1060.01
Rw11 VSS__label0xn1 VSS__label0xt2 8.97441
Rw12 VSS__label0xn1 VSS__label0xt1 96.9431
Rw13 VSS__label0xn1 VSS__label0xt0 56.5361
Rw14 VSS VSS__label0xn1 0.12564
Cw0 A__label2xt0 B__label3xt0 5.232e-17
Cw1 A__label2xt0 VDD__label1xn1 2.05175e-17
Cw2 A__label2xt0 VDD__label1xt0 6.15525e-17
Cw3 A__label2xt0 VSS 1.1123e-16
Cw4 A__label2xt0 Y__label4xt0 5.105e-17
Cw5 A__label2xt0 Y__label4xt1 5.105e-17
Cw6 A__label2xt0 n0_a 7.47e-18
Cw7 B__label3xt0 VDD__label1xn1 2.68925e-17
Cw8 B__label3xt0 VDD__label1xt0 8.06775e-17
Cw9 B__label3xt0 VSS 1.0678e-16
Cw10 B__label3xt0 Y__label4xt0 1.041e-17
Cw11 B__label3xt0 Y__label4xt1 1.041e-17
Cw12 VDD__label1xn1 VSS 3.521e-17
Cw13 VDD__label1xn1 Y__label4xt0 4.78375e-17
Cw14 VDD__label1xt0 VSS 1.0563e-16
Cw15 VDD__label1xt0 Y__label4xt0 4.78375e-17
Cw16 VDD__label1xt0 Y__label4xt1 9.5675e-17
Cw17 VSS Y__label4xt0 8.4605e-17
Cw18 VSS Y__label4xt1 8.4605e-17
Cw19 VSS n0_a 1.501e-17
Cw20 Y__label4xt0 n0_a 5.335e-18
Cw21 Y__label4xt1 n0_a 5.335e-18
.ends kumo_nand2_1
