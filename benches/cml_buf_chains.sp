* cml_buf delay chains and sensitivity bench

* supply at the corner's VCC from the start, and the bias of the nominal chain
Vcc VCC 0 DC {vdd}

xbias VBN VCC 0 cml_bias

* one delay chain: ideal L1 edges at 4 ns and 6 ns into a driving cml_buf,
* which hands the cell under test a cml_buf edge under the same load as its own
.subckt delay_chain D D_N Z Z_N VBN VCC VEE
Vc VCC C PWL(0 0 2n 0 2.02n 0.3 4n 0.3 4.02n 0 6n 0 6.02n 0.3)
Vcn VCC C_N PWL(0 0 4n 0 4.02n 0.3 6n 0.3 6.02n 0)
xdrv C C_N D D_N VBN VCC VEE cml_buf
xside D D_N S S_N VBN VCC VEE cml_buf
Cd D 0 20f
Cdn D_N 0 20f
xdly D D_N Z Z_N VBN VCC VEE cml_buf
xzload1 Z Z_N M1 M1_N VBN VCC VEE cml_buf
xzload2 Z Z_N M2 M2_N VBN VCC VEE cml_buf
Cz Z 0 20f
Czn Z_N 0 20f
.ends delay_chain

* nominal chain on the same supply and bias
xnominal D D_N Z Z_N VBN VCC 0 delay_chain

* chains at VCC + 5 % and VCC - 5 %, each with its own cml_bias on its supply
Vcc_high VCC_HIGH 0 DC {1.05 * vdd}
xbias_vcc_high VBN_VCC_HIGH VCC_HIGH 0 cml_bias
xvcc_high D_VCC_HIGH D_N_VCC_HIGH Z_VCC_HIGH Z_N_VCC_HIGH VBN_VCC_HIGH VCC_HIGH 0 delay_chain
Vcc_low VCC_LOW 0 DC {0.95 * vdd}
xbias_vcc_low VBN_VCC_LOW VCC_LOW 0 cml_bias
xvcc_low D_VCC_LOW D_N_VCC_LOW Z_VCC_LOW Z_N_VCC_LOW VBN_VCC_LOW VCC_LOW 0 delay_chain

* starting guesses for the operating points of the three references, at their nodes' values at 27 degC
* Without them, a cold operating point of this deck at ss and 125 degC ends in gmin stepping
* in the loop pair of cml_bias and fails. In operating points of the schematic over the sweep,
* at VCC and 5 % either side of it, each guess lay within 0.20 V of the solution (P at -40 degC
* the farthest).
.nodeset v(vbn)=0.84 v(xbias.o1)=1.65 v(xbias.f)=0.84 v(xbias.b)={vdd - 0.83}
+ v(xbias.d)={vdd - 1.62} v(xbias.p)={vdd - 1.56} v(xbias.s1)={vdd - 0.83} v(xbias.s2)={vdd - 0.83}
+ v(xbias.c1)={vdd - 1.08} v(xbias.c2)={vdd - 1.09} v(xbias.t)={vdd - 1.88} v(xbias.x)={vdd - 1.09}
.nodeset v(vbn_vcc_high)=0.84 v(xbias_vcc_high.o1)=1.65 v(xbias_vcc_high.f)=0.84 v(xbias_vcc_high.b)={1.05 * vdd - 0.83}
+ v(xbias_vcc_high.d)={1.05 * vdd - 1.62} v(xbias_vcc_high.p)={1.05 * vdd - 1.56} v(xbias_vcc_high.s1)={1.05 * vdd - 0.83} v(xbias_vcc_high.s2)={1.05 * vdd - 0.83}
+ v(xbias_vcc_high.c1)={1.05 * vdd - 1.08} v(xbias_vcc_high.c2)={1.05 * vdd - 1.09} v(xbias_vcc_high.t)={1.05 * vdd - 1.88} v(xbias_vcc_high.x)={1.05 * vdd - 1.09}
.nodeset v(vbn_vcc_low)=0.84 v(xbias_vcc_low.o1)=1.65 v(xbias_vcc_low.f)=0.84 v(xbias_vcc_low.b)={0.95 * vdd - 0.83}
+ v(xbias_vcc_low.d)={0.95 * vdd - 1.62} v(xbias_vcc_low.p)={0.95 * vdd - 1.56} v(xbias_vcc_low.s1)={0.95 * vdd - 0.83} v(xbias_vcc_low.s2)={0.95 * vdd - 0.83}
+ v(xbias_vcc_low.c1)={0.95 * vdd - 1.08} v(xbias_vcc_low.c2)={0.95 * vdd - 1.09} v(xbias_vcc_low.t)={0.95 * vdd - 1.88} v(xbias_vcc_low.x)={0.95 * vdd - 1.09}

