* kumo_nand4f_1, extracted by Magic
.subckt kumo_nand4f_1 A B C D Y VDD VSS
X0 n0_b__a_246_96t0 B__label3xt0 n0_a VSS__label0xt6 sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X1 VSS__label0xt8 D__label5xt0 n0_c__a_552_96t1 VSS__label0xt9 sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X2 n0_a__a_134_96t0 A__label2xt0 Y__label6xt2 VSS__label0xt3 sg13_lv_nmos ad=0.2064p pd=1.39u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
X3 n0_a B__label3xt0 n0_b VSS__label0xt5 sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X4 n0_b__a_246_96t1 C__label4xt0 n0_c__a_552_96t0 VSS__label0xt1 sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X5 VDD__label1xt1 B__label3xt0 Y__label6xt0 VDD__label1xt0 sg13_lv_pmos ad=1.1616p pd=3.38u as=0.2064p ps=1.39u w=0.96u l=0.13u pre_layout=0
X6 VSS__label0xt11 D__label5xt0 n0_c VSS__label0xt10 sg13_lv_nmos ad=0.3264p pd=2.6u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X7 n0_c__a_552_96t1 C__label4xt0 n0_b__a_246_96t1 VSS__label0xt2 sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X8 Y__label6xt0 A__label2xt0 VDD__label1xt2 VDD__label1xt0 sg13_lv_pmos ad=0.2064p pd=1.39u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
X9 Y__label6xt1 C__label4xt0 VDD__label1xt1 VDD__label1xt0 sg13_lv_pmos ad=0.1824p pd=1.34u as=1.1616p ps=3.38u w=0.96u l=0.13u pre_layout=0
X10 n0_b B__label3xt0 n0_a__a_134_96t0 VSS__label0xt4 sg13_lv_nmos ad=0.1824p pd=1.34u as=0.2064p ps=1.39u w=0.96u l=0.13u pre_layout=0
X11 VDD__label1xt4 D__label5xt0 Y__label6xt1 VDD__label1xt0 sg13_lv_pmos ad=0.3264p pd=2.6u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X12 n0_c__a_552_96t0 C__label4xt0 n0_b__a_246_96t0 VSS__label0xt0 sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X13 n0_c D__label5xt0 VSS__label0xt8 VSS__label0xt7 sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
Rw0 Y__label6xn0 Y__label6xt2 9.54005
Rw1 Y__label6xn0 Y__label6xt0 8.63484
Rw2 Y Y__label6xt1 8.69342
Rw3 Y Y__label6xn0 1.35488
Rw4 D D__label5xt0 15.0051
Rw5 C C__label4xt0 15.0051
Rw6 B B__label3xt0 15.0051
Rw7 A A__label2xt0 15.0876
Rw8 VDD__label1xn11 VDD__label1xn3 2.37808
Rw9 VDD__label1xn11 VDD__label1xt0 1.41717
Rw10 VDD__label1xn11 VDD__label1xt2 8952.03
Rw11 VDD__label1xn11 VDD__label1xt1 93.859
Rw12 VDD__label1xn3 VDD__label1xt4 8.90643
Rw13 VDD__label1xn3 VDD__label1xt1 7.05746
Rw14 VDD VDD__label1xn11 3.80035
Rw15 VDD VDD__label1xt2 17.3489
Rw16 VDD VDD__label1xt1 7.89135
Rw17 VDD VDD__label1xn3 1.05834
Rw18 VSS__label0xt5 VSS__label0xt6 3297.78
Rw19 VSS__label0xt4 VSS__label0xt5 2889.47
Rw20 VSS__label0xt0 VSS__label0xt1 5394.59
Rw21 VSS__label0xt0 VSS__label0xt6 3968.58
Rw22 VSS__label0xt1 VSS__label0xt2 6589.33
Rw23 VSS__label0xt2 VSS__label0xt9 7552.78
Rw24 VSS__label0xt7 VSS__label0xt9 8285.08
Rw25 VSS__label0xt10 VSS__label0xt7 8785.5
Rw26 VSS__label0xt3 VSS__label0xt4 7401.58
Rw27 VSS__label0xn9 VSS__label0xt7 180.403
Rw28 VSS__label0xn9 VSS__label0xt10 185.894
Rw29 VSS__label0xn9 VSS__label0xt2 145.352
Rw30 VSS__label0xn9 VSS__label0xt9 165.642
Rw31 VSS__label0xn9 VSS__label0xt11 32.1941
Rw32 VSS__label0xn9 VSS__label0xt0 88.2134
Rw33 VSS__label0xn9 VSS__label0xt1 119.537
Rw34 VSS__label0xn9 VSS__label0xt5 23.5753
Rw35 VSS__label0xn9 VSS__label0xt4 63.9352
Rw36 VSS__label0xn9 VSS__label0xt3 142.383
Rw37 VSS__label0xn9 VSS__label0xt6 51.0864
Rw38 VSS__label0xn9 VSS__label0xt8 65.3004
Rw39 VSS__label0xt11 VSS__label0xt8 236.188
Rw40 VSS VSS__label0xn9 1.87473
Rw41 VSS VSS__label0xt8 27.7533
Rw42 VSS VSS__label0xt11 14.9639
Rw43 n0_c__a_552_96n0 n0_c__a_552_96t1 17.0005
Rw44 n0_c__a_552_96n0 n0_c__a_552_96t0 17.7018
Rw45 n0_c n0_c__a_552_96n0 17.7018
Rw46 n0_b__a_246_96n0 n0_b__a_246_96t0 17.0005
Rw47 n0_b__a_246_96n0 n0_b__a_246_96t1 17.7018
Rw48 n0_b n0_b__a_246_96n0 17.7018
Rw49 n0_a n0_a__a_134_96t0 34.7189
Cw0 A__label2xt0 B__label3xt0 7.073e-17
Cw1 A__label2xt0 C__label4xt0 6.58e-18
Cw2 A__label2xt0 VDD__label1xn3 2.09625e-17
Cw3 A__label2xt0 VDD__label1xt0 4.1925e-17
Cw4 A__label2xt0 VDD__label1xt1 2.09625e-17
Cw5 A__label2xt0 VSS 1.0149e-16
Cw6 A__label2xt0 Y__label6xn0 6.6495e-17
Cw7 A__label2xt0 Y__label6xt0 3.32475e-17
Cw8 A__label2xt0 Y__label6xt2 3.32475e-17
Cw9 A__label2xt0 n0_a__a_134_96t0 6.499e-17
Cw10 A__label2xt0 n0_b__a_246_96n0 1.01e-18
Cw11 A__label2xt0 n0_b__a_246_96t0 2.02e-18
Cw12 A__label2xt0 n0_b__a_246_96t1 1.01e-18
Cw13 B__label3xt0 C__label4xt0 2.543e-17
Cw14 B__label3xt0 VDD__label1xn3 4.457e-17
Cw15 B__label3xt0 VDD__label1xt0 8.914e-17
Cw16 B__label3xt0 VDD__label1xt1 4.457e-17
Cw17 B__label3xt0 VSS 1.6779e-16
Cw18 B__label3xt0 Y__label6xn0 1.0582e-16
Cw19 B__label3xt0 Y__label6xt0 5.291e-17
Cw20 B__label3xt0 Y__label6xt2 5.291e-17
Cw21 B__label3xt0 n0_a__a_134_96t0 2.955e-17
Cw22 B__label3xt0 n0_b__a_246_96n0 7.17e-18
Cw23 B__label3xt0 n0_b__a_246_96t0 1.434e-17
Cw24 B__label3xt0 n0_b__a_246_96t1 7.17e-18
Cw25 C__label4xt0 D__label5xt0 5.416e-17
Cw26 C__label4xt0 VDD__label1xn3 3.157e-17
Cw27 C__label4xt0 VDD__label1xt0 6.314e-17
Cw28 C__label4xt0 VDD__label1xt1 3.157e-17
Cw29 C__label4xt0 VSS 1.7593e-16
Cw30 C__label4xt0 Y__label6xn0 3.0905e-17
Cw31 C__label4xt0 Y__label6xt0 1.54525e-17
Cw32 C__label4xt0 Y__label6xt2 1.54525e-17
Cw33 C__label4xt0 n0_b__a_246_96n0 4.8175e-18
Cw34 C__label4xt0 n0_b__a_246_96t0 9.635e-18
Cw35 C__label4xt0 n0_b__a_246_96t1 4.8175e-18
Cw36 C__label4xt0 n0_c__a_552_96n0 1.7915e-17
Cw37 C__label4xt0 n0_c__a_552_96t0 3.583e-17
Cw38 C__label4xt0 n0_c__a_552_96t1 1.7915e-17
Cw39 D__label5xt0 VDD__label1xn3 3.816e-17
Cw40 D__label5xt0 VDD__label1xt0 7.632e-17
Cw41 D__label5xt0 VDD__label1xt1 3.816e-17
Cw42 D__label5xt0 VSS 2.2497e-16
Cw43 D__label5xt0 Y__label6xn0 2.88e-18
Cw44 D__label5xt0 Y__label6xt0 1.44e-18
Cw45 D__label5xt0 Y__label6xt2 1.44e-18
Cw46 D__label5xt0 n0_c__a_552_96n0 1.87775e-17
Cw47 D__label5xt0 n0_c__a_552_96t0 3.7555e-17
Cw48 D__label5xt0 n0_c__a_552_96t1 1.87775e-17
Cw49 VDD__label1xn3 VSS 5.765e-17
Cw50 VDD__label1xn3 Y__label6xn0 1.3661e-16
Cw51 VDD__label1xn3 n0_a__a_134_96t0 3.275e-19
Cw52 VDD__label1xn3 n0_b__a_246_96n0 4.75e-19
Cw53 VDD__label1xn3 n0_c__a_552_96n0 2.61e-18
Cw54 VDD__label1xt0 VSS 1.153e-16
Cw55 VDD__label1xt0 Y__label6xn0 1.3661e-16
Cw56 VDD__label1xt0 Y__label6xt0 1.3661e-16
Cw57 VDD__label1xt0 n0_a__a_134_96t0 6.55e-19
Cw58 VDD__label1xt0 n0_b__a_246_96t0 9.5e-19
Cw59 VDD__label1xt0 n0_c__a_552_96t0 5.22e-18
Cw60 VDD__label1xt1 VSS 5.765e-17
Cw61 VDD__label1xt1 Y__label6xt2 1.3661e-16
Cw62 VDD__label1xt1 n0_a__a_134_96t0 3.275e-19
Cw63 VDD__label1xt1 n0_b__a_246_96t1 4.75e-19
Cw64 VDD__label1xt1 n0_c__a_552_96t1 2.61e-18
Cw65 VSS Y__label6xn0 6.894e-17
Cw66 VSS Y__label6xt0 3.447e-17
Cw67 VSS Y__label6xt2 3.447e-17
Cw68 VSS n0_a__a_134_96t0 3.45e-17
Cw69 VSS n0_b__a_246_96n0 6.45725e-17
Cw70 VSS n0_b__a_246_96t0 1.29145e-16
Cw71 VSS n0_b__a_246_96t1 6.45725e-17
Cw72 VSS n0_c__a_552_96n0 3.866e-17
Cw73 VSS n0_c__a_552_96t0 7.732e-17
Cw74 VSS n0_c__a_552_96t1 3.866e-17
Cw75 Y__label6xn0 n0_a__a_134_96t0 1.729e-17
Cw76 Y__label6xn0 n0_b__a_246_96n0 4.0625e-18
Cw77 Y__label6xn0 n0_b__a_246_96t0 4.0625e-18
Cw78 Y__label6xn0 n0_c__a_552_96n0 4.145e-18
Cw79 Y__label6xn0 n0_c__a_552_96t0 4.145e-18
Cw80 Y__label6xt0 n0_a__a_134_96t0 8.645e-18
Cw81 Y__label6xt0 n0_b__a_246_96t0 4.0625e-18
Cw82 Y__label6xt0 n0_c__a_552_96t0 4.145e-18
Cw83 Y__label6xt2 n0_a__a_134_96t0 8.645e-18
Cw84 Y__label6xt2 n0_b__a_246_96t1 4.0625e-18
Cw85 Y__label6xt2 n0_c__a_552_96t1 4.145e-18
Cw86 n0_a__a_134_96t0 n0_b__a_246_96n0 3.6325e-17
Cw87 n0_a__a_134_96t0 n0_b__a_246_96t0 7.265e-17
Cw88 n0_a__a_134_96t0 n0_b__a_246_96t1 3.6325e-17
Cw89 n0_a__a_134_96t0 n0_c__a_552_96n0 1.7125e-18
Cw90 n0_a__a_134_96t0 n0_c__a_552_96t0 3.425e-18
Cw91 n0_a__a_134_96t0 n0_c__a_552_96t1 1.7125e-18
Cw92 n0_b__a_246_96n0 n0_c__a_552_96n0 3.628e-17
Cw93 n0_b__a_246_96t0 n0_c__a_552_96t0 7.256e-17
Cw94 n0_b__a_246_96t1 n0_c__a_552_96t1 3.628e-17
.ends kumo_nand4f_1
