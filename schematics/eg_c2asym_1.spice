* eg_c2asym_1: asymmetric C-element, Y = A&(B|Y), so B is not awaited on the return to 0
.subckt eg_c2asym_1 A B Y VDD VSS
* Pull-down of YB, NA in series with NB and NY in parallel. NA lies at VSS, so A rising alone
* leaves YB off n1 and shares none of its charge. Two fingers of each at unit width pull YB
* down like one unit device. NY only holds YB, but it shares the fingers' strip and so their width.
XNA1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA2 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB1 YB B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB2 YB B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNY YB Y n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* Pull-up of YB, PA in parallel with PB and PY in series. PA alone raises YB when A falls,
* so it has the unit inverter's width. PB and PY only hold YB while A=1 and B=Y=0, so they
* are narrow, and PB lies at VDD so that B falling while Y=1 shares no charge with YB.
XPA YB A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB p1 B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPY YB Y p1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* output inverter, the kit's unit size
XNO Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPO Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends eg_c2asym_1
