Specification benches
=====================

The benches are ngspice benches under benches/, one for each cell, which signoff runs on the extracted netlists at the tt and ss corners. cml_buf has a deck, and cml_bias a Tcl script that writes and runs its decks. The stress rows also run at 2.375 V and 2.625 V and at -40 °C and 125 °C within each corner. Each deck prints its figures as ``name = number``, and signoff judges them against the rows of the specification. You can run a bench while you work with ``signoff sim signoff/weft_cml.toml cml_buf``, and add ``--schematic`` to run it on the schematic netlists.

Stimulus
--------

The cml_buf bench has three decks, each one transient from the operating point at the corner's VCC, because the bandgap reference needs about 20 ns to settle after a fast power-up (Bias reference, Results). signoff runs the first, benches/cml_buf.sp, at every point. It holds the cell under test on its own cml_bias with the load of the delay row, and runs for 9 ns with a 1 ps time step on the ``tran`` line. benches/cml_buf.tcl runs after it and adds the other two decks where a row reads their figures. The power-up deck, benches/cml_buf_powerup.sp, holds the same cell under test, cml_bias and load on a supply that ramps from 0 V to the corner's VCC in 100 ns, the fastest ramp that the datasheet allows, and runs for 130 ns with time steps of at most 5 ps. The chain deck, benches/cml_buf_chains.sp, holds the five delay chains below and runs for 9 ns. The script takes the models, temperature and parameters from the header of signoff's run deck, so every deck runs at the same point, and it fails on any ngspice error. Each input leg is set as an offset below VCC, so that in the power-up deck it follows the supply through power-up as the output of an L1 driver does.

.. list-table::
   :header-rows: 1

   * - Time in benches/cml_buf.sp
     - Time in the power-up deck
     - VCC in the power-up deck
     - A
     - A_N
   * - 0 to 3 ns
     - 0 to 100 ns
     - ramp from 0 V to the corner's VCC
     - VCC
     - VCC
   * -
     - 100 ns to 101 ns
     - held
     - VCC
     - VCC
   * - 3 ns to 5 ns
     - 101 ns to 103 ns
     - held
     - VCC - 0.15 V (idle)
     - VCC - 0.15 V (idle)
   * - 5 ns to 9 ns
     - 103 ns to 107 ns
     - held
     - VCC, then VCC - 0.3 V, toggled every 1 ns
     - the complement of A

Every input edge takes 20 ps. The first phase holds both legs high, as from a driver whose tail has no current yet. The idle phase holds both legs at mid-swing, as from a driver with no input difference. The operating points of benches/cml_buf.sp and of the chain deck need starting guesses (``.nodeset``) for the internal nodes of each cml_bias, at their values at 27 °C. Without them ngspice ended in gmin stepping in the loop pair of cml_bias and failed at ss and 125 °C. With the power-up copy in the same deck at 0 V, the operating point failed at -40 °C, which is why the power-up has a deck of its own.

The chain deck holds five delay chains. Each chain has its own ideal input pair, which sits low from 2 ns, and switches at L1 at 4 ns and 6 ns with 20 ps edges. It drives a cml_buf, which in turn drives the chain's cell under test, one more cml_buf and 20 fF on each leg, so that the cell under test sees the edge of a cml_buf under the load of its own delay row. The delay, skew and rise/fall mismatch rows are met on single edges 2 ns apart. No toggle rate is stated for cml_buf yet, and with a continuous 20 Gb/s clock pattern in its delay-row load its skew fails the 2 ps row at ss.

.. list-table::
   :header-rows: 1

   * - Chain
     - Supply
     - VBN
   * - nominal
     - VCC
     - the cml_bias of the deck
   * - vcc_high, vcc_low
     - VCC + 5 % and VCC - 5 %
     - a cml_bias of its own on that supply
   * - vbn_high, vbn_low
     - VCC
     - the deck's VBN through a unity VCVS, plus the step that moves a tail current by +10 % or -10 %

