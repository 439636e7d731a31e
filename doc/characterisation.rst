Characterisation
================

char/char.tcl characterises a cell at tt or ss on build/extracted/CELL.spice, the netlist that ``signoff extract`` writes and signoff simulates again. Each run places the cell in the fixture that signoff uses: an extracted cml_bias on VBN, ideal supplies at the corner's VCC, and each input pair driven by an ideal straight ramp between the L1 levels that signoff/weft_cml.toml states, with both legs switching together. The cml_bias of the fixture has a VCC source of its own, so the supply current of the cell is read alone. The corner's models, VCC and temperature are read from the specification's limits. Every ngspice run has one thread, its own folder under build/run/ and a fixed seed. The grid and the search for bends have a fixed number of points.

gen/liberty.tcl writes both corners into build/lib/weft_cml_tt.lib and weft_cml_ss.lib, or neither, and gen/verilog.tcl writes build/verilog/CELL.v with the function of each output and a specify delay for each arc. The specify delay is the tt table's value at its middle index, 20 ps and 20 fF for cml_buf.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - from the 50 % point of the input ramp to the 50 % point of the output leg's own swing, read from its settled levels before and after the edge
   * - Slew
     - from 20 % to 80 % of the output leg's own swing
   * - Input slew index
     - 20 % to 80 % of the ramp, so the ramp takes the index divided by 0.6
   * - Load index
     - the capacitance on each output leg, both legs loaded alike
   * - Pin capacitance
     - the charge of the input source over the edge, less the base current that flows once the pair has switched, over the L1 swing, at 20 ps and 20 fF, the mean of both edges
   * - VBN capacitance
     - the small-signal capacitance of the bias pin at 1 GHz, at its operating point
   * - Static power
     - VCC times the cell's own supply current in each legal input state
   * - Switching energy
     - VCC times the supply charge above the settled supply current, over one edge at 20 ps and 20 fF

The tables start on slews of 10, 20 and 40 ps and loads of 5, 20 and 50 fF. One probe is simulated in the middle of each interval of each axis, through the middle of the other. Where a probe lies more than 2 % or 0.2 ps off the straight line between its neighbours in any delay or slew, its value joins the index, and the whole row or column is simulated.

A CML gate draws its tail current at all times, so its supply current hardly changes as it switches. The switching energy is below 1 fJ and slightly negative at both corners, and the static power is the figure that matters in a power budget.

cml_buf
-------

The figures come from ``make char`` in ``.ci/run`` on a fresh clone of commit 1d0d2dc on 2026-12-23, at both corners, for cml_buf as sized at 0.869 mA (0.797 mA at ss) on the bandgap reference, with its output legs crossing on Metal3 and its tail's drain two VBE under VCC. The committed Liberty and Verilog views are those of commit bc87f98, characterised by ``make views`` for cml_buf at 0.863 mA (0.789 mA at ss) on the redrawn cml_bias. Their tables were not compared with the figures below. Both corners added a point at 15 ps and at 35 fF, and tt one at 12.5 fF as well, so the tables are 4 slews by 5 loads at tt and 4 by 4 at ss. Each table point is one transient from the state with A low, with a rising and then a falling edge, because a fresh operating point with A high failed to converge at ss on one layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (2.5 V, 27 °C)
     - ss (2.375 V, 125 °C)
   * - Y rise delay, 20 ps and 20 fF
     - 7.31 ps
     - 8.60 ps
   * - Y fall delay, 20 ps and 20 fF
     - 7.97 ps
     - 9.41 ps
   * - Y rise slew, 20 ps and 20 fF
     - 15.95 ps
     - 18.31 ps
   * - Y fall slew, 20 ps and 20 fF
     - 11.70 ps
     - 13.28 ps
   * - Slowest delay in the tables (40 ps, 50 fF, Y falling)
     - 15.59 ps
     - 18.05 ps
   * - A and A_N capacitance
     - 7.70 fF
     - 8.84 fF
   * - VBN capacitance
     - 190.5 fF
     - 182.5 fF
   * - Static power, A high and A low
     - 2146.7 µW and 2147.5 µW
     - 1851.6 µW and 1852.1 µW
   * - Switching energy, rise and fall
     - -0.73 fJ and -0.29 fJ
     - -0.67 fJ and -0.36 fJ
   * - cml_bias static power
     - 3794.7 µW
     - 3396.0 µW

The single-ended delays differ from the differential delay of the cml_buf_delay row (11.40 ps at tt), which is taken from a cml_buf edge between differential crossings under the row's load of two cml_buf inputs and 20 fF.

Comparison with signoff
-----------------------

signoff's arcs check simulates each delay and slew table again at one grid point and at any sharp bend, and its logic check runs every legal input state through the extracted cell, the Liberty function and the Verilog model. In the signoff run of the CI run named above, every delay and slew item of cml_buf passed at tt and ss, and so did the pin capacitance of A and A_N (7.70 fF in the tables against 7.17 fF to 7.25 fF in signoff's runs at tt, and 8.84 fF against 7.54 fF to 7.57 fF at ss). signoff's leakage item of each input state fails. It reads the power of every source in its deck, the cml_bias fixture's bandgap reference included, and gets 5.95 mW at tt against the cell's 2.15 mW. That item stays pending as a tool row, and tests/test_char.py holds the static power to VCC times the sized tail current within 5 % in its place. signoff does not simulate the switching energy of a pin of a pair, because no legal input sequence switches one pin alone. tests/test_char.py compares the rising-edge energy at tt with a second simulation written in the test, within 0.3 fJ. The falling edge starts while the rising edge's tail still settles, so its figure depends on the settling time and is the less certain of the two.

Run time
--------

``make char`` runs one cell and corner a job. On the clone of commit 5bfb34e, after ``rm -rf build/char``, ``make char`` took 67 s on 8 cores with both corners side by side. Run alone, cml_buf took 48.4 s at tt and 52.3 s at ss, and cml_bias 0.2 s at each corner on the clone of commit d488cff. Each cml_buf run simulates 13 points in its first deck (the 3 by 3 grid and 4 probes) and then the points that the added index values need, 8 at tt and 5 at ss.
