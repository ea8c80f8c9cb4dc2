* kumo_wlload as a schematic: the unit inverter's devices on WL, drains joined on X
.subckt kumo_wlload WL VDD VSS
XMN X WL VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMP X WL VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends
