* eg_c2sym_1: symmetric Muller C-element, two YB chains in opposite order joined by a bridge
.subckt eg_c2sym_1 A B Y VDD VSS
* pull-down of YB, a chain with A above B and a chain with B above A
XNA1 YB A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB2 YB B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNA2 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* N bridge, on while Y is high: after a rise, parted inputs still hold YB low through one
* device of each chain. Its width comes from the bridge trial (reports/bridge_c2sym_1.md).
XNY n1 Y n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* pull-up of YB, the mirror of the pull-down
XPA1 YB A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPB2 YB B p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPA2 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* P bridge, on while Y is low: after a fall, parted inputs hold YB high the same way
XPY p1 Y p2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* output inverter, the kit's unit size
XNO Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPO Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends eg_c2sym_1
