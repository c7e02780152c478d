* hold_c3_1: output droop of eg_c3_1 over 10 us in each of its six hold states

* Twelve cases, each with sg13g2_inv_1 drivers on A, B and C and three sg13g2_inv_1
* loads on Y. All start from A=B=C=0. The inputs rise at 1 ns, so Y rises, and the
* low cases lower them again at 3 ns, so Y falls. At 5 ns the inputs part into one
* of the six mixed states (ABC = 100, 010, 001, 110, 101 or 011) and hold for 10 us.

vdd vdd 0 {vdd}

* Y high, held by A=1 B=0 C=0
vinh100_a inh100_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinh100_b inh100_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
vinh100_c inh100_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
xdh100_a ah100 inh100_a vdd 0 sg13g2_inv_1
xdh100_b bh100 inh100_b vdd 0 sg13g2_inv_1
xdh100_c ch100 inh100_c vdd 0 sg13g2_inv_1
xh100 ah100 bh100 ch100 yh100 vdd 0 eg_c3_1
xlh1001 lh1001 yh100 vdd 0 sg13g2_inv_1
xlh1002 lh1002 yh100 vdd 0 sg13g2_inv_1
xlh1003 lh1003 yh100 vdd 0 sg13g2_inv_1

* Y high, held by A=0 B=1 C=0
vinh010_a inh010_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
vinh010_b inh010_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinh010_c inh010_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
xdh010_a ah010 inh010_a vdd 0 sg13g2_inv_1
xdh010_b bh010 inh010_b vdd 0 sg13g2_inv_1
xdh010_c ch010 inh010_c vdd 0 sg13g2_inv_1
xh010 ah010 bh010 ch010 yh010 vdd 0 eg_c3_1
xlh0101 lh0101 yh010 vdd 0 sg13g2_inv_1
xlh0102 lh0102 yh010 vdd 0 sg13g2_inv_1
xlh0103 lh0103 yh010 vdd 0 sg13g2_inv_1

* Y high, held by A=0 B=0 C=1
vinh001_a inh001_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
vinh001_b inh001_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
vinh001_c inh001_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
xdh001_a ah001 inh001_a vdd 0 sg13g2_inv_1
xdh001_b bh001 inh001_b vdd 0 sg13g2_inv_1
xdh001_c ch001 inh001_c vdd 0 sg13g2_inv_1
xh001 ah001 bh001 ch001 yh001 vdd 0 eg_c3_1
xlh0011 lh0011 yh001 vdd 0 sg13g2_inv_1
xlh0012 lh0012 yh001 vdd 0 sg13g2_inv_1
xlh0013 lh0013 yh001 vdd 0 sg13g2_inv_1

* Y high, held by A=1 B=1 C=0
vinh110_a inh110_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinh110_b inh110_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinh110_c inh110_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
xdh110_a ah110 inh110_a vdd 0 sg13g2_inv_1
xdh110_b bh110 inh110_b vdd 0 sg13g2_inv_1
xdh110_c ch110 inh110_c vdd 0 sg13g2_inv_1
xh110 ah110 bh110 ch110 yh110 vdd 0 eg_c3_1
xlh1101 lh1101 yh110 vdd 0 sg13g2_inv_1
xlh1102 lh1102 yh110 vdd 0 sg13g2_inv_1
xlh1103 lh1103 yh110 vdd 0 sg13g2_inv_1

* Y high, held by A=1 B=0 C=1
vinh101_a inh101_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinh101_b inh101_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
vinh101_c inh101_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
xdh101_a ah101 inh101_a vdd 0 sg13g2_inv_1
xdh101_b bh101 inh101_b vdd 0 sg13g2_inv_1
xdh101_c ch101 inh101_c vdd 0 sg13g2_inv_1
xh101 ah101 bh101 ch101 yh101 vdd 0 eg_c3_1
xlh1011 lh1011 yh101 vdd 0 sg13g2_inv_1
xlh1012 lh1012 yh101 vdd 0 sg13g2_inv_1
xlh1013 lh1013 yh101 vdd 0 sg13g2_inv_1

