* eg_c2wk_2 keeper trial: contention with B as the later input, six sg13g2_inv_1 loads on Y
* The runner rewrites the .lib, .temp and vdd lines and the keeper in the
* included copy of the schematic. As written it runs the committed keeper
* at ss, 1.08 V, -40 C.

.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
.param half={vdd/2}
.include sg13g2_stdcell.spice
.include eg_c2wk_2.spice

vdd vdd 0 {vdd}

* Y rising: A=B=0 settled, A rises at 1 ns, B at 2 ns
vinar inar 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinbr inbr 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
xdar ar inar vdd 0 sg13g2_inv_1
xdbr br inbr vdd 0 sg13g2_inv_1
xr ar br yr vdd 0 eg_c2wk_2
xlr1 lr1 yr vdd 0 sg13g2_inv_1
xlr2 lr2 yr vdd 0 sg13g2_inv_1
xlr3 lr3 yr vdd 0 sg13g2_inv_1
xlr4 lr4 yr vdd 0 sg13g2_inv_1
xlr5 lr5 yr vdd 0 sg13g2_inv_1
xlr6 lr6 yr vdd 0 sg13g2_inv_1

* Y falling: A=B=1 settled with Y=1, A falls at 1 ns, B at 2 ns
vinaf inaf 0 pwl 0 0 1n 0 1.05n {vdd}
vinbf inbf 0 pwl 0 0 2n 0 2.05n {vdd}
xdaf af inaf vdd 0 sg13g2_inv_1
xdbf bf inbf vdd 0 sg13g2_inv_1
xf af bf yf vdd 0 eg_c2wk_2
xlf1 lf1 yf vdd 0 sg13g2_inv_1
xlf2 lf2 yf vdd 0 sg13g2_inv_1
xlf3 lf3 yf vdd 0 sg13g2_inv_1
xlf4 lf4 yf vdd 0 sg13g2_inv_1
xlf5 lf5 yf vdd 0 sg13g2_inv_1
xlf6 lf6 yf vdd 0 sg13g2_inv_1

* Both starts are forced in the operating point only, because a strong
* keeper makes A=B=0 and A=B=1 bistable.
.ic v(yr)=0 v(yf)={vdd}

* Window of 10 ns after the later edge, steps at most 1 ps
.tran 1p 12n 0 1p

* Y level just before the later edge, to check the start state
.meas tran y_start_rise find v(yr) at=2n
.meas tran y_start_fall find v(yf) at=2n

* Y at the window end, to show where a keeper that wins leaves it
.meas tran y_end_rise find v(yr) at=12n
.meas tran y_end_fall find v(yf) at=12n

* Later input at 50% to Y at 50%. A crossing outside the window fails.
.meas tran contention_rise trig v(br) val=half rise=1 targ v(yr) val=half rise=1
.meas tran contention_fall trig v(bf) val=half fall=1 targ v(yf) val=half fall=1

.control
set num_threads=1
run
quit
.endc

.end
