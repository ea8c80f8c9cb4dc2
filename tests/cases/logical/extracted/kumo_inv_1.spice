* kumo_inv_1, extracted by Magic
.subckt kumo_inv_1 A Y VDD VSS
X0 Y__label3xt1 A__label2xt0 VSS__label0xt1 VSS__label0xt0 sg13_lv_nmos ad=0.1632p pd=1.64u as=0.1632p ps=1.64u w=0.48u l=0.13u pre_layout=0
X1 Y__label3xt0 A__label2xt0 VDD__label1xt1 VDD__label1xt0 sg13_lv_pmos ad=0.3264p pd=2.6u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
Rw0 Y Y__label3xt1 17.7391
Rw1 Y Y__label3xt0 8.6977
Rw2 A A__label2xt0 15.028
Rw3 VDD__label1xt0 VDD__label1xt1 28687.3
Rw4 VDD VDD__label1xt0 11.3872
Rw5 VDD VDD__label1xt1 8.85314
Rw6 VSS__label0xt0 VSS__label0xt1 9.46571e+06
Rw7 VSS VSS__label0xt0 1886.76
Rw8 VSS VSS__label0xt1 17.6214
Cw0 A__label2xt0 VDD__label1xt0 1.0664e-16
Cw1 A__label2xt0 VSS 1.5188e-16
Cw2 A__label2xt0 Y__label3xt0 5.199e-17
Cw3 A__label2xt0 Y__label3xt1 1.733e-17
Cw4 VDD__label1xt0 VSS 1.2178e-16
Cw5 VDD__label1xt0 Y__label3xt0 9.66825e-17
Cw6 VDD__label1xt0 Y__label3xt1 3.22275e-17
Cw7 VSS Y__label3xt0 1.13595e-16
Cw8 VSS Y__label3xt1 3.7865e-17
.ends kumo_inv_1
