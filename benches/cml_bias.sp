* cml_bias stress bench, VBN loaded by 16 unit tails

* supply ramp from 0 V, then held at the corner's VCC
Vcc VCC 0 PWL(0 0 2n {vdd})

* reference under test
xdut VBN VCC 0 cml_bias

* fan-out of 16 cml_buf tails, idle through power-up, then switching together
Va VCC A PWL(0 0 3n 0 3.02n 0.15 5n 0.15 5.02n 0 6n 0 6.02n 0.3 7n 0.3 7.02n 0 8n 0 8.02n 0.3)
Van VCC A_N PWL(0 0 3n 0 3.02n 0.15 5n 0.15 5.02n 0.3 6n 0.3 6.02n 0 7n 0 7.02n 0.3 8n 0.3 8.02n 0)
xtail1 A A_N Y1 Y1_N VBN VCC 0 cml_buf
xtail2 A A_N Y2 Y2_N VBN VCC 0 cml_buf
xtail3 A A_N Y3 Y3_N VBN VCC 0 cml_buf
xtail4 A A_N Y4 Y4_N VBN VCC 0 cml_buf
xtail5 A A_N Y5 Y5_N VBN VCC 0 cml_buf
xtail6 A A_N Y6 Y6_N VBN VCC 0 cml_buf
xtail7 A A_N Y7 Y7_N VBN VCC 0 cml_buf
xtail8 A A_N Y8 Y8_N VBN VCC 0 cml_buf
xtail9 A A_N Y9 Y9_N VBN VCC 0 cml_buf
xtail10 A A_N Y10 Y10_N VBN VCC 0 cml_buf
xtail11 A A_N Y11 Y11_N VBN VCC 0 cml_buf
xtail12 A A_N Y12 Y12_N VBN VCC 0 cml_buf
xtail13 A A_N Y13 Y13_N VBN VCC 0 cml_buf
xtail14 A A_N Y14 Y14_N VBN VCC 0 cml_buf
xtail15 A A_N Y15 Y15_N VBN VCC 0 cml_buf
xtail16 A A_N Y16 Y16_N VBN VCC 0 cml_buf

.control
tran 1p 9n

* terminal voltages of the diode-connected master, for benches/stress.tcl
let vgs_mm = v(vbn)
let vds_mm = v(vbn)
let vgd_mm = v(vbn) - v(vbn)
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata stress.dat vgs_mm vds_mm vgd_mm
.endc
.end
