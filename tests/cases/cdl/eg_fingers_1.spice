* eg_fingers_1: an N device of two fingers and a P device with no ng or m, for the CDL tests
.subckt eg_fingers_1 A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=2
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends eg_fingers_1
