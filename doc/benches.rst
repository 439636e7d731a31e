Specification benches
=====================

The benches are ngspice decks under benches/, one for each cell, which signoff runs on the extracted netlists at the tt and ss corners. The stress rows also run at 2.375 V and 2.625 V and at -40 °C and 125 °C within each corner. Each deck prints its figures as ``name = number``, and signoff judges them against the rows of the specification. You can run a bench while you work with ``signoff sim signoff/weft_cml.toml cml_buf``, and add ``--schematic`` to run it on the schematic netlists.

Stimulus
--------

Both decks share one transient of 9 ns, with a 1 ps time step on the ``tran`` line. Each input leg is set as an offset below VCC, so that it follows the supply through power-up as the output of an L1 driver does.

.. list-table::
   :header-rows: 1

   * - Time
     - VCC
     - A
     - A_N
   * - 0 to 2 ns
     - ramp from 0 V to the corner's VCC
     - VCC
     - VCC
   * - 2 ns to 3 ns
     - held
     - VCC
     - VCC
   * - 3 ns to 5 ns
     - held
     - VCC - 0.15 V (idle)
     - VCC - 0.15 V (idle)
   * - 5 ns to 9 ns
     - held
     - VCC, then VCC - 0.3 V, toggled every 1 ns
     - the complement of A

Every input edge takes 20 ps. The first phase holds both legs high, as from a driver whose tail has no current yet. The idle phase holds both legs at mid-swing, as from a driver with no input difference.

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
   * - cml_bias
     - one cml_bias
     - 16 cml_buf on VBN, switching together, which is the fan-out that the bench states for the resistor reference

Measurements
------------

The swing of each output leg is the difference between its level at the end of the high half and at the end of the low half of the last full cycle (7.98 ns and 8.98 ns). Both legs are printed as ``swing_mv``, so both are judged.

For the stress rows, each deck writes the terminal voltages of every npn13G2 and sg13_lv_nmos of the cell under test to stress.dat with ``wrdata``, at every time point of the transient. benches/stress.tcl runs after the deck, takes the largest magnitude of each vector over the whole run, and prints the largest over every vector of a group.

.. list-table::
   :header-rows: 1

   * - Figure
     - Vectors
   * - ``vce_max_v``
     - ``vce_DEVICE``, collector to emitter of each npn13G2
   * - ``mos_max_v``
     - ``vgs_DEVICE``, ``vds_DEVICE`` and ``vgd_DEVICE`` of each sg13_lv_nmos

The script fails on a missing file, a header that is not ``time`` and vector names, a vector of no group, a group with no vector, a row with a missing value, a value that is not a finite number, and a file with no time points. tests/test_benches.py checks that each deck writes every npn13G2 and sg13_lv_nmos of the committed schematic, across the right terminals.

Results
-------

The figures below come from the whole signoff run of ``.ci/run`` on a fresh clone of commit 16cae85 on 2026-12-22 (extracted netlists), and from ``signoff sim --schematic`` on the same clone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Layout, worst
     - Where
   * - cml_buf_vce
     - at most 1.6 V
     - 1.053 V
     - 1.053 V
     - ss, 2.625 V, -40 °C, the off transistor of the pair at a switching edge
   * - cml_buf_mos
     - at most 1.65 V
     - 1.331 V
     - 1.329 V
     - ss, 2.625 V, 125 °C, VDS of the tail below RD at the end of the VCC ramp
   * - cml_bias_mos
     - at most 1.65 V
     - 0.905 V
     - 0.904 V
     - ss, 2.625 V, 125 °C, VGS and VDS of the diode-connected master
   * - cml_buf_swing
     - 250 mV to 400 mV
     - 258.6 mV
     - 258.7 mV
     - ss (2.375 V, 125 °C)
   * - cml_buf_swing_extremes
     - 250 mV to 400 mV
     - 258.6 mV to 332.3 mV
     - 258.7 mV to 332.3 mV
     - ss, 2.375 V, 125 °C (least), tt, 2.625 V, -40 °C (greatest)

The tail VDS peaks as the VCC ramp ends, because VBN rises more slowly than VCC and the tail draws less than its current while the ramp runs. It then settles to 1.10 V at ss, 2.625 V and 125 °C.

On the layout, at every point of the sweep:

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC
     - Temperature
     - cml_buf VCE
     - cml_buf NMOS
     - cml_bias NMOS
     - cml_buf swing
   * - tt
     - 2.375 V
     - -40 °C
     - 1.041 V
     - 0.935 V
     - 0.735 V
     - 289.3 mV
   * - tt
     - 2.625 V
     - -40 °C
     - 1.045 V
     - 1.095 V
     - 0.764 V
     - 332.3 mV
   * - tt
     - 2.375 V
     - 125 °C
     - 0.888 V
     - 1.155 V
     - 0.842 V
     - 265.5 mV
   * - tt
     - 2.625 V
     - 125 °C
     - 0.894 V
     - 1.323 V
     - 0.886 V
     - 303.5 mV
   * - ss
     - 2.375 V
     - -40 °C
     - 1.047 V
     - 0.946 V
     - 0.763 V
     - 281.0 mV
   * - ss
     - 2.625 V
     - -40 °C
     - 1.053 V
     - 1.106 V
     - 0.792 V
     - 323.5 mV
   * - ss
     - 2.375 V
     - 125 °C
     - 0.897 V
     - 1.161 V
     - 0.861 V
     - 258.7 mV
   * - ss
     - 2.625 V
     - 125 °C
     - 0.904 V
     - 1.329 V
     - 0.904 V
     - 296.2 mV

The swing is lowest at 125 °C and 2.375 V, where the resistor reference gives the least tail current. It keeps 8.7 mV above its bound there. The bandgap reference takes this dependence on VCC away (cml_bias_tail, pending).

Fault
-----

tests/faults/cml_buf_drop_short.patch wires the pair's emitters straight to the tail drain, in the generator's topology and in the layout script, so RD no longer drops any voltage. On the clone named above, signoff's faults check built the patched copy, and cml_buf_mos failed it at 1.866 V (tt, 2.625 V, 125 °C), with 4 of the 8 points above 1.65 V.
