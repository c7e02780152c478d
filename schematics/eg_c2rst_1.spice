* eg_c2rst_1: conventional Muller C-element with active-low reset, YB = not MAJ(A, B, Y) while RESET_B is high
.subckt eg_c2rst_1 A B RESET_B Y VDD VSS
* pull-down of YB, two series chains of NB and NA onto the footer node nf
XNB1 n1 B nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA1 YB A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA2 YB A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB2 n2 B nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* pull-down feedback, NY in series with NA and NB in parallel onto nf; it only holds YB, so it is narrow
XNY YB Y n3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNA3 n3 A nf VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNB3 n3 B nf VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* Footer from nf to VSS, under every N path of YB. It is in series with the chains, so it is
* made as wide as the row allows: three fingers of 0.96 um, the tallest N device that fits
* where no wire runs beneath it, and the third finger's VSS is the output inverter's source.
XNR1 nf RESET_B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XNR2 nf RESET_B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XNR3 nf RESET_B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
* pull-up of YB, two series chains of PB and PA
XPB1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA1 YB A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA2 YB A p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB2 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pull-up feedback, PY in series with PA and PB in parallel; narrow as well
XPY YB Y p3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPA3 p3 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPB3 p3 B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* Reset pull-up of YB. It conducts only while the footer is off, so nothing fights it and it
* needs no strength; a narrow device keeps the load on YB and on RESET_B small.
XPR YB RESET_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* output inverter, the kit's unit size
XNO Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPO Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends eg_c2rst_1
