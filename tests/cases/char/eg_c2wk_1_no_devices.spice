* eg_c2wk_1 with wiring capacitors but no devices
.subckt eg_c2wk_1 A B Y VDD VSS
Cw5 A yb 1.473e-16
Cw22 Y yb 2.0836e-16
.ends eg_c2wk_1
