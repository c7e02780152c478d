* eg_c2sym_1 bridge trial: later input to Y, with A or B as the later input
* The runner rewrites the .lib, .temp and vdd lines and the bridges in the
* included copy of the schematic. As written it runs the committed bridges
* at ss, 1.08 V, -40 C.

.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
.param half={vdd/2}
.include sg13g2_stdcell.spice
.include eg_c2sym_1.spice

vdd vdd 0 {vdd}

* Y rising, A rises at 1 ns, B at 2 ns
vinarb inarb 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinbrb inbrb 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
xdarb arb inarb vdd 0 sg13g2_inv_1
xdbrb brb inbrb vdd 0 sg13g2_inv_1
xrb arb brb yrb vdd 0 eg_c2sym_1
xl1rb l1rb yrb vdd 0 sg13g2_inv_1
xl2rb l2rb yrb vdd 0 sg13g2_inv_1
xl3rb l3rb yrb vdd 0 sg13g2_inv_1

* Y rising, B rises at 1 ns, A at 2 ns
vinara inara 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vinbra inbra 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
xdara ara inara vdd 0 sg13g2_inv_1
xdbra bra inbra vdd 0 sg13g2_inv_1
xra ara bra yra vdd 0 eg_c2sym_1
xl1ra l1ra yra vdd 0 sg13g2_inv_1
xl2ra l2ra yra vdd 0 sg13g2_inv_1
xl3ra l3ra yra vdd 0 sg13g2_inv_1

* Y falling from A=B=1, A falls at 1 ns, B at 2 ns
vinafb inafb 0 pwl 0 0 1n 0 1.05n {vdd}
vinbfb inbfb 0 pwl 0 0 2n 0 2.05n {vdd}
xdafb afb inafb vdd 0 sg13g2_inv_1
xdbfb bfb inbfb vdd 0 sg13g2_inv_1
xfb afb bfb yfb vdd 0 eg_c2sym_1
xl1fb l1fb yfb vdd 0 sg13g2_inv_1
xl2fb l2fb yfb vdd 0 sg13g2_inv_1
xl3fb l3fb yfb vdd 0 sg13g2_inv_1

* Y falling from A=B=1, B falls at 1 ns, A at 2 ns
vinafa inafa 0 pwl 0 0 2n 0 2.05n {vdd}
vinbfa inbfa 0 pwl 0 0 1n 0 1.05n {vdd}
xdafa afa inafa vdd 0 sg13g2_inv_1
xdbfa bfa inbfa vdd 0 sg13g2_inv_1
xfa afa bfa yfa vdd 0 eg_c2sym_1
xl1fa l1fa yfa vdd 0 sg13g2_inv_1
xl2fa l2fa yfa vdd 0 sg13g2_inv_1
xl3fa l3fa yfa vdd 0 sg13g2_inv_1

* The starts need no forcing, because the element is static: A=B=0 sets
* Y=0 and A=B=1 sets Y=1 in the operating point.

* Window of 10 ns after the later edge, steps at most 1 ps
.tran 1p 12n 0 1p

* Y level just before the later edge, to check the start state
.meas tran y_start_rise_b find v(yrb) at=2n
.meas tran y_start_rise_a find v(yra) at=2n
.meas tran y_start_fall_b find v(yfb) at=2n
.meas tran y_start_fall_a find v(yfa) at=2n

* Later input at 50% to Y at 50%. A crossing outside the window fails.
.meas tran delay_rise_b trig v(brb) val=half rise=1 targ v(yrb) val=half rise=1
.meas tran delay_rise_a trig v(ara) val=half rise=1 targ v(yra) val=half rise=1
.meas tran delay_fall_b trig v(bfb) val=half fall=1 targ v(yfb) val=half fall=1
.meas tran delay_fall_a trig v(afa) val=half fall=1 targ v(yfa) val=half fall=1

.control
set num_threads=1
run
quit
.endc

.end
