Headroom
========

The stack of every cell is set by VBE of npn13G2 at its tail current. The plan's headroom table took VBE from a typical-corner run at 1 mA to 2 mA. The table below recomputes it from the device table at the tail current that the generator picked for cml_buf, 0.869 mA at tt and 0.797 mA at ss, with each corner's HBT model at -40 °C, 27 °C and 125 °C. The figures come from ``tclsh char/headroom.tcl build/device/table.tcl build/size/cml_buf.tcl`` on a fresh clone of commit f538574 on 2026-12-23, after its ``.ci/run``. cml_buf's tail now mirrors the bandgap reference, and its drop resistor puts the tail's drain two VBE under VCC at tt and 27 °C (Gate sizing).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail current
     - VBE at -40 °C
     - VBE at 27 °C
     - VBE at 125 °C
     - Drop across RD at 125 °C
   * - tt
     - 0.869 mA
     - 0.922 V
     - 0.871 V
     - 0.790 V
     - 0.805 V
   * - ss
     - 0.797 mA
     - 0.931 V
     - 0.881 V
     - 0.802 V
     - 0.810 V

The worst cases take the largest VBE at -40 °C (0.931 V), the smallest at 125 °C (0.790 V), VCC from 2.375 V to 2.625 V and the largest swing of 400 mV. Each corner's tail current is that of its own temperature, and the same current is used at the other two temperatures.

.. list-table::
   :header-rows: 1

   * - Device
     - VCE or VDS
     - Plan's estimate
     - Limit
   * - Emitter node, VCC - VBE
     - 1.44 V to 1.83 V
     - 1.38 V to 1.85 V
     -
   * - Upper pair, conducting, VBE - 400 mV
     - 0.39 V to 0.53 V
     - down to 0.38 V
     -
   * - Upper pair, off, VBE
     - 0.79 V to 0.93 V
     - up to 1.0 V
     - 1.6 V
   * - Emitter follower, VBE + 400 mV
     - 1.19 V to 1.33 V
     - up to 1.4 V
     - 1.6 V
   * - Two-level tail NMOS, VCC - 2 VBE
     - 0.51 V to 1.04 V
     - 0.38 V to 1.07 V
     - 1.65 V
   * - Single-level tail NMOS after the drop resistor
     - 0.63 V to 1.05 V
     - 0.5 V to 1.3 V
     - 1.65 V

VBE at -40 °C is 0.93 V, below the 0.95 V to 1.0 V that the plan assumed, because cml_buf runs below 1 mA. That raises the floor of the two-level tail from 0.38 V to 0.51 V for a cell at the same current. The single-level tail now spans 0.63 V to 1.05 V, close to the two-level tail's range, because its drop of about 0.8 V stands in for the second VBE. The follower and two-level rows take cml_buf's current in place of their own, which are not sized yet, so they are recomputed when those cells are sized. The row of the lower pair below an idle upper pair comes from a simulation, not from VBE, and is not recomputed here.

The cml_buf bench measures the same stack on the extracted layout. In the CI run of commit 1d0d2dc, the largest VCE was 1.066 V, at ss, 2.625 V and -40 °C, as the off transistor crosses a switching edge in the power-up deck. The largest NMOS voltage was 1.413 V, the tail's VGS as VBN overshoots at the end of the 2 ns VCC ramp at tt, 2.625 V and 125 °C. In the deck that starts from the operating point, the tail's largest VDS was 1.05 V there, which is the table's steady figure. In the CI run of commit bc87f98, with cml_buf at 0.863 mA on the redrawn cml_bias and the power-up deck at the 100 ns ramp that the datasheet allows, the largest VCE was 1.044 V (ss, 2.625 V, -40 °C) and the largest NMOS voltage 1.285 V (ss, 2.625 V, 125 °C), both in the power-up deck, whose VBN carries three cml_buf and no unit tails. The stated fan-out on VBN raises the NMOS figure (Bias reference, Power-up ramp).
