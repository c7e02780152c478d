* hold_c2asym_1: output droop of eg_c2asym_1 over 10 us in its hold states

* Y = A&(B|Y), so A=0 forces Y low and A=1 B=0 is the one hold state. Two
* cases, each with sg13g2_inv_1 drivers on A and B and three sg13g2_inv_1 loads
* on Y. Both start from A=B=0. A and B rise at 1 ns, so Y rises, and the low
* case lowers both again at 3 ns, so Y falls. At 5 ns the inputs part to A=1
* B=0 and hold for 10 us.

vdd vdd 0 {vdd}

* Y high, B falls at 5 ns
vinh_a inh_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinh_b inh_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
xdh_a ah inh_a vdd 0 sg13g2_inv_1
xdh_b bh inh_b vdd 0 sg13g2_inv_1
xh ah bh yh vdd 0 eg_c2asym_1
xlh1 lh1 yh vdd 0 sg13g2_inv_1
xlh2 lh2 yh vdd 0 sg13g2_inv_1
xlh3 lh3 yh vdd 0 sg13g2_inv_1

* Y low, A rises at 5 ns
vinl_a inl_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinl_b inl_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
xdl_a al inl_a vdd 0 sg13g2_inv_1
xdl_b bl inl_b vdd 0 sg13g2_inv_1
xl al bl yl vdd 0 eg_c2asym_1
xll1 ll1 yl vdd 0 sg13g2_inv_1
xll2 ll2 yl vdd 0 sg13g2_inv_1
xll3 ll3 yl vdd 0 sg13g2_inv_1

* Hold from the parting edge at 5 ns for 10 us. Once that edge has settled nothing moves
* faster than the droop, so steps may grow to 50 ns. The sources' breakpoints still
* resolve every edge.
.tran 10p 10.005u 0 50n

* Extremes of Y over the whole hold
.meas tran yh_min min v(yh) from=5n to=10.005u
.meas tran yh_max max v(yh) from=5n to=10.005u
.meas tran yl_min min v(yl) from=5n to=10.005u
.meas tran yl_max max v(yl) from=5n to=10.005u

* figures, the furthest excursion of Y from its rail, either way, as a share of vdd
.meas tran high_droop_pct param='100*max(vdd-yh_min, yh_max-vdd)/vdd'
.meas tran low_droop_pct param='100*max(yl_max, -yl_min)/vdd'

.end
