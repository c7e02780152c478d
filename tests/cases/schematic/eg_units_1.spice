* eg_units_1: one device a length style, for the schematic reader's tests
.subckt eg_units_1 A Y VDD VSS
* microns
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* nanometres
XN2 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
* plain numbers are metres in SPICE, as in the kit's model cards
XP1 Y A VDD VDD sg13_lv_pmos w=1.12e-6 l=0.13e-6 ng=1 m=1
.ends eg_units_1
