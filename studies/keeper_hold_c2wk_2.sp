* eg_c2wk_2 keeper trial: hold droop over 10 us with the inputs parted
* The runner rewrites the .lib, .temp and vdd lines and the keeper in the
* included copy of the schematic. As written it runs the committed keeper
* at tt, 1.20 V, 150 C.
* Y carries three loads here, not the contention deck's six, because the
* lighter load droops more.

.lib cornerMOSlv.lib mos_tt
.temp 150
.param vdd=1.20
.include sg13g2_stdcell.spice
.include eg_c2wk_2.spice

vdd vdd 0 {vdd}

* Four benches: Y high or low, parted with A=1 B=0 (ab) or A=0 B=1 (ba).
* All start from A=B=0. A and B rise at 1 ns (Y rises), the low benches
* lower both again at 3 ns (Y falls), and the inputs part at 5 ns.

* Y high, B falls at 5 ns
vinahab inahab 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
vinbhab inbhab 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
xdahab ahab inahab vdd 0 sg13g2_inv_1
xdbhab bhab inbhab vdd 0 sg13g2_inv_1
xhab ahab bhab yhab vdd 0 eg_c2wk_2
xl1hab l1hab yhab vdd 0 sg13g2_inv_1
xl2hab l2hab yhab vdd 0 sg13g2_inv_1
xl3hab l3hab yhab vdd 0 sg13g2_inv_1

* Y high, A falls at 5 ns
vinahba inahba 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
vinbhba inbhba 0 pwl 0 {vdd} 1n {vdd} 1.05n 0
xdahba ahba inahba vdd 0 sg13g2_inv_1
xdbhba bhba inbhba vdd 0 sg13g2_inv_1
xhba ahba bhba yhba vdd 0 eg_c2wk_2
xl1hba l1hba yhba vdd 0 sg13g2_inv_1
xl2hba l2hba yhba vdd 0 sg13g2_inv_1
xl3hba l3hba yhba vdd 0 sg13g2_inv_1

* Y low, A rises at 5 ns
vinalab inalab 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
vinblab inblab 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
xdalab alab inalab vdd 0 sg13g2_inv_1
xdblab blab inblab vdd 0 sg13g2_inv_1
xlab alab blab ylab vdd 0 eg_c2wk_2
xl1lab l1lab ylab vdd 0 sg13g2_inv_1
xl2lab l2lab ylab vdd 0 sg13g2_inv_1
xl3lab l3lab ylab vdd 0 sg13g2_inv_1

* Y low, B rises at 5 ns
vinalba inalba 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd}
vinblba inblba 0 pwl 0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
xdalba alba inalba vdd 0 sg13g2_inv_1
xdblba blba inblba vdd 0 sg13g2_inv_1
xlba alba blba ylba vdd 0 eg_c2wk_2
xl1lba l1lba ylba vdd 0 sg13g2_inv_1
xl2lba l2lba ylba vdd 0 sg13g2_inv_1
xl3lba l3lba ylba vdd 0 sg13g2_inv_1

* Hold from 5 ns to 10.005 us, steps at most 1 ns
.tran 10p 10.005u 0 1n

* Y just before the inputs part, to check that the state was set
.meas tran y_set_high_ab find v(yhab) at=4.9n
.meas tran y_set_high_ba find v(yhba) at=4.9n
.meas tran y_set_low_ab find v(ylab) at=4.9n
.meas tran y_set_low_ba find v(ylba) at=4.9n

* Furthest excursion of Y from its rail during the hold
.meas tran y_min_high_ab min v(yhab) from=4.9n to=10.005u
.meas tran y_min_high_ba min v(yhba) from=4.9n to=10.005u
.meas tran y_max_low_ab max v(ylab) from=4.9n to=10.005u
.meas tran y_max_low_ba max v(ylba) from=4.9n to=10.005u

* Y at the end of the hold
.meas tran y_end_high_ab find v(yhab) at=10.005u
.meas tran y_end_high_ba find v(yhba) at=10.005u
.meas tran y_end_low_ab find v(ylab) at=10.005u
.meas tran y_end_low_ba find v(ylba) at=10.005u

.control
set num_threads=1
run
quit
.endc

.end
