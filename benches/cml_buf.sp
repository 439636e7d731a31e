* cml_buf stress, swing and delay bench

* supply ramp from 0 V, then held at the corner's VCC
Vcc VCC 0 PWL(0 0 2n {vdd})

* inputs set below VCC, so both legs follow the ramp
* Both legs sit at VCC through power-up, then idle at mid-swing, then switch at L1.
Va VCC A PWL(0 0 3n 0 3.02n 0.15 5n 0.15 5.02n 0 6n 0 6.02n 0.3 7n 0.3 7.02n 0 8n 0 8.02n 0.3)
Van VCC A_N PWL(0 0 3n 0 3.02n 0.15 5n 0.15 5.02n 0.3 6n 0.3 6.02n 0 7n 0 7.02n 0.3 8n 0.3 8.02n 0)

* bias, cell under test, and the delay row's load of two cml_buf and 20 fF on each leg
xbias VBN VCC 0 cml_bias
xdut A A_N Y Y_N VBN VCC 0 cml_buf
xload1 Y Y_N L1 L1_N VBN VCC 0 cml_buf
xload2 Y Y_N L2 L2_N VBN VCC 0 cml_buf
Cy Y 0 20f
Cyn Y_N 0 20f

* delay chain on the same supply: ideal L1 edges at 4 ns and 6 ns into a driving cml_buf,
* which hands a second cell under test a cml_buf edge under the same load as its own
Vc VCC C PWL(0 0 2n 0 2.02n 0.3 4n 0.3 4.02n 0 6n 0 6.02n 0.3)
Vcn VCC C_N PWL(0 0 4n 0 4.02n 0.3 6n 0.3 6.02n 0)
xdrv C C_N D D_N VBN VCC 0 cml_buf
xside D D_N S S_N VBN VCC 0 cml_buf
Cd D 0 20f
Cdn D_N 0 20f
xdly D D_N Z Z_N VBN VCC 0 cml_buf
xzload1 Z Z_N M1 M1_N VBN VCC 0 cml_buf
xzload2 Z Z_N M2 M2_N VBN VCC 0 cml_buf
Cz Z 0 20f
Czn Z_N 0 20f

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

* delay from input to output differential crossing, output rising then falling
let din = v(d) - v(d_n)
let dout = v(z) - v(z_n)
meas tran in_rise when din=0 rise=1 from=3n
meas tran out_rise when dout=0 rise=1 from=3n
meas tran in_fall when din=0 fall=1 from=5n
meas tran out_fall when dout=0 fall=1 from=5n
let rise_ps = 1e12 * (out_rise - in_rise)
let fall_ps = 1e12 * (out_fall - in_fall)
echo "delay_ps = $&rise_ps"
echo "delay_ps = $&fall_ps"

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