* Y high, held by A=0 B=1 C=1
vinh011_a inh011_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
vinh011_b inh011_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinh011_c inh011_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
xdh011_a ah011 inh011_a vdd 0 sg13g2_inv_1
xdh011_b bh011 inh011_b vdd 0 sg13g2_inv_1
xdh011_c ch011 inh011_c vdd 0 sg13g2_inv_1
xh011 ah011 bh011 ch011 yh011 vdd 0 eg_c3_1
xlh0111 lh0111 yh011 vdd 0 sg13g2_inv_1
xlh0112 lh0112 yh011 vdd 0 sg13g2_inv_1
xlh0113 lh0113 yh011 vdd 0 sg13g2_inv_1

* Y low, held by A=1 B=0 C=0
vinl100_a inl100_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinl100_b inl100_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
vinl100_c inl100_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
xdl100_a al100 inl100_a vdd 0 sg13g2_inv_1
xdl100_b bl100 inl100_b vdd 0 sg13g2_inv_1
xdl100_c cl100 inl100_c vdd 0 sg13g2_inv_1
xl100 al100 bl100 cl100 yl100 vdd 0 eg_c3_1
xll1001 ll1001 yl100 vdd 0 sg13g2_inv_1
xll1002 ll1002 yl100 vdd 0 sg13g2_inv_1
xll1003 ll1003 yl100 vdd 0 sg13g2_inv_1

* Y low, held by A=0 B=1 C=0
vinl010_a inl010_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
vinl010_b inl010_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinl010_c inl010_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
xdl010_a al010 inl010_a vdd 0 sg13g2_inv_1
xdl010_b bl010 inl010_b vdd 0 sg13g2_inv_1
xdl010_c cl010 inl010_c vdd 0 sg13g2_inv_1
xl010 al010 bl010 cl010 yl010 vdd 0 eg_c3_1
xll0101 ll0101 yl010 vdd 0 sg13g2_inv_1
xll0102 ll0102 yl010 vdd 0 sg13g2_inv_1
xll0103 ll0103 yl010 vdd 0 sg13g2_inv_1

* Y low, held by A=0 B=0 C=1
vinl001_a inl001_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
vinl001_b inl001_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
vinl001_c inl001_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
xdl001_a al001 inl001_a vdd 0 sg13g2_inv_1
xdl001_b bl001 inl001_b vdd 0 sg13g2_inv_1
xdl001_c cl001 inl001_c vdd 0 sg13g2_inv_1
xl001 al001 bl001 cl001 yl001 vdd 0 eg_c3_1
xll0011 ll0011 yl001 vdd 0 sg13g2_inv_1
xll0012 ll0012 yl001 vdd 0 sg13g2_inv_1
xll0013 ll0013 yl001 vdd 0 sg13g2_inv_1

* Y low, held by A=1 B=1 C=0
vinl110_a inl110_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinl110_b inl110_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinl110_c inl110_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
xdl110_a al110 inl110_a vdd 0 sg13g2_inv_1
xdl110_b bl110 inl110_b vdd 0 sg13g2_inv_1
xdl110_c cl110 inl110_c vdd 0 sg13g2_inv_1
xl110 al110 bl110 cl110 yl110 vdd 0 eg_c3_1
xll1101 ll1101 yl110 vdd 0 sg13g2_inv_1
xll1102 ll1102 yl110 vdd 0 sg13g2_inv_1
xll1103 ll1103 yl110 vdd 0 sg13g2_inv_1

* Y low, held by A=1 B=0 C=1
vinl101_a inl101_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinl101_b inl101_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
vinl101_c inl101_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
xdl101_a al101 inl101_a vdd 0 sg13g2_inv_1
xdl101_b bl101 inl101_b vdd 0 sg13g2_inv_1
xdl101_c cl101 inl101_c vdd 0 sg13g2_inv_1
xl101 al101 bl101 cl101 yl101 vdd 0 eg_c3_1
xll1011 ll1011 yl101 vdd 0 sg13g2_inv_1
xll1012 ll1012 yl101 vdd 0 sg13g2_inv_1
xll1013 ll1013 yl101 vdd 0 sg13g2_inv_1