The VBN steps are found before the transient on a replica cml_buf whose inputs are held apart. One DC sweep of the replica's step from -100 mV to +100 mV in 1 mV is bisected in 8 steps for each ratio and interpolated, and an operating point then checks that the replica's supply current is within 0.1 % of 1.1 and 0.9 times its value at the nominal VBN. A step that the sweep does not bracket, or that misses its check, stops ngspice with an error, which voids the run. The unity VCVS keeps the load on the deck's cml_bias as it is without these chains.

Decks at each point
-------------------

benches/cml_buf.tcl reads the rows of the cml_buf bench from signoff/weft_cml.toml and the limits file that it includes. A row with no sweep holds at the corner's own supply and temperature, and a swept row at each combination of its values. The script runs the power-up deck where a row reads ``vce_max_v`` or ``mos_max_v``, and the chain deck where a row reads a delay, skew, mismatch or sensitivity, and prints a line for each deck that it leaves out. A row that reads a figure which no deck gives fails the run.

.. list-table::
   :header-rows: 1

   * - Point
     - Rows
     - Decks
   * - tt at 2.5 V and 27 °C
     - cml_buf_swing, cml_buf_delay, cml_buf_skew, cml_buf_rf_mismatch, cml_buf_supply_sensitivity, cml_buf_bias_sensitivity
     - benches/cml_buf.sp and the chain deck
   * - ss at 2.375 V and 125 °C
     - the rows above, and the rows below
     - all three
   * - 2.375 V and 2.625 V at -40 °C and 125 °C, within each corner
     - cml_buf_vce, cml_buf_mos, cml_buf_swing_extremes
     - benches/cml_buf.sp and the power-up deck

signoff runs the bench at the corner's own point and at each point of the sweep, 10 runs in all, and the faults check runs it at the 8 points of cml_buf_mos. Before the split, every run held the chains and the power-up deck.

