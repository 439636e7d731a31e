Gate sizing
===========

The generator sizes a single-level CML gate from a delay model and the measured device table. For a load C_L on each output leg, a fan-out of n inputs of the same gate and a delay target T, it tries every tail current on a grid of 0.30 mA to 3.00 mA in steps of 0.05 mA, derives the rest of the gate from that current, estimates the delay at tt and at ss, and keeps the lowest current whose estimate meets T at both corners. A target that no grid point meets is refused with the fastest estimate in the message, and nothing is written.

Device table
------------

``make device`` runs the ngspice benches under char/device/ at tt and ss, one corner a job, and writes build/device/table.tcl. The generator reads every device figure from that table and from no other place. The table holds:

.. list-table::
   :header-rows: 1

   * - Device
     - Content
   * - npn13G2, Nx = 1 to 10
     - collector current and fT at peak fT, with the collector held at the base voltage (VBC = 0), at the corner's temperature; a curve of Ic, fT, Cbe, Cbc, Ccs and the real part of the input impedance from an AC run at 20 GHz at each bias; VBE of a diode-connected device from 15.6 µA to 4 mA per emitter at -40 °C, 27 °C and 125 °C
   * - sg13_lv_nmos, L = 1 µm and 2 µm
     - drain current per µm of width of a diode-connected device against VGS, and the threshold extrapolated from sqrt(Id) at VDS = 1.0 V
   * - rppd, rsil
     - sheet resistance, width bias and head resistance at -40 °C, 27 °C and 125 °C, fitted to four drawn shapes, and the rppd capacitance per µm² and per µm of edge
   * - unit tail
     - the current of one tail of the master's geometry, with its drain at 0.85 V, on the committed cml_bias at the corner's VCC and temperature

Every npn13G2 point at 125 °C converges only after ngspice's gmin stepping. The driver accepts a point whose fallback ends in a solution, and stops on any analysis that ngspice gives up.

Rules
-----

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rule
   * - Tail NMOS
     - W = I / J at the chosen overdrive, rounded up to whole 0.48 µm steps, in the smallest even number of fingers no taller than 2.5 µm, L = 1 µm
   * - Tail current
     - the unit tail current of the table, times the ratio of the tail's width to the master's, at each corner
   * - R_L
     - ΔV / I at tt, with ΔV = 300 mV
   * - Drop resistor
     - V_drop / I at tt, where V_drop puts the tail's drain at the master's drain, two VBE under VCC (see below)
   * - Nx
     - the smallest Nx whose peak-fT current, times 0.8, holds I at both corners
   * - rppd width
     - wide enough for one row of head contacts at 0.15 mA each, for 1.2 mA per µm in the body, and at least 2.0 µm for matching; the length is then set for the resistance from the tt sheet, width bias and head resistance of the table

The chosen overdrive is 0.58 V above the extrapolated threshold (0.231 V at tt), so VGS is 0.807 V and the density J is 52.7 µA/µm. At that point a 1.0 mA master and a 1 mA tail fit eight 2.4 µm fingers in the row. The mirror's master in cml_bias follows the same rule for its 1.0 mA unit current.

The master's drain is the emitter node of the bandgap core in cml_bias, VCC - VBE(QD) - VBE(Q2), which is where the tail of a two-level cell sits. A single-level tail sits at VCC - VBE(pair) - V_drop, so the drop resistor takes V_drop = VBE(QD) + VBE(Q2) - VBE(pair), each from the table at tt and 27 °C at its own current (QD at the reference resistor's current, Q2 at a core branch, the pair at the tail current). This is 0.793 V at 0.869 mA, where 600 mV stood before, and it keeps the mirror's error from a VDS difference small. cml_bias itself is sized as the Bias reference note describes.

Delay model
-----------

The estimate at a corner uses that corner's tail current I_c, R_L from that corner's rppd sheet at its temperature, and that corner's device curves at I_c / 2, where the two legs cross:

    t = 0.69 · (R_L · C_total + R_in · (Cbe + 2 Cbc)) + 1 / (2π fT)

    C_total = C_L + n · C_in + 2 Cbc + Ccs + C_rppd / 2 + C_wire

    C_in = Q_be / ΔV_c + 2 Cbc

Q_be is the base-emitter charge of one fan-out transistor as its VBE rises by the corner's swing ΔV_c = I_c · R_L, integrated over the table's Cbe curve in ln(Ic). Cbc is doubled on both sides because base and collector of each transistor move in opposite directions by one swing. C_rppd is the load resistor's capacitance to the substrate, of which half loads the output. C_wire is the output wiring of one leg, 1.3 fF, which the extraction of the drawn cell below puts at 1.26 fF. The second term is the pair's own base lagging its pin through the input resistance, and the last is the transit time.

cml_buf
-------

