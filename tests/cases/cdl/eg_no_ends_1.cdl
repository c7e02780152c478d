* eg_no_ends_1: the file stops before .ENDS
.SUBCKT eg_no_ends_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
