* hold_c2rs_1: output droop of eg_c2rs_1 over 10 us in its hold states

* Four cases, each with sg13g2_inv_1 drivers on A and B and three sg13g2_inv_1
* loads on Y. All start from A=B=0. A and B rise at 1 ns, so Y rises, and the
* low cases lower both again at 3 ns, so Y falls. At 5 ns the inputs part,
* A=1 B=0 (ab) or A=0 B=1 (ba), and hold for 10 us.

vdd vdd 0 {vdd}

* Y high, held by A=1 B=0
vinhab_a inhab_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinhab_b inhab_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
xdhab_a ahab inhab_a vdd 0 sg13g2_inv_1
xdhab_b bhab inhab_b vdd 0 sg13g2_inv_1
xhab ahab bhab yhab vdd 0 eg_c2rs_1
xlhab1 lhab1 yhab vdd 0 sg13g2_inv_1
xlhab2 lhab2 yhab vdd 0 sg13g2_inv_1
xlhab3 lhab3 yhab vdd 0 sg13g2_inv_1

* Y high, held by A=0 B=1
vinhba_a inhba_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
vinhba_b inhba_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
xdhba_a ahba inhba_a vdd 0 sg13g2_inv_1
xdhba_b bhba inhba_b vdd 0 sg13g2_inv_1
xhba ahba bhba yhba vdd 0 eg_c2rs_1
xlhba1 lhba1 yhba vdd 0 sg13g2_inv_1
xlhba2 lhba2 yhba vdd 0 sg13g2_inv_1
xlhba3 lhba3 yhba vdd 0 sg13g2_inv_1

* Y low, held by A=1 B=0
vinlab_a inlab_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinlab_b inlab_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
xdlab_a alab inlab_a vdd 0 sg13g2_inv_1
xdlab_b blab inlab_b vdd 0 sg13g2_inv_1
xlab alab blab ylab vdd 0 eg_c2rs_1
xllab1 llab1 ylab vdd 0 sg13g2_inv_1
xllab2 llab2 ylab vdd 0 sg13g2_inv_1
xllab3 llab3 ylab vdd 0 sg13g2_inv_1

* Y low, held by A=0 B=1
vinlba_a inlba_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
vinlba_b inlba_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
xdlba_a alba inlba_a vdd 0 sg13g2_inv_1
xdlba_b blba inlba_b vdd 0 sg13g2_inv_1
xlba alba blba ylba vdd 0 eg_c2rs_1
xllba1 llba1 ylba vdd 0 sg13g2_inv_1
xllba2 llba2 ylba vdd 0 sg13g2_inv_1
xllba3 llba3 ylba vdd 0 sg13g2_inv_1

* Hold from the parting edge at 5 ns for 10 us. Once that edge has settled nothing moves
* faster than the droop, so steps may grow to 50 ns. The sources' breakpoints still
* resolve every edge.
.tran 10p 10.005u 0 50n

* Extremes of Y over the whole hold
.meas tran yhab_min min v(yhab) from=5n to=10.005u
.meas tran yhab_max max v(yhab) from=5n to=10.005u
.meas tran yhba_min min v(yhba) from=5n to=10.005u
.meas tran yhba_max max v(yhba) from=5n to=10.005u
.meas tran ylab_min min v(ylab) from=5n to=10.005u
.meas tran ylab_max max v(ylab) from=5n to=10.005u
.meas tran ylba_min min v(ylba) from=5n to=10.005u
.meas tran ylba_max max v(ylba) from=5n to=10.005u

* Furthest excursion of Y from its rail, either way, as a share of vdd
.meas tran high_ab_pct param='100*max(vdd-yhab_min, yhab_max-vdd)/vdd'
.meas tran high_ba_pct param='100*max(vdd-yhba_min, yhba_max-vdd)/vdd'
.meas tran low_ab_pct param='100*max(ylab_max, -ylab_min)/vdd'
.meas tran low_ba_pct param='100*max(ylba_max, -ylba_min)/vdd'

* figures, the worse of the two orders
.meas tran high_droop_pct param='max(high_ab_pct, high_ba_pct)'
.meas tran low_droop_pct param='max(low_ab_pct, low_ba_pct)'

.end
