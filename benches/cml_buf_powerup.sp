* cml_buf power-up bench, device stress through a VCC ramp

* supply ramp from 0 V at the fastest rise that the datasheet allows, then held at the corner's VCC
Vcc VCC 0 PWL(0 0 100n {vdd})

* inputs set below VCC, so both legs follow the ramp
* Both legs sit at VCC through power-up, then idle at mid-swing, then switch at L1 while the
* bandgap reference still settles.
Va VCC A PWL(0 0 101n 0 101.02n 0.15 103n 0.15 103.02n 0 104n 0 104.02n 0.3 105n 0.3 105.02n 0 106n 0 106.02n 0.3)
Van VCC A_N PWL(0 0 101n 0 101.02n 0.15 103n 0.15 103.02n 0.3 104n 0.3 104.02n 0 105n 0 105.02n 0.3 106n 0.3 106.02n 0)

* bias, cell under test, and the delay row's load of two cml_buf and 20 fF on each leg
xbias VBN VCC 0 cml_bias
xdut A A_N Y Y_N VBN VCC 0 cml_buf
xload1 Y Y_N L1 L1_N VBN VCC 0 cml_buf
xload2 Y Y_N L2 L2_N VBN VCC 0 cml_buf
Cy Y 0 20f
Cyn Y_N 0 20f

.control
tran 1p 130n 0 5p

* terminal voltages of every npn13G2 and sg13_lv_nmos, for benches/stress.tcl
let vce_q1 = v(y_n) - v(xdut.e)
let vce_q2 = v(y) - v(xdut.e)
let vgs_mt = v(vbn)
let vds_mt = v(xdut.t)
let vgd_mt = v(vbn) - v(xdut.t)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata powerup.dat vce_q1 vce_q2 vgs_mt vds_mt vgd_mt
.endc
.end
