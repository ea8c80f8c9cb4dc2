* kumo_dec4x16_ungated: written by kumo.macro from kumo/floorplan.py and spec/kumo_dec4x16.sizes.toml
* kumo_wldrv: written by kumo.netlist from kumo/topology.py
.subckt kumo_wldrv A SLEEP WL VDD VSS
XMNA0_0 WL A VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XMNA0_1 WL A VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XMNA0_2 WL A VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XMNA0_3 WL A VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XMNSLEEP1_0 WL SLEEP VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMNSLEEP1_1 WL SLEEP VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMPA0_0 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_1 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_2 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_3 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_4 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XMPA0_5 WL A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
.ends

* kumo_dec4x16_buffer: written by kumo.netlist from kumo/topology.py
.subckt kumo_dec4x16_buffer A Y VDD VSS
XMNA0_0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMNA0_1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPA0_0 Y A VDD VDD sg13_lv_pmos w=0.855u l=0.13u ng=1 m=1
XMPA0_1 Y A VDD VDD sg13_lv_pmos w=0.855u l=0.13u ng=1 m=1
XMPA0_2 Y A VDD VDD sg13_lv_pmos w=0.855u l=0.13u ng=1 m=1
.ends

* kumo_dec4x16_nand4: written by kumo.netlist from kumo/topology.py
.subckt kumo_dec4x16_nand4 A B C D Y VDD VSS
XMNA0_0 Y A n0_A VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMNA0_1 Y A n0_A VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMNB0_0 n0_A B n0_B VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNB0_1 n0_A B n0_B VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNB0_2 n0_A B n0_B VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNB0_3 n0_A B n0_B VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNB0_4 n0_A B n0_B VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNC0_0 n0_B C n0_C VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNC0_1 n0_B C n0_C VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNC0_2 n0_B C n0_C VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNC0_3 n0_B C n0_C VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNC0_4 n0_B C n0_C VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMND0_0 n0_C D VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMND0_1 n0_C D VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMND0_2 n0_C D VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMND0_3 n0_C D VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMPA0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPB1 Y B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPC2 Y C VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPD3 Y D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends

* ungated: no header, the logic on VDD and the drivers' SLEEP tied to VSS
.subckt kumo_dec4x16_ungated A[0] A_N[0] A[1] A_N[1] A[2] A_N[2] A[3] A_N[3] WL[0] WL[1] WL[2] WL[3] WL[4] WL[5] WL[6] WL[7] WL[8] WL[9] WL[10] WL[11] WL[12] WL[13] WL[14] WL[15] VDD VSS
Xrow0_buffer A[0] a0_n VDD VSS kumo_dec4x16_buffer
Xrow0_nand4 a3_n a2_n a1_n a0_n row0_n VDD VSS kumo_dec4x16_nand4
Xrow0_driver row0_n VSS WL[0] VDD VSS kumo_wldrv
Xrow1_buffer A_N[0] a0 VDD VSS kumo_dec4x16_buffer
Xrow1_nand4 a3_n a2_n a1_n a0 row1_n VDD VSS kumo_dec4x16_nand4
Xrow1_driver row1_n VSS WL[1] VDD VSS kumo_wldrv
Xrow2_buffer A[1] a1_n VDD VSS kumo_dec4x16_buffer
Xrow2_nand4 a3_n a2_n a1 a0_n row2_n VDD VSS kumo_dec4x16_nand4
Xrow2_driver row2_n VSS WL[2] VDD VSS kumo_wldrv
Xrow3_buffer A_N[1] a1 VDD VSS kumo_dec4x16_buffer
Xrow3_nand4 a3_n a2_n a1 a0 row3_n VDD VSS kumo_dec4x16_nand4
Xrow3_driver row3_n VSS WL[3] VDD VSS kumo_wldrv
Xrow4_buffer A[2] a2_n VDD VSS kumo_dec4x16_buffer
Xrow4_nand4 a3_n a2 a1_n a0_n row4_n VDD VSS kumo_dec4x16_nand4
Xrow4_driver row4_n VSS WL[4] VDD VSS kumo_wldrv
Xrow5_buffer A_N[2] a2 VDD VSS kumo_dec4x16_buffer
Xrow5_nand4 a3_n a2 a1_n a0 row5_n VDD VSS kumo_dec4x16_nand4
Xrow5_driver row5_n VSS WL[5] VDD VSS kumo_wldrv
Xrow6_buffer A[3] a3_n VDD VSS kumo_dec4x16_buffer
Xrow6_nand4 a3_n a2 a1 a0_n row6_n VDD VSS kumo_dec4x16_nand4
Xrow6_driver row6_n VSS WL[6] VDD VSS kumo_wldrv
Xrow7_buffer A_N[3] a3 VDD VSS kumo_dec4x16_buffer
Xrow7_nand4 a3_n a2 a1 a0 row7_n VDD VSS kumo_dec4x16_nand4
Xrow7_driver row7_n VSS WL[7] VDD VSS kumo_wldrv
Xrow8_nand4 a3 a2_n a1_n a0_n row8_n VDD VSS kumo_dec4x16_nand4
Xrow8_driver row8_n VSS WL[8] VDD VSS kumo_wldrv
Xrow9_nand4 a3 a2_n a1_n a0 row9_n VDD VSS kumo_dec4x16_nand4
Xrow9_driver row9_n VSS WL[9] VDD VSS kumo_wldrv
Xrow10_nand4 a3 a2_n a1 a0_n row10_n VDD VSS kumo_dec4x16_nand4
Xrow10_driver row10_n VSS WL[10] VDD VSS kumo_wldrv
Xrow11_nand4 a3 a2_n a1 a0 row11_n VDD VSS kumo_dec4x16_nand4
Xrow11_driver row11_n VSS WL[11] VDD VSS kumo_wldrv
Xrow12_nand4 a3 a2 a1_n a0_n row12_n VDD VSS kumo_dec4x16_nand4
Xrow12_driver row12_n VSS WL[12] VDD VSS kumo_wldrv
Xrow13_nand4 a3 a2 a1_n a0 row13_n VDD VSS kumo_dec4x16_nand4
Xrow13_driver row13_n VSS WL[13] VDD VSS kumo_wldrv
Xrow14_nand4 a3 a2 a1 a0_n row14_n VDD VSS kumo_dec4x16_nand4
Xrow14_driver row14_n VSS WL[14] VDD VSS kumo_wldrv
Xrow15_nand4 a3 a2 a1 a0 row15_n VDD VSS kumo_dec4x16_nand4
Xrow15_driver row15_n VSS WL[15] VDD VSS kumo_wldrv
.ends
