Characterisation
================

char/char.tcl characterises a cell at tt or ss on build/extracted/CELL.spice, the netlist that ``signoff extract`` writes and signoff simulates again. Each run places the cell in the fixture that signoff uses: an extracted cml_bias on VBN, ideal supplies at the corner's VCC, and each input pair driven by an ideal straight ramp between the L1 levels that signoff/weft_cml.toml states, with both legs switching together. The cml_bias of the fixture has a VCC source of its own, in the characteriser and in signoff's fixture, so the supply current of the cell is read alone. The corner's models, VCC and temperature are read from the specification's limits. Every ngspice run has one thread, its own folder under build/run/ and a fixed seed. The grid and the search for bends have a fixed number of points.

Each edge of each table point is its own transient, which starts from the operating point of its start state, with the kit model's self-heating on. An edge that follows another within a few nanoseconds starts from a warmer npn13G2, because the model's thermal time constant (rth times cth) is about 4.9 ns, so no transient holds two edges. The time step is capped at 0.5 ps. On the tt grid deck of commit 7058a72, a cap of 0.2 ps moved no delay by more than 0.012 ps and no slew by more than 0.045 ps, at 2.7 times the run time.

gen/liberty.tcl writes both corners into build/lib/weft_cml_tt.lib and weft_cml_ss.lib, or neither. gen/verilog.tcl writes build/verilog/CELL.v with the function of each output and a specify delay for each arc. The specify delay is the tt table's value at the nominal slew of 20 ps and the load of the cell's delay row, interpolated between the table's points. For cml_buf that load is 20 fF and two cml_buf inputs, 35.48 fF with the tt input capacitance. The first line of each Verilog file states the point.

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
   * - Rise and fall capacitance
     - the charge into the pin over its own rising or falling edge, less its settled base current before and after the input's midpoint, over the L1 swing, at the nominal point (20 ps and 20 fF)
   * - Pin capacitance
     - the mean of the rise and fall capacitance
   * - VBN capacitance
     - the small-signal capacitance of the bias pin at 1 GHz, at its operating point
   * - Static power
     - VCC times the cell's own supply current at the operating point of each legal input state, which is the tail current and the base currents of the pair. The fixture's cml_bias is not included, and has its own Liberty figure.
   * - Switching energy
     - VCC times the supply charge above the settled supply current before and after the input's midpoint, over one edge at the nominal point. A pin's rise energy is the edge that raises it, and the complementary pin of a pair carries the swapped values.

The tables start on slews of 10, 30 and 70 ps and loads of 5, 20, 50 and 100 fF. The loads reach past a cml_buf's own FO4 input load plus 40 fF (76 fF at ss) and past 1.25 times the load of its delay row (44 fF). The slews reach past the slowest output edge of any table (Y_N rising at ss, 64.4 ps at 70 ps and 100 fF) and the divider clock's maximum transition of 60 ps. The first deck also holds a probe in the middle of each interval of each axis, through the second value of the other axis, and a probe at the centre of each cell of the grid. An axis probe is compared with the straight line between its two neighbours, and a centre probe with the mean of the cell's four corners, which is what a bilinear reading of the table gives there. Where a probe lies more than 2 % or 0.2 ps off in any delay or slew, its value joins the index, both of its values for a centre probe, and every point that the new rows and columns need is simulated.

A CML gate draws its tail current at all times, so its supply current hardly changes as it switches. The switching energy is below 1 fJ and slightly negative at both corners, and the static power is the figure that matters in a power budget.

cml_buf
-------

The figures come from ``make char`` in the CI run of commit ce73527, for cml_buf as sized at 0.863 mA. At both corners the slew probe at 20 ps, the load probe at 35 fF and all six centre probes bent, so the tables are 5 slews (10, 20, 30, 50 and 70 ps) by 7 loads (5, 12.5, 20, 35, 50, 75 and 100 fF).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (2.5 V, 27 °C)
     - ss (2.375 V, 125 °C)
   * - Y rise delay, 20 ps and 20 fF
     - 7.37 ps
     - 8.66 ps
   * - Y fall delay, 20 ps and 20 fF
     - 8.62 ps
     - 9.97 ps
   * - Y rise slew, 20 ps and 20 fF
     - 15.91 ps
     - 18.24 ps
   * - Y fall slew, 20 ps and 20 fF
     - 12.04 ps
     - 13.59 ps
   * - Slowest delay in the tables (70 ps, 100 fF, Y_N falling)
     - 29.92 ps
     - 33.72 ps
   * - A rise and fall capacitance
     - 7.78 fF and 7.71 fF
     - 9.01 fF and 8.98 fF
   * - VBN capacitance
     - 188.9 fF
     - 180.7 fF
   * - Static power, A high and A low
     - 2132.7 µW and 2132.7 µW
     - 1833.4 µW and 1833.4 µW
   * - Switching energy of A, rise and fall
     - -0.925 fJ and -0.845 fJ
     - -0.810 fJ and -0.734 fJ
   * - cml_bias static power
     - 3767.0 µW
     - 3359.1 µW

