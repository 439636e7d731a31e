* cml_buf stress and swing bench

* supply at the corner's VCC from the start
* The bandgap reference settles about 20 ns after a fast power-up, so the cells that are measured
* start from the operating point. benches/cml_buf.tcl runs the power-up and the delay chains in
* decks of their own, at the points whose rows read them.
Vcc VCC 0 DC {vdd}

* inputs set below VCC
* Both legs sit at VCC, then idle at mid-swing, then switch at L1.
Va VCC A PWL(0 0 3n 0 3.02n 0.15 5n 0.15 5.02n 0 6n 0 6.02n 0.3 7n 0.3 7.02n 0 8n 0 8.02n 0.3)
Van VCC A_N PWL(0 0 3n 0 3.02n 0.15 5n 0.15 5.02n 0.3 6n 0.3 6.02n 0 7n 0 7.02n 0.3 8n 0.3 8.02n 0)

* bias, cell under test, and the delay row's load of two cml_buf and 20 fF on each leg
xbias VBN VCC 0 cml_bias
xdut A A_N Y Y_N VBN VCC 0 cml_buf
xload1 Y Y_N L1 L1_N VBN VCC 0 cml_buf
xload2 Y Y_N L2 L2_N VBN VCC 0 cml_buf
Cy Y 0 20f
Cyn Y_N 0 20f

* starting guesses for the reference's operating point, as in benches/cml_buf_chains.sp
.nodeset v(vbn)=0.84 v(xbias.o1)=1.65 v(xbias.f)=0.84 v(xbias.b)={vdd - 0.83}
+ v(xbias.d)={vdd - 1.62} v(xbias.p)={vdd - 1.56} v(xbias.s1)={vdd - 0.83} v(xbias.s2)={vdd - 0.83}
+ v(xbias.c1)={vdd - 1.08} v(xbias.c2)={vdd - 1.09} v(xbias.t)={vdd - 1.88} v(xbias.x)={vdd - 1.09}

.control
tran 1p 9n

* swing of each leg over the second full cycle
meas tran y_high find v(y) at=7.98n
meas tran y_low find v(y) at=8.98n
meas tran yn_high find v(y_n) at=8.98n
meas tran yn_low find v(y_n) at=7.98n
let swing_y = 1000 * (y_high - y_low)
let swing_yn = 1000 * (yn_high - yn_low)
echo "swing_mv = $&swing_y"
echo "swing_mv = $&swing_yn"

* terminal voltages of every npn13G2 and sg13_lv_nmos, for benches/stress.tcl
let vce_q1 = v(y_n) - v(xdut.e)
let vce_q2 = v(y) - v(xdut.e)
let vgs_mt = v(vbn)
let vds_mt = v(xdut.t)
let vgd_mt = v(vbn) - v(xdut.t)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata stress.dat vce_q1 vce_q2 vgs_mt vds_mt vgd_mt

.endc
.end
