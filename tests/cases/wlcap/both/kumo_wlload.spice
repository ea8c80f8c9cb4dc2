* kumo_wlload beside a stale kumo_inv_1 with a doubled nMOS
.subckt kumo_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends
.subckt kumo_wlload WL VDD VSS
XMN X WL VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMP X WL VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends
