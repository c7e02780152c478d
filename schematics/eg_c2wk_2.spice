* eg_c2wk_2: weak-feedback Muller C-element, drive 2
.subckt eg_c2wk_2 A B Y VDD VSS
* pull-down of YB, two series chains of NB and NA
XNB1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA1 YB A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA2 YB A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB2 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* pull-up of YB, two series chains of PB and PA
XPB1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA1 YB A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA2 YB A p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB2 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* weak keeper from Y back to YB, from the keeper trial (reports/keeper_c2wk_2.md)
XKN YB Y VSS VSS sg13_lv_nmos w=0.30u l=0.40u ng=1 m=1
XKP YB Y VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1 m=1
* output inverter of twice the kit's unit size, two fingers
XNO1 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNO2 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPO1 Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPO2 Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends eg_c2wk_2
