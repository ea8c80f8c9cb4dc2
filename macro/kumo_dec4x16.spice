* kumo_dec4x16: written by kumo.macro from kumo/floorplan.py and spec/kumo_dec4x16.sizes.toml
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

* kumo_hdr: written by kumo.macro from kumo/floorplan.py
.subckt kumo_hdr SLEEP VDD VDDV VSS
XMPSLEEP0_0 VDDV SLEEP VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
XMPSLEEP0_1 VDDV SLEEP VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
XMPSLEEP0_2 VDDV SLEEP VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
XMPSLEEP0_3 VDDV SLEEP VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
.ends

.subckt kumo_dec4x16 A[0] A_N[0] A[1] A_N[1] A[2] A_N[2] A[3] A_N[3] SLEEP WL[0] WL[1] WL[2] WL[3] WL[4] WL[5] WL[6] WL[7] WL[8] WL[9] WL[10] WL[11] WL[12] WL[13] WL[14] WL[15] VDD VSS
Xrow0_header SLEEP VDD VDDV VSS kumo_hdr
Xrow0_buffer A[0] a0_n VDDV VSS kumo_dec4x16_buffer
Xrow0_nand4 a3_n a2_n a1_n a0_n row0_n VDDV VSS kumo_dec4x16_nand4
Xrow0_driver row0_n SLEEP WL[0] VDDV VSS kumo_wldrv
Xrow1_header SLEEP VDD VDDV VSS kumo_hdr
Xrow1_buffer A_N[0] a0 VDDV VSS kumo_dec4x16_buffer
Xrow1_nand4 a3_n a2_n a1_n a0 row1_n VDDV VSS kumo_dec4x16_nand4
Xrow1_driver row1_n SLEEP WL[1] VDDV VSS kumo_wldrv
Xrow2_header SLEEP VDD VDDV VSS kumo_hdr
Xrow2_buffer A[1] a1_n VDDV VSS kumo_dec4x16_buffer
Xrow2_nand4 a3_n a2_n a1 a0_n row2_n VDDV VSS kumo_dec4x16_nand4
Xrow2_driver row2_n SLEEP WL[2] VDDV VSS kumo_wldrv
Xrow3_header SLEEP VDD VDDV VSS kumo_hdr
Xrow3_buffer A_N[1] a1 VDDV VSS kumo_dec4x16_buffer
Xrow3_nand4 a3_n a2_n a1 a0 row3_n VDDV VSS kumo_dec4x16_nand4
Xrow3_driver row3_n SLEEP WL[3] VDDV VSS kumo_wldrv
Xrow4_header SLEEP VDD VDDV VSS kumo_hdr
Xrow4_buffer A[2] a2_n VDDV VSS kumo_dec4x16_buffer
Xrow4_nand4 a3_n a2 a1_n a0_n row4_n VDDV VSS kumo_dec4x16_nand4
Xrow4_driver row4_n SLEEP WL[4] VDDV VSS kumo_wldrv
Xrow5_header SLEEP VDD VDDV VSS kumo_hdr
Xrow5_buffer A_N[2] a2 VDDV VSS kumo_dec4x16_buffer
Xrow5_nand4 a3_n a2 a1_n a0 row5_n VDDV VSS kumo_dec4x16_nand4
Xrow5_driver row5_n SLEEP WL[5] VDDV VSS kumo_wldrv
Xrow6_header SLEEP VDD VDDV VSS kumo_hdr
Xrow6_buffer A[3] a3_n VDDV VSS kumo_dec4x16_buffer
Xrow6_nand4 a3_n a2 a1 a0_n row6_n VDDV VSS kumo_dec4x16_nand4
Xrow6_driver row6_n SLEEP WL[6] VDDV VSS kumo_wldrv
Xrow7_header SLEEP VDD VDDV VSS kumo_hdr
Xrow7_buffer A_N[3] a3 VDDV VSS kumo_dec4x16_buffer
Xrow7_nand4 a3_n a2 a1 a0 row7_n VDDV VSS kumo_dec4x16_nand4
Xrow7_driver row7_n SLEEP WL[7] VDDV VSS kumo_wldrv
Xrow8_header SLEEP VDD VDDV VSS kumo_hdr
Xrow8_nand4 a3 a2_n a1_n a0_n row8_n VDDV VSS kumo_dec4x16_nand4
Xrow8_driver row8_n SLEEP WL[8] VDDV VSS kumo_wldrv
Xrow9_header SLEEP VDD VDDV VSS kumo_hdr
Xrow9_nand4 a3 a2_n a1_n a0 row9_n VDDV VSS kumo_dec4x16_nand4
Xrow9_driver row9_n SLEEP WL[9] VDDV VSS kumo_wldrv
Xrow10_header SLEEP VDD VDDV VSS kumo_hdr
Xrow10_nand4 a3 a2_n a1 a0_n row10_n VDDV VSS kumo_dec4x16_nand4
Xrow10_driver row10_n SLEEP WL[10] VDDV VSS kumo_wldrv
Xrow11_header SLEEP VDD VDDV VSS kumo_hdr
Xrow11_nand4 a3 a2_n a1 a0 row11_n VDDV VSS kumo_dec4x16_nand4
Xrow11_driver row11_n SLEEP WL[11] VDDV VSS kumo_wldrv
Xrow12_header SLEEP VDD VDDV VSS kumo_hdr
Xrow12_nand4 a3 a2 a1_n a0_n row12_n VDDV VSS kumo_dec4x16_nand4
Xrow12_driver row12_n SLEEP WL[12] VDDV VSS kumo_wldrv
Xrow13_header SLEEP VDD VDDV VSS kumo_hdr
Xrow13_nand4 a3 a2 a1_n a0 row13_n VDDV VSS kumo_dec4x16_nand4
Xrow13_driver row13_n SLEEP WL[13] VDDV VSS kumo_wldrv
Xrow14_header SLEEP VDD VDDV VSS kumo_hdr
Xrow14_nand4 a3 a2 a1 a0_n row14_n VDDV VSS kumo_dec4x16_nand4
Xrow14_driver row14_n SLEEP WL[14] VDDV VSS kumo_wldrv
Xrow15_header SLEEP VDD VDDV VSS kumo_hdr
Xrow15_nand4 a3 a2 a1 a0 row15_n VDDV VSS kumo_dec4x16_nand4
Xrow15_driver row15_n SLEEP WL[15] VDDV VSS kumo_wldrv
.ends