The single-ended delays differ from the differential delay of the cml_buf_delay row, which is taken from a cml_buf edge between differential crossings under the row's load of two cml_buf inputs and 20 fF.

Points check
------------

char/points.tcl simulates every delay and slew table again, at tt and ss, with a deck of its own. It takes each table at the four corners of its index, at the specify point and at the centre of every slew-by-load cell of its index. The corners and the specify point must lie within 5 % or 0.5 ps, the bar to which signoff's arcs check is tightened. The cell centres must lie within the specification's 5 % or 2 ps for a Liberty view, because OpenSTA reads a table by bilinear interpolation, so the bar holds between the index points as well as on them. The check prints every entry that it compared, and ``make points`` runs it in ``make check``. It also runs one chain case, a cml_buf whose legs each drive four cml_buf inputs and 40 fF, against the tables at that load, with the driven pins' rise capacitance on the rising leg and fall capacitance on the falling leg. The chain case is printed and does not gate the check. Each transient of the check takes time steps of at most 0.25 ps. Against steps of 0.1 ps, the worst entry of each kind of table moved by at most 0.013 ps in ``make points`` on the working tree of commit c355b0c.

The worst error of each kind of table, table less ngspice, is given below for the index corners with the specify point and for the cell centres. The figures come from ``make points`` in the CI run of commit ce73527, where both corners passed all 80 entries and all 384 centre entries.

.. list-table::
   :header-rows: 1

   * - Table
     - tt, index corners and specify point
     - tt, cell centres
     - ss, index corners and specify point
     - ss, cell centres
   * - cell_rise
     - +0.008 ps
     - +0.093 ps (+0.39 %)
     - +0.007 ps
     - +0.072 ps (+0.27 %)
   * - cell_fall
     - +0.011 ps
     - +0.168 ps (+0.99 %)
     - +0.010 ps
     - +0.240 ps (+1.68 %)
   * - rise_transition
     - +0.040 ps
     - +0.264 ps (+1.16 %)
     - +0.033 ps
     - +0.348 ps (+0.84 %)
   * - fall_transition
     - +0.020 ps
     - +0.762 ps (+2.51 %)
     - +0.012 ps
     - +0.785 ps (+2.27 %)

The chain case misses the tables. At tt its load is 71.1 fF on a rising leg and 70.8 fF on a falling one. The rising legs are 1.49 ps to 1.52 ps (7.3 % to 7.4 %) slower than the tables, with slews 2.74 ps to 2.76 ps (6.8 %) longer. The falling legs are 3.22 ps (20.1 %) faster, with slews 4.43 ps (11.6 %) longer. At ss the rising delay is within 5 % (4.9 %), and the falling delay is 4.05 ps (21.5 %) faster. A CML input is not a linear capacitor, so one capacitance for each edge does not give the delay of a leg that drives real inputs. Timing between weft-cml cells at a fan-out of four must allow for these errors. The tables are taken with straight input ramps. A cml_buf output edge is not straight, and a cml_buf that it drives falls later than its tables, by more at larger loads, so timing between weft-cml cells must allow for that as well. The chain case stays in the check as a listed miss.

Comparison with signoff
-----------------------

signoff's arcs check simulates each delay and slew table again at one grid point and at any sharp bend, and its logic check runs every legal input state through the extracted cell, the Liberty function and the Verilog model. signoff/weft_cml.toml tightens its bar to 5 % or 0.5 ps, because every delay in these tables is under 40 ps and the default of 2 ps would pass a 20 % error. signoff also compares the pin capacitance and each input state's leakage within a factor of 1.35. It does not simulate the switching energy of a pin of a pair, because no legal input sequence switches one pin alone, so tests/test_char.py compares A's falling-edge energy and capacitance at tt with a second simulation written in the test, and one falling-edge delay within 0.1 ps.

Run time
--------

``make char`` runs one cell and corner a job. Each cml_buf run simulates 23 points in its first deck (the 3 by 4 grid, 5 axis probes, of which the nominal point is one, and 6 centre probes) and then the 12 points that the added index values need, two edges each. The Flow and CI time note gives its time.