* chains on the nominal VBN plus the steps that move a tail by +10 % and -10 %
* Take VBN through a unity VCVS, so that xbias keeps the load and settling time it has without these chains.
Ecopy VBN_COPY 0 VBN 0 1
Vstep_high VBN_HIGH VBN_COPY DC 0
xvbn_high D_VBN_HIGH D_N_VBN_HIGH Z_VBN_HIGH Z_N_VBN_HIGH VBN_HIGH VCC 0 delay_chain
Vstep_low VBN_LOW VBN_COPY DC 0
xvbn_low D_VBN_LOW D_N_VBN_LOW Z_VBN_LOW Z_N_VBN_LOW VBN_LOW VCC 0 delay_chain

* replica that sets the steps, its inputs held apart below its own VCC_REPLICA
* Vreplica then carries the base currents too, so it reads the whole tail current.
Vreplica VCC VCC_REPLICA DC 0
Vstep_replica VBN_REPLICA VBN_COPY DC 0
Vra VCC_REPLICA A_REPLICA DC 0
Vran VCC_REPLICA A_N_REPLICA DC 0.3
xreplica A_REPLICA A_N_REPLICA Y_REPLICA Y_N_REPLICA VBN_REPLICA VCC_REPLICA 0 cml_buf

.control
* sweep the replica's VBN step from -100 mV to +100 mV in 1 mV
* Search one DC sweep rather than bisect with op. Each sweep point starts from the one before,
* where a cold op of this deck takes seconds at 125 degC.
dc vstep_replica -0.1 0.1 1m
let current = i(vreplica)
let last = length(current) - 1
let nominal = current[last / 2]
set nominal_current = "$&nominal"
echo "replica current $nominal_current A at the nominal VBN"

* bisect the 200 intervals of the sweep down to one for each ratio, then interpolate within it
foreach ratio 1.1 0.9
  let target = $ratio * nominal
  if current[0] >= target or current[last] <= target
    echo "error: no VBN step in the sweep brings the replica current to $ratio of nominal"
    quit 1
  end
  let low = 0
  let high = last
  repeat 8
    let middle = floor((low + high) / 2)
    if current[middle] < target
      let low = middle
    else
      let high = middle
    end
  end
  let step = -0.1 + 1m * (low + (target - current[low]) / (current[high] - current[low]))
  if $ratio > 1
    set step_high = "$&step"
  else
    set step_low = "$&step"
  end
end

* check each step with an operating point of its own
foreach ratio 1.1 0.9
  if $ratio > 1
    set step = $step_high
  else
    set step = $step_low
  end
  alter vstep_replica dc = $step
  op
  let reached = i(vreplica) / $nominal_current
  set reached = "$&reached"
  if abs($reached - $ratio) > 0.001
    echo "error: the VBN step of $step V moves the replica current to $reached of nominal, not $ratio"
    quit 1
  end
  echo "VBN step of $step V moves the replica current to $reached of nominal"
end
alter vstep_high dc = $step_high
alter vstep_low dc = $step_low

tran 1p 7n

* input and output differentials of each chain and the output legs of the nominal one, for benches/timing.tcl
set wr_vecnames
set wr_singlescale
option numdgt=7
let in_nominal = v(d) - v(d_n)
let out_nominal = v(z) - v(z_n)
let y_nominal = v(z)
let y_n_nominal = v(z_n)
let in_vcc_high = v(d_vcc_high) - v(d_n_vcc_high)
let out_vcc_high = v(z_vcc_high) - v(z_n_vcc_high)
let in_vcc_low = v(d_vcc_low) - v(d_n_vcc_low)
let out_vcc_low = v(z_vcc_low) - v(z_n_vcc_low)
let in_vbn_high = v(d_vbn_high) - v(d_n_vbn_high)
let out_vbn_high = v(z_vbn_high) - v(z_n_vbn_high)
let in_vbn_low = v(d_vbn_low) - v(d_n_vbn_low)
let out_vbn_low = v(z_vbn_low) - v(z_n_vbn_low)
wrdata timing.dat in_nominal out_nominal y_nominal y_n_nominal in_vcc_high out_vcc_high in_vcc_low out_vcc_low in_vbn_high out_vbn_high in_vbn_low out_vbn_low
.endc
.end
