* An inverter with a 4 um nMOS and a 0.3 um pMOS, whose FO4 rise is over three times its fall
.subckt skewed A Y VDD VSS
XN Y A__g VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XP Y A__g VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
R1 A A__g 20
C1 A__g VSS 0.1f
.ends