cml_buf is sized for its specification row: two cml_buf inputs and 20 fF on each leg, within 15 ps at both corners. The pick keeps the estimate within 94 % of the target (14.10 ps), because the estimate read up to 5.4 % fast against the extracted layout at ss in the CI run of commit 5bfb34e. C_wire is 2.5 fF, since the output legs cross the cell on Metal3 (Cell template, Signal pins) and Magic extracts 2.48 fF on Y and 2.42 fF on Y_N. The figures below come from ``.ci/run`` on a fresh clone of commit 1d0d2dc on 2026-12-23, and the size file that run wrote. The tail now mirrors the bandgap reference, so the table's unit tail at ss is 0.937 mA where the resistor reference gave 0.801 mA, and the ss tail current of the same grid point rose from 0.681 mA to 0.797 mA.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Grid current picked
     - 0.85 mA (0.80 mA is estimated at 14.57 ps at ss)
   * - Tail current
     - 0.869 mA at tt, 0.797 mA at ss
   * - Tail NMOS
     - W = 16.32 µm in 8 fingers, L = 1 µm
   * - Nx
     - 1 (peak-fT current 2.62 mA at tt and 2.08 mA at ss)
   * - R_L
     - rppd 2.00 µm by 2.40 µm, 345.3 Ω, 6 head contacts
   * - Drop resistor
     - rppd 2.00 µm by 6.79 µm, 912.6 Ω, 6 head contacts (V_drop 0.793 V)

The model's estimate beside the delay of the extracted layout, from the cml_buf bench of the same signoff run, slower edge:

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimate
     - Extracted layout
     - Error of the estimate
   * - tt (2.5 V, 27 °C)
     - 11.38 ps
     - 11.40 ps
     - -0.2 %
   * - ss (2.375 V, 125 °C)
     - 13.80 ps
     - 14.42 ps
     - -4.3 %

The estimate at ss is made of 11.92 ps for R_L into 45.4 fF, 0.82 ps for the base term and 1.06 ps of transit time. The two edges of the extracted layout differ by 0.03 ps at tt and 0.04 ps at ss, and the extracted delay meets its 15 ps at ss with 0.58 ps to spare.

The redrawn cml_bias of commit bc87f98 changed the device table's unit tail, which the table measures on the committed cml_bias, so the same grid point (0.85 mA) now gives 0.863 mA at tt and 0.789 mA at ss, R_L of 347.7 Ω (rppd 2.00 µm by 2.42 µm) and a drop resistor of 919.2 Ω (2.00 µm by 6.84 µm, V_drop 0.793 V). The estimate is 11.45 ps at tt and 13.89 ps at ss. The extracted layout gave 11.48 ps and 14.52 ps in the CI run of that commit, so the estimate reads 0.2 % and 4.3 % fast, and the delay meets its 15 ps at ss with 0.48 ps to spare.

With the bandgap reference the rows that follow the tail current moved, on the layout in the same run (in the CI run of commit 5bfb34e, with the resistor reference, in parentheses):

.. list-table::
   :header-rows: 1

   * - Row
     - tt (2.5 V, 27 °C)
     - ss (2.375 V, 125 °C)
     - Over the sweep
   * - cml_buf_delay
     - 11.40 ps (11.38 ps)
     - 14.42 ps (14.66 ps)
     -
   * - cml_buf_swing, each leg
     - 295.5 mV (297.1 mV)
     - 293.2 mV (255.2 mV)
     - 287.6 mV to 305.0 mV (255.2 mV to 327.9 mV)
   * - cml_buf_supply_sensitivity
     - 0.028 ps (0.10 ps)
     - 0.069 ps (0.17 ps)
     -
   * - cml_buf_bias_sensitivity
     - 0.146 ps (0.14 ps)
     - 0.203 ps (0.22 ps)
     -

The swing now holds within 6 % of its 300 mV over the whole sweep, since it is V_REF times R_L / R_ref, and the delay's change for a 5 % VCC step fell to less than half. The ss tail current rose with the reference, so the ss delay fell by 0.24 ps.

The first pick, at commit 34d4111, had C_wire at 1.3 fF from a layout whose output pins sat on their own collectors, and no share held back. It chose 0.80 mA, whose extracted delay was 14.82 ps at ss against an estimate of 14.27 ps (-3.7 %), and 11.46 ps at tt against 11.72 ps. After a first Metal3 crossing (4.34 µm, to inner pin tracks) was drawn, the same 0.80 mA cell took 15.21 ps at ss in the CI run of commit 22b3cb8, which failed its row. That run is why the wiring estimate was raised and the share added.

rppd widths
-----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Resistor
     - Current
     - Width
     - Head contacts
     - Carried per contact
   * - cml_buf
     - RL1, RL2
     - 0.869 mA
     - 2.00 µm
     - 6
     - 0.145 mA
   * - cml_buf
     - RD
     - 0.869 mA
     - 2.00 µm
     - 6
     - 0.145 mA
   * - cml_bias
     - RREF
     - 0.697 mA
     - 2.00 µm
     - 6
     - 0.116 mA
   * - cml_bias
     - R1, RC1, RC2
     - 0.153 mA
     - 2.00 µm
     - 6
     - 0.026 mA
   * - cml_bias
     - RX
     - none in operation, sized for 0.1 mA
     - 2.00 µm
     - 6
     - 0.017 mA
   * - cml_bias
     - RL1, RL2
     - 0.100 mA
     - 1.00 µm
     - 3
     - 0.033 mA
   * - cml_bias
     - RF
     - 0.333 mA
     - 1.00 µm
     - 3
     - 0.111 mA
