Design review
=============

This table records the cases found against the plan and what became of each. A case is closed by the test or run named beside it. Where the part that covers a case is not built yet, the row names the pending row that holds it.

Second review
-------------

The second review read the plan and the specification and simulated nothing. Cases 1 and 3 were then run here in the shortest simulation that shows them, on 2026-12-22 at commit df69f36, with ``make review``. Case 2 is a matter of arithmetic, and cases 4 to 6 concern cells that are not built yet, so they were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - cml_term on an ecl_efbuf output holds the follower's emitter near VCC, so no signal passes. The follower run of ``make review`` (npn13G2, Nx = 1, 1 mA sink, 50 Ω to VCC, tt, 27 °C) put the emitter at 2.45 V for both input levels (VCC and VCC - 0.3 V), against 1.62 V and 1.33 V without the resistor.
     - Holds for the second review's plan. The current plan already keeps cml_term on the block's L1 clock input and never on a follower output. cml_term accepts only an L1 source that has no loads of its own.
     - The level-rule check on the block netlist (pending as plan:check:level_rule and plan:fault:level_rule).
   * - 2
     - A strap rule that sums cell currents between straps lets a group of cells beside one strap, or two flipped rows on a shared rail, load Metal1 at two to four times its rating.
     - Holds for the rule that sums currents. The current plan rates a stacked 2.40 µm segment at 2.77 mA by conductance sharing and treats each rail as a resistor line between straps, with the cells of both rows at their placed positions.
     - The rail-current check on the routed block (pending as plan:check:rail_current).
   * - 3
     - Swing and function run only at 2.5 V, 27 °C and 2.375 V, 125 °C, while a two-level tail has least headroom at 2.375 V, -40 °C.
     - Holds for the plan. The swing and divider benches of each cell run at 2.375 V and 2.625 V and at -40 °C and 125 °C within each corner, as the stress rows do. For cml_buf, the swing run of ``make review`` on the schematic netlists with the simple reference put the swing at 281 mV at ss, 2.375 V, -40 °C, 261 mV at ss, 2.375 V, 125 °C and 301 mV at tt, with the tail NMOS at a VDS of 0.87 V or more. No two-level cell is built yet.
     - The swing bench of each cell (pending as weft_cml:spec:cml_buf_swing and the swing rows of the cells not built yet).
   * - 4
     - The follower pick takes its delay at the differential crossing, which the rising leg sets, so a sink too weak to pull its load down within a bit meets the target.
     - Holds for the plan. The grid pick, the brute-force sweep and the acceptance of every ecl_efbuf bound each leg's fall time at the rated load, and the follower's full single-ended swing is checked at the stated maximum toggle rate.
     - The follower fit and pick (pending as plan:study:follower_fit, plan:study:follower_pick and the ecl_efbuf rows).
   * - 5
     - cml_and2 puts 2 VBE across the lower B_N transistor when it drives Y directly.
     - Already handled. The plan places a level-matching npn13G2, with its base at VCC, in series with the B_N collector, so both lower collectors sit at VCC - VBE.
     - The cml_and2_vce row (pending until cml_and2 is built).
   * - 6
     - The quadrature order of cml_div2 is not stated, and an I/Q skew taken to the next Q crossing of either sense reads zero for both orders.
     - Holds for the plan. I leads Q by a quarter output period. The loop's inversion lies between master and slave, and the I/Q skew is measured from I rising to the next Q rising.
     - The cml_div2_iq_skew row (pending until cml_div2 is built).
