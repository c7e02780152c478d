* eg_c3_1: conventional three-input Muller C-element, YB = not (ABC + Y(A+B+C))
.subckt eg_c3_1 A B C Y VDD VSS
* pull-down of YB, three series chains of NA over NB over NC
XNA1 YB A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNC1 n2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA2 YB A n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB2 n3 B n4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNC2 n4 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA3 YB A n5 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB3 n5 B n6 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNC3 n6 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* pull-down feedback, NY in series with NA, NB and NC in parallel; it only holds YB, so it is narrow
XNY YB Y n7 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNA4 n7 A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNB4 n7 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNC4 n7 C VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* pull-up of YB, three series chains of PA over PB over PC
XPA1 YB A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB1 p1 B p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPC1 p2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA2 YB A p3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB2 p3 B p4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPC2 p4 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA3 YB A p5 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB3 p5 B p6 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPC3 p6 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-up feedback, PY in series with PA, PB and PC in parallel; narrow as well
XPY YB Y p7 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPA4 p7 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPB4 p7 B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPC4 p7 C VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* output inverter, the kit's unit size
XNO Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPO Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends eg_c3_1
