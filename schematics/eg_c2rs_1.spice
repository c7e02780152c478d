* eg_c2rs_1: RS-latch Muller C-element, Y = NAND(NAND(A, B), OAI21(A, B, Y))
.subckt eg_c2rs_1 A B Y VDD VSS
* set gate S = NAND(A, B), the kit's nand2_1 size
XNSA S A s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNSB s1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPSA S A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPSB S B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* latch gate Q = OAI21(A, B, Y), the reset OR(A, B) fused in; NA and NB over NY
XNQA Q A q1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNQB Q B q1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNQY q1 Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPQY Q Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPQA Q A q2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPQB q2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* output gate Y = NAND(S, Q), two series chains so that it pulls Y down as sg13g2_inv_1 does;
* its P devices come in pairs as well, because they share the chains' gate columns
XNYS1 Y S y1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNYQ1 y1 Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNYS2 Y S y2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNYQ2 y2 Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPYS1 Y S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPYQ1 Y Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPYS2 Y S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPYQ2 Y Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends eg_c2rs_1
