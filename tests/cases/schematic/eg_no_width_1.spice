* eg_no_width_1: XN1 has no w
.subckt eg_no_width_1 A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends eg_no_width_1