* Y low, held by A=0 B=1 C=1
vinl011_a inl011_a 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
vinl011_b inl011_b 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinl011_c inl011_c 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
xdl011_a al011 inl011_a vdd 0 sg13g2_inv_1
xdl011_b bl011 inl011_b vdd 0 sg13g2_inv_1
xdl011_c cl011 inl011_c vdd 0 sg13g2_inv_1
xl011 al011 bl011 cl011 yl011 vdd 0 eg_c3_1
xll0111 ll0111 yl011 vdd 0 sg13g2_inv_1
xll0112 ll0112 yl011 vdd 0 sg13g2_inv_1
xll0113 ll0113 yl011 vdd 0 sg13g2_inv_1

* Hold from the parting edge at 5 ns for 10 us. Once that edge has settled nothing moves
* faster than the droop, so steps may grow to 50 ns. The sources' breakpoints still
* resolve every edge.
.tran 10p 10.005u 0 50n

* Extremes of Y over the whole hold
.meas tran yh100_min min v(yh100) from=5n to=10.005u
.meas tran yh100_max max v(yh100) from=5n to=10.005u
.meas tran yh010_min min v(yh010) from=5n to=10.005u
.meas tran yh010_max max v(yh010) from=5n to=10.005u
.meas tran yh001_min min v(yh001) from=5n to=10.005u
.meas tran yh001_max max v(yh001) from=5n to=10.005u
.meas tran yh110_min min v(yh110) from=5n to=10.005u
.meas tran yh110_max max v(yh110) from=5n to=10.005u
.meas tran yh101_min min v(yh101) from=5n to=10.005u
.meas tran yh101_max max v(yh101) from=5n to=10.005u
.meas tran yh011_min min v(yh011) from=5n to=10.005u
.meas tran yh011_max max v(yh011) from=5n to=10.005u
.meas tran yl100_min min v(yl100) from=5n to=10.005u
.meas tran yl100_max max v(yl100) from=5n to=10.005u
.meas tran yl010_min min v(yl010) from=5n to=10.005u
.meas tran yl010_max max v(yl010) from=5n to=10.005u
.meas tran yl001_min min v(yl001) from=5n to=10.005u
.meas tran yl001_max max v(yl001) from=5n to=10.005u
.meas tran yl110_min min v(yl110) from=5n to=10.005u
.meas tran yl110_max max v(yl110) from=5n to=10.005u
.meas tran yl101_min min v(yl101) from=5n to=10.005u
.meas tran yl101_max max v(yl101) from=5n to=10.005u
.meas tran yl011_min min v(yl011) from=5n to=10.005u
.meas tran yl011_max max v(yl011) from=5n to=10.005u

* Furthest excursion of Y from its rail, either way, as a share of vdd, one for each state
.meas tran high_100_pct param='100*max(vdd-yh100_min, yh100_max-vdd)/vdd'
.meas tran high_010_pct param='100*max(vdd-yh010_min, yh010_max-vdd)/vdd'
.meas tran high_001_pct param='100*max(vdd-yh001_min, yh001_max-vdd)/vdd'
.meas tran high_110_pct param='100*max(vdd-yh110_min, yh110_max-vdd)/vdd'
.meas tran high_101_pct param='100*max(vdd-yh101_min, yh101_max-vdd)/vdd'
.meas tran high_011_pct param='100*max(vdd-yh011_min, yh011_max-vdd)/vdd'
.meas tran low_100_pct param='100*max(yl100_max, -yl100_min)/vdd'
.meas tran low_010_pct param='100*max(yl010_max, -yl010_min)/vdd'
.meas tran low_001_pct param='100*max(yl001_max, -yl001_min)/vdd'
.meas tran low_110_pct param='100*max(yl110_max, -yl110_min)/vdd'
.meas tran low_101_pct param='100*max(yl101_max, -yl101_min)/vdd'
.meas tran low_011_pct param='100*max(yl011_max, -yl011_min)/vdd'

* figures, the worst of the six states
.meas tran high_droop_pct param='max(max(max(max(max(high_100_pct, high_010_pct), high_001_pct), high_110_pct), high_101_pct), high_011_pct)'
.meas tran low_droop_pct param='max(max(max(max(max(low_100_pct, low_010_pct), low_001_pct), low_110_pct), low_101_pct), low_011_pct)'

.end
