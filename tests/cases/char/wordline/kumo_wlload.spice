* kumo_wlload with its inner node X brought out as a port, which the load does not have
.subckt kumo_wlload WL X VDD VSS
XMNWL0 X WL VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMPWL0 X WL VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ends
