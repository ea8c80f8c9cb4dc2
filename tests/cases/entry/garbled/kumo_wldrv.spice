* kumo_wldrv with a width written with a decimal comma
.subckt kumo_wldrv A SLEEP WL VDD VSS
XMNA0 WL A VSS VSS sg13_lv_nmos w=3.28u l=0.13u ng=4 m=1
XMNSLEEP1 WL SLEEP VSS VSS sg13_lv_nmos w=1,92u l=0.13u ng=2 m=1
XMPA0 WL A VDD VDD sg13_lv_pmos w=6.57u l=0.13u ng=6 m=1
.ends
