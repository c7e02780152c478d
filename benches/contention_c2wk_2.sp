* contention_c2wk_2: the keeper fight of eg_c2wk_2, later input at 50% to Y at 50%, six sg13g2_inv_1 loads

* Each case has sg13g2_inv_1 drivers on A and B, fed 50 ps ramps, and six
* sg13g2_inv_1 loads on Y, the load of a drive-2 cell. The earlier input moves
* at 1 ns and the later one at 2 ns, and Y must cross 50% within the 10 ns after
* that, or the measure fails.

.param half={vdd/2}

vdd vdd 0 {vdd}

* Y rising, A later
vinra inra 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vinrb inrb 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
xdra ara inra vdd 0 sg13g2_inv_1
xdrb bra inrb vdd 0 sg13g2_inv_1
xra ara bra yra vdd 0 eg_c2wk_2
xlra1 lra1 yra vdd 0 sg13g2_inv_1
xlra2 lra2 yra vdd 0 sg13g2_inv_1
xlra3 lra3 yra vdd 0 sg13g2_inv_1
xlra4 lra4 yra vdd 0 sg13g2_inv_1
xlra5 lra5 yra vdd 0 sg13g2_inv_1
xlra6 lra6 yra vdd 0 sg13g2_inv_1

* Y rising, B later
vinrba inrba 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinrbb inrbb 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
xdrba arb inrba vdd 0 sg13g2_inv_1
xdrbb brb inrbb vdd 0 sg13g2_inv_1
xrb arb brb yrb vdd 0 eg_c2wk_2
xlrb1 lrb1 yrb vdd 0 sg13g2_inv_1
xlrb2 lrb2 yrb vdd 0 sg13g2_inv_1
xlrb3 lrb3 yrb vdd 0 sg13g2_inv_1
xlrb4 lrb4 yrb vdd 0 sg13g2_inv_1
xlrb5 lrb5 yrb vdd 0 sg13g2_inv_1
xlrb6 lrb6 yrb vdd 0 sg13g2_inv_1

* Y falling, A later
vinfa infa 0 pwl 0 0 2n 0 2.05n {vdd}
vinfb infb 0 pwl 0 0 1n 0 1.05n {vdd}
xdfa afa infa vdd 0 sg13g2_inv_1
xdfb bfa infb vdd 0 sg13g2_inv_1
xfa afa bfa yfa vdd 0 eg_c2wk_2
xlfa1 lfa1 yfa vdd 0 sg13g2_inv_1
xlfa2 lfa2 yfa vdd 0 sg13g2_inv_1
xlfa3 lfa3 yfa vdd 0 sg13g2_inv_1
xlfa4 lfa4 yfa vdd 0 sg13g2_inv_1
xlfa5 lfa5 yfa vdd 0 sg13g2_inv_1
xlfa6 lfa6 yfa vdd 0 sg13g2_inv_1

* Y falling, B later
vinfba infba 0 pwl 0 0 1n 0 1.05n {vdd}
vinfbb infbb 0 pwl 0 0 2n 0 2.05n {vdd}
xdfba afb infba vdd 0 sg13g2_inv_1
xdfbb bfb infbb vdd 0 sg13g2_inv_1
xfb afb bfb yfb vdd 0 eg_c2wk_2
xlfb1 lfb1 yfb vdd 0 sg13g2_inv_1
xlfb2 lfb2 yfb vdd 0 sg13g2_inv_1
xlfb3 lfb3 yfb vdd 0 sg13g2_inv_1
xlfb4 lfb4 yfb vdd 0 sg13g2_inv_1
xlfb5 lfb5 yfb vdd 0 sg13g2_inv_1
xlfb6 lfb6 yfb vdd 0 sg13g2_inv_1

* steps of at most 10 ps, with the time step control resolving the edges
.tran 1p 12n 0 10p

* later input at 50% to Y at 50%, in seconds
.meas tran rise_a trig v(ara) val=half rise=1 targ v(yra) val=half rise=1
.meas tran rise_b trig v(brb) val=half rise=1 targ v(yrb) val=half rise=1
.meas tran fall_a trig v(afa) val=half fall=1 targ v(yfa) val=half fall=1
.meas tran fall_b trig v(bfb) val=half fall=1 targ v(yfb) val=half fall=1

* figures in ps, the worse of the two orders
.meas tran rise_ps param='max(rise_a, rise_b)*1e12'
.meas tran fall_ps param='max(fall_a, fall_b)*1e12'

.end
