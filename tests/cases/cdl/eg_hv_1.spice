* eg_hv_1: XN1 is a thick-oxide device, which the CDL writer refuses
.subckt eg_hv_1 A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends eg_hv_1
