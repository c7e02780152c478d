* eg_c2wk_1 cut off before its end line
.subckt eg_c2wk_1 A B Y VDD VSS
X0 net_0_715_0_7 B VSS VSS sg13_lv_nmos ad=0.1702p pd=1.2u as=0.3515p ps=2.43u w=0.74u l=0.13u pre_layout=0
X1 Y yb VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2884p ps=1.635u w=1.12u l=0.13u pre_layout=0
X6 Y yb VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.19055p ps=1.255u w=0.74u l=0.13u pre_layout=0
X8 yb A net_0_715_0_7 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1702p ps=1.2u w=0.74u l=0.13u pre_layout=0
Cw5 A yb 1.473e-16