Loads
-----

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell under test
     - Load
   * - cml_buf
     - one cml_buf on an extracted cml_bias
     - two cml_buf inputs and 20 fF on each output leg, as in the cml_buf_delay row
   * - cml_buf, delay chain
     - one cml_buf driven by a cml_buf
     - the same as above
   * - cml_bias
     - one cml_bias
     - 32 unit tails on VBN (sg13_lv_nmos of the master's geometry), 16 below a two-level replica and 16 below a single-level replica, and in the step deck one cml_buf with 20 fF on each leg

Measurements
------------

The swing of each output leg is the difference between its level at the end of the high half and at the end of the low half of the last full cycle (7.98 ns and 8.98 ns). Both legs are printed as ``swing_mv``, so both are judged.

The deck writes the input and output differentials of every chain and the two output legs of the nominal chain to timing.dat, and benches/timing.tcl, run after the deck, measures from 3 ns on. Crossings are found by linear interpolation between time points.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``delay_ps``
     - from the input differential crossing (D - D_N) to the output differential crossing of the nominal chain, printed for the rising and the falling edge, so the slower is judged
   * - ``skew_ps``
     - the time between the crossings of Y and Y_N, each at the midpoint of its own settled levels (taken 50 ps before the input crossing and 100 ps after the output crossing), printed for each edge
   * - ``rf_mismatch_ps``
     - the magnitude of the difference between the two delays
   * - ``supply_sensitivity_ps``
     - the larger change of the slower edge's delay between the nominal chain and the vcc_high and vcc_low chains
   * - ``bias_sensitivity_ps``
     - the same against the vbn_high and vbn_low chains

The script fails on a missing file or vector, an unexpected header, a value that is not a finite number, too few time points, and a differential or leg that does not cross, or crosses more than once, in its window. tests/test_timing.py holds these cases, unequal edges in both orders, and a file of straight ramps whose crossings are worked out by hand in the test. With a 0.2 ps step in place of 1 ps, ``signoff sim --corner ss`` on the clone of commit 34d4111 gave a delay of 14.81 ps in place of 14.82 ps.

For the stress rows, each cml_buf deck writes the terminal voltages of every npn13G2 and sg13_lv_nmos of the cell under test with ``wrdata``, at every time point of the transient, the first to stress.dat and the power-up deck to powerup.dat. benches/stress.tcl runs on each file, takes the largest magnitude of each vector over the whole run, and prints the largest over every vector of a group, so each stress figure is printed twice and both are judged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Vectors
   * - ``vce_max_v``
     - ``vce_DEVICE``, collector to emitter of each npn13G2
   * - ``mos_max_v``
     - ``vgs_DEVICE``, ``vds_DEVICE`` and ``vgd_DEVICE`` of each sg13_lv_nmos

The script fails on a missing file, a header that is not ``time`` and vector names, a vector of no group, a group with no vector, a row with a missing value, a value that is not a finite number, and a file with no time points. tests/test_benches.py checks that both decks write every npn13G2 and sg13_lv_nmos of the committed schematic, across the right terminals. tests/test_cml_buf_bench.py runs benches/cml_buf.tcl with a stand-in for ngspice and small row files. It checks the decks that run at a corner's own point, at a point of the sweep, at the ss point that is both, at a point that no row reads and for a row limited to another corner, and the largest magnitudes of a small vector file and the deck's header and body. A row that reads an unknown figure, a garbled sweep, an unknown corner or setting, an ngspice error line or exit status, a run deck without its cells, temperature or VCC, a body without a title and a garbled vector file must each fail.

cml_bias bench
--------------

benches/cml_bias.tcl runs once for each corner and point of the sweep. signoff gives it the extracted netlists of cml_bias and cml_buf, and it writes four decks.

.. list-table::
   :header-rows: 1

   * - Deck
     - Stimulus
     - Figures
   * - ramp_1us, ramp_100ns
     - VCC from 0 V to the corner's VCC in 1 µs or in 100 ns, then held to 3 µs or 2.1 µs
     - ``tail_error_pct``, the largest magnitude of I / 1.0 mA - 1 over the 32 tails of both runs at their last time point; ``tail_ma``, the mean tail current, and ``supply_ma``, the cell's own VCC current, both at the end of the 1 µs run
   * - step
     - VCC from 0 V in 1 µs, then at 3 µs a step of 5 % of VCC toward 2.5 V in 100 ps, held for 200 ns and stepped back in 100 ps; a cml_buf with A high at L1 on the same VBN; results kept from 2.9 µs to 3.4 µs
     - ``step_tail_pct``, the largest change of any tail from its value at the last time point before the step; ``step_swing_mv``, the least and the greatest v(Y) - v(Y_N) of the cml_buf after it, both printed under one name
   * - loop
     - QF's base moved onto its own node, which a 1 GH inductor joins to O1 for DC and a 1 F capacitor feeds from an AC source, ``ac dec 20 1k 100G``; the master's sources on a 0 V source
     - ``phase_margin_deg``, 180° plus the phase of -v(O1) / v(QF base) at the least favourable unity-gain crossing; ``master_ma``, ``ref_ohm`` (R_ref as drawn, from the device table at the run's corner and temperature), ``vref_v`` (their product) and ``vbe_v`` (v(B) - v(D)) from the operating point

All three transient decks write the terminal voltages of every npn13G2 and sg13_lv_nmos of cml_bias that the script reads from the netlist, and ``vce_max_v`` and ``mos_max_v`` are the largest over the three runs, from benches/stress.tcl. A terminal pair on one net reads zero and gets no vector. The run log names the device and the run of each largest figure, and lists the nets of every device, because the extraction numbers the sg13_lv_nmos fingers.

A two-level replica is two diode-connected npn13G2 from a supply of their own, so that the tail's drain sits at VCC - 2 VBE at its own current. A single-level replica is one diode and an rppd of cml_buf's drop resistor. The replicas' supply follows VCC in every deck. The script finds QF as the one npn13G2 with its base on O1 and its emitter on F, and the master's fingers as the sg13_lv_nmos with the gate on VBN and D on the drain or source, and fails if it finds no master finger or other than one follower. A run that stops short or leaves no vector file counts as a tail error of 100 %, so a core that does not start fails the row. A loop with no unity-gain crossing, a gain below 0 dB at 1 kHz or a feedback of the wrong sense fails the bench, and so does a step run that stops short or has no time point before the step. The step deck starts from a ramp, so that no operating point is solved at full VCC. The transient decks use Gear integration with reltol = 1e-4, because at the default setting ngspice stopped on a time step too small in the self-heating npn13G2 diodes on VCC. tests/test_bias_bench.py holds each figure's limits, worst cases in both orders, garbled and missing inputs, a two-pole loop whose phase margin is worked out by hand in the test, the coverage of the stress vectors and the point at which the loop is broken.

Results
-------

The figures below come from the whole signoff run of ``.ci/run`` on a fresh clone of commit bc87f98 on 2026-12-23 (extracted netlists), and from ``signoff sim signoff/weft_cml.toml cml_buf --schematic`` and ``signoff sim signoff/weft_cml.toml cml_bias --schematic`` on the same clone. cml_buf is the gate that the delay model sized at 0.863 mA on the bandgap reference of that commit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Layout, worst
     - Where (layout)
   * - cml_buf_vce
     - at most 1.6 V
     - 1.045 V
     - 1.044 V
     - ss, 2.625 V, -40 °C, the off transistor of the pair at a switching edge in the power-up deck
   * - cml_buf_mos
     - at most 1.65 V
     - 1.274 V
     - 1.285 V
     - ss, 2.625 V, 125 °C, in the power-up deck, with three cml_buf and no unit tails on VBN
   * - cml_bias_vce
     - at most 1.6 V
     - 1.482 V
     - 1.483 V
     - ss, 2.375 V, -40 °C, QL1 while VCC passes about 2 V in the 1 µs ramp
   * - cml_bias_mos
     - at most 1.65 V
     - 1.393 V
     - 1.397 V
     - ss, 2.625 V, 125 °C, the drain of an MT finger in the 100 ns ramp
   * - cml_bias_tail
     - at most 15 %
     - 11.75 %
     - 11.75 %
     - ss, 2.375 V, -40 °C
   * - cml_bias_loop
     - at least 45°
     - 78.0°
     - 78.2°
     - ss, 2.625 V, -40 °C
   * - cml_bias_step_swing
     - 250 mV to 400 mV
     - 279.6 mV to 312.5 mV
     - 275.5 mV to 316.9 mV
     - ss, 2.375 V, -40 °C (least), tt, 2.625 V, 125 °C (greatest)
   * - cml_buf_swing
     - 250 mV to 400 mV
     - 292.7 mV
     - 292.8 mV
     - ss (2.375 V, 125 °C)
   * - cml_buf_swing_extremes
     - 250 mV to 400 mV
     - 286.6 mV to 306.9 mV
     - 286.6 mV to 307.0 mV
     - ss, 2.375 V, -40 °C (least), tt, 2.625 V, 125 °C (greatest)
   * - cml_buf_delay
     - at most 15 ps
     - 13.37 ps
     - 14.52 ps
     - ss (2.375 V, 125 °C)
   * - cml_buf_skew
     - at most 2 ps
     - 0.92 ps
     - 0.38 ps
     - tt (2.5 V, 27 °C)
   * - cml_buf_rf_mismatch
     - at most 2 ps
     - 0.033 ps
     - 0.044 ps
     - ss (2.375 V, 125 °C)
   * - cml_buf_supply_sensitivity
     - at most 1 ps
     - 0.088 ps
     - 0.079 ps
     - ss (2.375 V, 125 °C)
   * - cml_buf_bias_sensitivity
     - at most 2 ps
     - 0.14 ps
     - 0.21 ps
     - ss (2.375 V, 125 °C)

In the measured deck, which starts from the operating point, the largest NMOS voltage of cml_buf is 1.05 V (tt, 2.625 V, 125 °C). The power-up deck now ramps VCC in 100 ns in place of 2 ns, and its largest NMOS voltage fell from 1.413 V (CI run of commit 1d0d2dc) to 1.285 V, with three cml_buf and no unit tails on VBN. The stated fan-out on VBN raises it (Bias reference, Power-up ramp). The Bias reference note gives the cml_bias figures at every point, the supply step and the ramps that were tried.

On the layout, at every point of the sweep (the delay is printed at every point, and its row judges tt and ss). The cml_buf stress figures are the larger of the two decks.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC
     - Temperature
     - cml_buf VCE
     - cml_buf NMOS
     - cml_bias VCE
     - cml_bias NMOS
     - cml_buf swing
     - cml_buf delay
   * - tt
     - 2.375 V
     - -40 °C
     - 1.036 V
     - 1.095 V
     - 1.476 V
     - 1.208 V
     - 288.6 mV
     - 10.94 ps
   * - tt
     - 2.625 V
     - -40 °C
     - 1.037 V
     - 1.128 V
     - 1.476 V
     - 1.253 V
     - 295.2 mV
     - 10.90 ps
   * - tt
     - 2.375 V
     - 125 °C
     - 0.887 V
     - 1.181 V
     - 1.296 V
     - 1.231 V
     - 295.2 mV
     - 12.54 ps
   * - tt
     - 2.625 V
     - 125 °C
     - 0.889 V
     - 1.220 V
     - 1.295 V
     - 1.363 V
     - 306.9 mV
     - 12.44 ps
   * - ss
     - 2.375 V
     - -40 °C
     - 1.043 V
     - 1.160 V
     - 1.483 V
     - 1.260 V
     - 286.6 mV
     - 12.66 ps
   * - ss
     - 2.625 V
     - -40 °C
     - 1.044 V
     - 1.194 V
     - 1.483 V
     - 1.313 V
     - 293.3 mV
     - 12.61 ps
   * - ss
     - 2.375 V
     - 125 °C
     - 0.896 V
     - 1.246 V
     - 1.307 V
     - 1.221 V
     - 292.8 mV
     - 14.52 ps
   * - ss
     - 2.625 V
     - 125 °C
     - 0.898 V
     - 1.285 V
     - 1.306 V
     - 1.397 V
     - 304.6 mV
     - 14.40 ps

At tt and 27 °C the layout gives a swing of 295.8 mV, a delay of 11.48 ps, a skew of 0.38 ps, a mismatch of 0.035 ps and sensitivities of 0.031 ps to VCC and 0.147 ps to VBN. On the schematic the rising leg crosses its midpoint about 1 ps after the falling one on both edges, so its skew (0.42 ps to 1.55 ps over the sweep) is several times that of the layout. The cause was not looked into. The swing stays within 286.6 mV to 307.0 mV over the whole sweep, where the resistor reference gave 255.2 mV to 327.9 mV (CI run of commit 5bfb34e), because it is V_REF times a resistor ratio. The delay at ss is 14.52 ps, 0.48 ps inside its row, against 14.42 ps in the CI run of commit 1d0d2dc. The tail of the resized cml_buf is 0.7 % lower, because the device table's unit tail now comes from the redrawn cml_bias.

Fault
-----

tests/faults/cml_buf_drop_short.patch wires the pair's emitters straight to the tail drain, in the generator's topology and in the layout script, so RD no longer drops any voltage. On the clone named above, signoff's faults check built the patched copy, and cml_buf_mos failed it at 1.873 V (tt, 2.625 V, 125 °C), with 8 of its 16 values above 1.65 V. The faults check builds the patched copy with ``make cell-views && make cells``.
