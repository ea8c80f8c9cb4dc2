* kumo_nor2_1, extracted by Magic
.subckt kumo_nor2_1 A B Y VDD VSS
X0 Y__label4xt0 B__label2xt0 VSS__label0xt1 VSS__label0xt0 sg13_lv_nmos ad=0.2136p pd=1.37u as=0.1632p ps=1.64u w=0.48u l=0.13u pre_layout=0
X1 Y__label4xt1 B__label2xt0 p0_b__a_60_468t0 VDD__label1xt0 sg13_lv_pmos ad=0.1824p pd=1.34u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
X2 p0_b__a_60_468t1 B__label2xt0 Y__label4xt1 VDD__label1xt0 sg13_lv_pmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X3 VSS__label0xt3 A__label3xt0 Y__label4xt0 VSS__label0xt2 sg13_lv_nmos ad=0.1632p pd=1.64u as=0.2136p ps=1.37u w=0.48u l=0.13u pre_layout=0
X4 VDD__label1xt1 A__label3xt0 p0_b__a_60_468t1 VDD__label1xt0 sg13_lv_pmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X5 p0_b A__label3xt0 VDD__label1xt1 VDD__label1xt0 sg13_lv_pmos ad=0.3264p pd=2.6u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
Rw0 Y Y__label4xt0 17.7391
Rw1 Y Y__label4xt1 17.1262
Rw2 A A__label3xt0 15.0463
Rw3 B B__label2xt0 15.028
Rw4 VDD__label1xn0 VDD__label1xt1 17.4419
Rw5 VDD__label1xn0 VDD__label1xt0 5.59816
Rw6 VDD VDD__label1xn0 0.212446
Rw7 VSS__label0xt0 VSS__label0xt2 303451
Rw8 VSS__label0xn2 VSS__label0xt3 251.644
Rw9 VSS__label0xn2 VSS__label0xt2 73.8325
Rw10 VSS__label0xn2 VSS__label0xt0 36.7629
Rw11 VSS__label0xn2 VSS__label0xt1 37577.7
Rw12 VSS VSS__label0xt3 19.3498
Rw13 VSS VSS__label0xn2 3.00965
Rw14 VSS VSS__label0xt1 17.6287
Rw15 p0_b__a_60_468n0 p0_b__a_60_468t1 8.46165
Rw16 p0_b__a_60_468n0 p0_b__a_60_468t0 17.7809
Rw17 p0_b p0_b__a_60_468n0 17.7809
Cw0 A__label3xt0 B__label2xt0 3.741e-17
Cw1 A__label3xt0 VDD__label1xn0 3.504e-17
Cw2 A__label3xt0 VDD__label1xt0 1.0512e-16
Cw3 A__label3xt0 VSS 1.4879e-16
Cw4 A__label3xt0 Y__label4xt0 9.19e-18
Cw5 A__label3xt0 Y__label4xt1 9.19e-18
Cw6 A__label3xt0 p0_b__a_60_468n0 1.7945e-17
Cw7 A__label3xt0 p0_b__a_60_468t0 8.9725e-18
Cw8 A__label3xt0 p0_b__a_60_468t1 8.9725e-18
Cw9 B__label2xt0 VDD__label1xn0 3.54475e-17
Cw10 B__label2xt0 VDD__label1xt0 1.06343e-16
Cw11 B__label2xt0 VSS 1.6883e-16
Cw12 B__label2xt0 Y__label4xt0 4.451e-17
Cw13 B__label2xt0 Y__label4xt1 4.451e-17
Cw14 B__label2xt0 p0_b__a_60_468n0 1.6595e-17
Cw15 B__label2xt0 p0_b__a_60_468t0 8.2975e-18
Cw16 B__label2xt0 p0_b__a_60_468t1 8.2975e-18
Cw17 VDD__label1xn0 VSS 3.85775e-17
Cw18 VDD__label1xn0 Y__label4xt0 7.2525e-18
Cw19 VDD__label1xn0 p0_b__a_60_468n0 7.21e-17
Cw20 VDD__label1xt0 VSS 1.15733e-16
Cw21 VDD__label1xt0 Y__label4xt0 7.2525e-18
Cw22 VDD__label1xt0 Y__label4xt1 1.4505e-17
Cw23 VDD__label1xt0 p0_b__a_60_468n0 7.21e-17
Cw24 VDD__label1xt0 p0_b__a_60_468t0 7.21e-17
Cw25 VDD__label1xt0 p0_b__a_60_468t1 7.21e-17
Cw26 VSS Y__label4xt0 6.071e-17
Cw27 VSS Y__label4xt1 6.071e-17
Cw28 VSS p0_b__a_60_468n0 2.2605e-17
Cw29 VSS p0_b__a_60_468t0 1.13025e-17
Cw30 VSS p0_b__a_60_468t1 1.13025e-17
Cw31 Y__label4xt0 p0_b__a_60_468n0 5.0665e-17
Cw32 Y__label4xt1 p0_b__a_60_468t0 2.53325e-17
Cw33 Y__label4xt1 p0_b__a_60_468t1 2.53325e-17
.ends kumo_nor2_1
