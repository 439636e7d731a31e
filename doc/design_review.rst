Design review
=============

These tables record every case found against the plan, what became of it, and the test or run that covers it. Where the part that covers a case is not built yet, the row names the pending row of signoff/pending that holds it.

A case is rated high where it would overstress a device, stop a cell from working or overload a wire, medium where it would miss a specification row or let a check pass on nothing, and low where it costs only flow time.

Plan review
-----------

The plan review found these cases before any cell was drawn. Figures in the failing cases come from the review's own schematic runs, as the plan's review records them. Figures in the last column name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 28 33

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The B_N transistor of the cml_and2 lower pair drives Y directly, so its VCE is 2 VBE, 1.72 V at 27 °C and 1.83 V at -40 °C, above 1.6 V.
     - high
     - A level-matching npn13G2 with its base at VCC is placed in series with the B_N collector, so both lower collectors sit at VCC - VBE and both branches have the same stack.
     - The cml_and2_vce row, whose bench includes A = B = 1 at -40 °C and 2.625 V. Pending as weft_cml:spec:cml_and2_vce and plan:cell:cml_and2.
   * - O2
     - Magic extracts a read-only npn13G2 with an unconnected emitter and no resistance in its wires, so a QA script that finds pairs by shared emitter nets finds none, and a leg comparison reads zero on both legs and passes.
     - medium
     - Pairs are taken from the netlist of the committed schematic and located in the layout by instance name. The legs are read from the RC netlist of ``signoff extract`` on the routing outside the device cells. A missing pair or a leg with no resistance fails.
     - The layout QA and its tests. Pending as plan:qa:emitter_distance, plan:qa:leg_balance and plan:fault:long_leg_route.
   * - O3
     - The flow wrote the generated views over the committed ones, so the rebuilt check compared each file with itself.
     - medium
     - Every generated view is written under build/, [[rebuilt]] compares each committed view with its built copy, and ``make views`` copies the built views over the committed ones.
     - signoff's rebuilt check, with 11 items in every CI run since commit d488cff, the Liberty views of both corners and the Verilog models among them. A hand edit of lef/cml_buf.lef made it fail at commit 0a56d30 (Flow and CI time, Rebuilt views).
   * - O4
     - With no levels stated, signoff drives a CML input between 0 V and VCC, which puts more than the 1.0 V BVEBO across the partner's emitter-base junction and judges the cell at levels it never sees.
     - high
     - Every cell states ``levels`` for its pins, ``legal`` for its pairs, ``bias = {VBN = "open"}`` and a fixture with an extracted cml_bias on VBN. cml_bias has no logic and stands in with its bench.
     - signoff's logic check, on the configuration of cml_buf in signoff/weft_cml.toml. In the CI run of commit d488cff it ran every legal state of cml_buf at its levels with the fixture, and its 8 items for cml_buf passed at tt and ss. The characteriser and the benches drive the inputs only at L1. cml_bias stands in with its bench, pending as weft_cml:logic:cml_bias/*.
   * - O5
     - The ecl_efbuf pick needs aγ, b and α for SG13G2, and no step of the flow produced them.
     - medium
     - ``make follower-fit`` draws, extracts and simulates a fixed grid of follower layouts and fits the coefficients by least squares, at tt and ss.
     - The fit test and the ecl_efbuf delay rows. Pending as plan:study:follower_fit and weft_cml:spec:ecl_efbuf_1_delay to ecl_efbuf_4_delay.
   * - L1
     - cml_div2 driven by a 250 mV sine at 1 GHz at ss and 125 °C made 17 output transitions where 6 were due, failed with a ramp of 250 ps, free-ran at about 14.6 GHz with an idle input, and started in an undefined state.
     - high
     - The datasheet and the Liberty max_transition on CK state a clock slew of at most 60 ps from 20 % to 80 %. A bench divides 64 cycles at 1 GHz at every corner and prints the free-running frequency. signoff gets ``start`` for the state nets, and every bench sets the same initial conditions.
     - The cml_div2_low_rate row, and a bench case with a 250 ps edge kept as a listed miss. Pending as weft_cml:spec:cml_div2_low_rate and plan:cell:cml_div2.
   * - L2
     - An ecl_efbuf output at L2 driving cml_term or an upper-pair input puts 1.88 V across the off transistor, and a two-level cell with internal followers has no input level that its own outputs can drive.
     - high
     - Lower-pair inputs are L2 pins with no internal followers, and ecl_efbuf is the L1-to-L2 driver. An L1 output drives only L1 inputs and an L2 output only L2 inputs. cml_term is never driven by an ecl_efbuf.
     - The level-rule check on the block netlist, with its tests and a patched-netlist fault. Pending as plan:check:level_rule and plan:fault:level_rule. The follower run of ``make review`` shows the dead output into a termination (Second review, case 1).
   * - L3
     - Flipped rows share a rail, so a rail segment carries the current of two rows, and the process specification rates Metal1 at 105 °C while the library runs to 125 °C.
     - high
     - VCC and VEE are stacked Metal1 and Metal3, 2.40 µm wide. The block budgets both rows on a shared rail at half the 105 °C rating and places straps so that no segment exceeds it.
     - The rail-current check on the routed block. Pending as plan:check:rail_current and weft_cml:routed. The rating is derived in Cell template, Rail current.
   * - L4
     - Keeping each layer half its own spacing from a side edge does not cover rules between layers, such as npnG2.d (1.21 µm from TRANS to N+ Activ) and pSD.j (0.30 µm).
     - medium
     - The Cell template note lists the cross-layer keep-outs at the side edges: pSD at least 0.21 µm in, and TRANS at least 1.11 µm in.
     - signoff's abutment check on every pair and flip, which passes in every CI run. Its log lists pSD.j, the npnG2.d rules and the Rppd rules with 0 errors (Cell template, Side edges).
   * - L5
     - A bleed NMOS on each upper emitter node sees about 2.0 V from drain to source, above 1.65 V, and without a bleed the idle-branch VCE peaked at 1.24 V, so no bleed was needed.
     - high
     - The bleed is dropped. The VCE benches keep the idle-branch state.
     - For cml_buf, the cml_buf_vce and cml_buf_mos rows hold over the whole supply and temperature sweep on the layout, at 1.045 V of 1.6 V and 1.454 V of 1.65 V, the tail below RD included. The plan's headroom table gives the off transistor up to 1.0 V and the single-level tail 0.5 V to 1.3 V. The measured 1.045 V is the off transistor at a switching edge, and the 1.454 V is the tail at the end of the VCC ramp, where the recomputed headroom gives 1.33 V at most in steady state. Both come from the CI run of commit 34d4111 (Specification benches, Results; Headroom). The two-level cells are pending as weft_cml:spec:cml_dlatch_vce and the other vce and mos rows.
   * - B1
     - With a resistor from VCC into a diode as the reference, I_T = k(VCC - VGS)/R_ref falls 19.7 % at ss, 2.375 V and 125 °C, and 23.9 % for a two-level tail at -40 °C, against 15 % in the cml_bias_tail row.
     - high
     - cml_bias takes its reference from a bandgap core of npn13G2 and rppd with a regulation loop, a start-up path and a latch guard. The master's drain is the core's emitter node, two VBE under VCC, and cml_buf's drop resistor puts its tail's drain at the same voltage (Bias reference).
     - The cml_bias_tail, cml_bias_loop and cml_bias_mos rows over the sweep on the layout, in the CI run of commit 1d0d2dc: the worst tail error is 10.7 % (ss, 2.375 V, -40 °C), the least phase margin 55.1° and the largest NMOS voltage 1.374 V, with the core started from VCC ramps of 1 µs and 1 ns at every point. The Bias reference note splits the error into the rppd, V_REF and mirror parts at the worst points. tests/test_reference.py holds the tail to k · V_REF / R_ref and V_REF to VBE2 + 2 (R_ref / R1) VT ln 8 at tt and 27 °C within 5 %. cml_buf's supply-sensitivity and swing rows in the Gate sizing note show the effect on a gate.
   * - B2
     - A follower pick that meets its delay at tt with little to spare is at least 1.25 times slower at ss, and the CML gate estimate had no rppd corner values.
     - medium
     - The follower fit runs at tt and ss, and the pick is the least-area point that meets the target at both corners. The device table holds the rppd and rsil sheet resistance and the tail current at each corner.
     - For CML gates, the device table's rppd sheet and unit tail current at each corner, the pick tests in tests/test_sizing.py, and the cml_buf_delay row, which the extracted cml_buf met at 11.46 ps at tt and 14.82 ps at ss against estimates of 11.72 ps and 14.27 ps (Gate sizing, cml_buf). The follower part is pending as plan:study:follower_pick and weft_cml:spec:ecl_efbuf_1_delay to ecl_efbuf_4_delay.
   * - B3
     - Metal1 carries 43 % of a stacked rail's current by conductance, so at 3.6 mA a segment puts 1.56 mA on Metal1 against its derated 1.2 mA, and cells bunched at one strap overload a segment while a sum between straps passes it.
     - high
     - A stacked segment is rated at 2.77 mA. The rail-current check treats each rail as a resistor line between straps, with each cell's current at its placed position.
     - block/rails.tcl on the routed chain block in every CI run, and tests/test_rails.py, with cells bunched at one strap and segments just over and just under 2.77 mA. In the CI run of commit 5bfb34e the worst segment, on the VCC rail that both rows share, carried 2.209 mA of 2.77 mA (Routed block, Results).
   * - B4
     - A 2 µm rppd head holds one row of 6 contacts, which carry 0.33 mA each at a 2 mA tail, above the derated 0.15 mA. Any current above 0.9 mA overloads such a head.
     - high
     - The rppd width is set by its head contacts as well as its body and the 2.0 µm matching minimum, w = n · 0.34 µm - 0.04 µm for n = ceil(I / 0.15 mA), and the layout script stops if Magic's head holds fewer contacts.
     - tests/test_sizing.py: 6 contacts and a 2.00 µm head at 0.90 mA, 7 contacts and a 2.34 µm head at 0.91 mA, 8 contacts at 1.06 mA and 14 at 2.0 mA, and the sized cml_buf's heads and bodies against its tail current. The widths and contact counts of every rppd are listed in Gate sizing, rppd widths.
   * - B5
     - The CI budget left out the pick check, the per-cell extraction, the layout QA and the fit at ss, and so ran past 60 minutes, and a later machine may have 2 cores.
     - low
     - The budget lists every CI step. The Flow and CI time note gives each step's measured time with the core count of the run, and past 45 minutes the slowest step is made faster before anything is added.
     - The Flow and CI time note, measured again for the CI run of commit d488cff, with the device table's and the characterisation's times at both corners.
   * - P1
     - Driven by an ideal source, the smallest follower (Nx = 1, 0.25 mA) met every delay target, so the pick would always be the corner of the grid.
     - medium
     - The follower delay is a stage delay driven by the library's cml_buf, and the targets are 7 ps, 10 ps and 15 ps at every corner, which the smallest point misses at ss.
     - The ecl_efbuf delay rows and the pick test, in which the smallest grid point must fail each target. Pending as plan:study:follower_pick and weft_cml:spec:ecl_efbuf_1_delay to ecl_efbuf_4_delay.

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
     - The swing bench of each cell. cml_buf_swing and cml_buf_swing_extremes pass on the layout (Specification benches, Results); the swing rows of the cells not built yet are pending.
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

Review of the first landing
---------------------------

This review routed the first cells and read their views. Figures in the failing cases are the review's own, as it records them. Figures in the last column name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 28 33

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - cml_buf put A and Y_N over its left transistor, so a link between two cells of one orientation crossed itself, and the placer could mirror cells about their vertical axis. Routed legs differed by 13 µm and two vias.
     - medium
     - The true pin of every pair lies left of its complement, at mirrored offsets about the centre line, with the output pair on the input pair's tracks. cml_buf's output legs cross the cell with equal layers and lengths, on Metal2 since the redraw of R9. Every cell declares SYMMETRY X only.
     - tests/test_lef.py (pin order of every pair, SYMMETRY X, a LEF with a swapped pair that fails). The link report of the chain block, in the CI run of commit 5bfb34e, found 7 of 13 links within 1.0 µm and the same via count. The other six, the two port links among them, stay pending as plan:check:link_balance (Routed block, Results).
   * - R2
     - The platform track file of the flow scripts puts Metal2 at 0.42 µm, leaving the pins off track and VBN unrouted.
     - medium
     - The block makes its tracks from the technology LEF.
     - The chain block routes every net with no DRC marker, in the CI run of commit 5bfb34e. Cell template, Signal pins, says why.
   * - R3
     - A routed Metal2 wire ran 0.215 µm beside a wide Metal2 obstruction, where M2.e asks 0.24 µm.
     - medium
     - Every Metal2 obstruction wider than 0.39 µm carries DESIGNRULEWIDTH with its width in the LEF.
     - tests/test_lef.py, and signoff's routed check, whose kit DRC of the block of two flipped rows found no violation in the CI run of commit 5bfb34e.
   * - R4
     - Gaps in a row cut VCC and VEE, which OpenROAD does not route.
     - high
     - pdngen draws followpins on Metal1 and Metal3 over every row. VBN was first routed as a signal across gaps, and is now a special net with stripes of its own (R7), and fill cells close every gap (R10).
     - signoff's routed LVS of the block, placed at a utilisation of 0.80 with a free site beside every cell, in the CI run of commit 5bfb34e. A trial on a copy of the block found that LVS catches a VCC strap removed but not the VEE followpins removed, which the extraction joins through the substrate, so R4 holds for VCC only. The rail-current check reads the followpins of every row edge and fails on a row edge without them.
   * - R5
     - The simple reference leaves the tail 20 % low at ss.
     - high
     - The bandgap reference (B1).
     - The cml_bias_tail row, met at 10.7 % at worst over the sweep on the layout in the CI run of commit 1d0d2dc, with the unit tail at 0.917 mA at ss, 2.375 V and 125 °C, where the resistor reference gave 0.795 mA (B1).
   * - R6
     - A Liberty with its delay threshold at 94 % of VCC made signoff apply it to the input levels too, and a 2 by 2 table passed on a meaningless range.
     - medium
     - The Liberty keeps 50 % delay and 20 % and 80 % slew thresholds, which signoff reads on each pin's levels; every signal pin has levels; the tables are at least 3 by 3.
     - signoff's arcs check, whose delay and slew items of cml_buf pass at tt and ss in the CI run of commit 5bfb34e, and tests/test_liberty.py, which refuses an index of two points. The second point of each table is compared by signoff at any sharp bend only; no bench of the project's own compares one yet.

Review of the second landing and of the changed plan
----------------------------------------------------

These reviews ran the landed cells of commit c48d445 under conditions that the benches did not use, and read the changed plan. Figures in the failing cases are the reviews' own, as they record them. Figures in the last column name the run that made them. The cases that bear on cml_bias and on the routed block are in this table so far. The case R23 stands in the plan and is not in this table yet, because cml_term is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 28 33

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - With every cell of the chain abutted, detailed routing stopped with DRT-0206 on VBN, because the router took the rails of abutting cells as joined and its closing check did not. The block therefore kept a free site beside every cell.
     - high
     - VBN is a special net, built by pdngen as a Metal2 stripe over each row's VBN rail and a Metal4 stripe across the rows, and block/pnr.tcl places the chain abutted, in netlist order, with the second row flipped.
     - signoff's routed check on the abutted and filled chain block, which passed with no router marker, no violation in the kit's DRC and 103 devices matched in LVS in the CI run of commit 1b0e697.
   * - R8
     - A cml_buf whose VBN rail stopped 0.30 µm short of its side edge passed signoff's lef and abutment checks, and the block's LVS under a VBN stripe.
     - medium
     - Every cell's VBN pin runs on Metal2 from x = 0 to the cell's width, between 2.40 µm and 2.88 µm.
     - tests/test_lef.py, on every committed LEF, with rails 0.01 µm and 0.30 µm short at either edge, a rail 0.01 µm off its height and garbled LEFs, all of which fail.
   * - R9
     - cml_buf's Metal2 emitter bar and drain bus crossed the pin columns, its emitter jog crossed one column only, and its Metal3 output crossings lay over Y and Y_N at different heights. With cells abutted, 1 of 13 links met the balance rule.
     - medium
     - The pin-access rule (Cell template, Pin access). cml_buf is redrawn to it: the emitter bar runs straight to RD, the tail drains cross the input columns on a 2.00 µm Metal1 bar, and the output legs cross on Metal2. The block routes signals on Metal3 and Metal4 and fixes each port over its pin.
     - tests/test_lef.py, which reads the rule off the committed LEFs and fails an obstruction 0.005 µm into one column, a crossing of one column only, crossings 0.01 µm apart in height and garbled LEFs. In the CI run of commit 1b0e697, 10 of the 13 links of the abutted block met the balance rule. The other three stay pending as plan:check:link_balance.
   * - R10
     - A gap in a row opened VBN, and the library had no fill cell to close it.
     - medium
     - The fill cells cml_fill_1, cml_fill_2, cml_fill_4 and cml_fill_8 carry the rails, the ptap1 strip and VBN, and the block fills every gap with them.
     - signoff's drc, abutment, lvs, lef and routed checks, which passed for every fill cell, with all four in the block, in the CI run of commit 1b0e697. The rail check passed on the abutted block with the worst segment at 2.502 mA of 2.77 mA, and tests/test_rails.py compares one segment of that block with a hand calculation.
   * - R11
     - Every falling-edge entry of the tables read short, by up to 1.0 ps (22 %), because the characteriser ran the falling edge 0.7 ns to 1.1 ns after the rising one, within the npn13G2 thermal time constant of about 4.9 ns. The default bar of 5 % or 2 ps passed it.
     - medium
     - Each edge of each table point is its own transient from the operating point of its start state. char/points.tcl simulates the four corners and the specify point of every table again, and signoff/weft_cml.toml tightens arc_error_ps to 0.5 ps.
     - The points check and signoff's arcs check, which passed 42 of 42 items at 0.5 ps, in the CI run of commit b5ce063. tests/test_char.py compares Y's fall delay at 30 ps and 20 fF with a second simulation (9.376 ps against 9.382 ps in the tables).
   * - R12
     - The pending row on signoff's leakage items blamed the tool, but the fixture's cml_bias hung on the cell's own VCC source, which signoff sums.
     - medium
     - The fixture in signoff/weft_cml.toml has a VCC source of its own, as the characteriser's has, and the row is gone from signoff/pending.
     - signoff's arcs check, whose leakage items passed at both corners (2.133 mW in the Liberty against 2.136 mW in ngspice at tt), in the CI run of commit b5ce063.
   * - R13
     - Both fall_power values came from the second edge of the sequence run, and A_N carried A's values where the swapped ones belong.
     - medium
     - Energy comes from each edge's own run, and the complementary pin carries the swapped rise and fall values.
     - tests/test_char.py compares A's fall energy with a second simulation (-0.843 fJ against -0.845 fJ at tt), and tests/test_liberty.py checks the swap in the Liberty.
   * - R14
     - gen/verilog.tcl took the entry at the middle index of each table, which moves with the grid.
     - low
     - The specify delay is the tt table's value at the nominal slew of 20 ps and the load of the cell's delay row, interpolated, and the first line of the Verilog file states the point.
     - tests/test_liberty.py on the built grid and on a grid with a load added, where the middle entry differs, and with a load index that stops short of the point, which fails.
   * - R15
     - ``.ci/run`` on a clean clone took 18 min 41 s on 8 cores and 50 min 6 s pinned to 2, with two cells. The cml_buf bench ran its five delay chains, its replica and its power-up deck at all ten points, though only the corner points judge timing and only the swept points judge stress.
     - low
     - benches/cml_buf.tcl runs the chain deck only where a timing row reads it and the power-up deck only where a stress row reads it, from the rows' own sweeps, and the chains end at 7 ns.
     - The 2-core CI time in the flow note, in the CI run of commit 6ac76e0 (18 min 8 s on 2 cores, 10 min 24 s on 8). Every cml_buf row's figure against that of the CI run of commit b5ce063 is in Flow and CI time, Bench cost.
   * - R16
     - The committed schematics were one row of symbols joined by labels alone.
     - low
     - gen/schematic.tcl draws each cell from a drawing procedure in its topology file: ports on the left, loads at the top, pairs mirrored, tails and bias below, wires within a branch and labels where a net leaves it.
     - tests/test_schematic.py (a shared branch net gets a wire and one label, overlapping symbols and an unknown device kind are refused, and the committed cml_buf and cml_bias have wires on their branch nets, no overlapping symbols and a netlist equal to their topology). The xschem netlists of both cells are byte-identical to those of the previous schematics, and signoff's lvs and rebuilt checks pass, in the CI run of commit 6ac76e0 (18 min 8 s on 2 cores, 10 min 24 s on 8).
   * - R17
     - A 125 mV VCC step in 100 ps moved the mean tail by up to 34 % for 6 ns to 8 ns, and a cml_buf on that VBN fell to 209.0 mV of swing for 2.10 ns, because the compensation device MC tied the loop's output to VCC.
     - medium
     - MC is gone. VBN sits behind the isolating resistor RV and carries the gate capacitor MV to VEE, which set the loop's dominant pole, and no capacitor joins O1 or VBN to VCC.
     - The project's row cml_bias_step_swing: a 5 % step in 100 ps toward the middle of the supply range and back, with 32 unit tails and a cml_buf on VBN, gave a swing of 275.5 mV to 316.9 mV and tail excursions of 3.6 % to 5.0 % over the sweep, in the CI run of commit bc87f98 (Bias reference, Supply step). tests/test_bias_bench.py holds the step part.
   * - R18
     - The AC run broke the loop at the master's gates, which left the loop through the loop pair's tail closed, and read 5° to 11° high.
     - medium
     - The loop is broken at QF's base, where every loop passes, with the stated fan-out of 32 unit tails on VBN.
     - The cml_bias_loop row, at least 78.2° over the sweep in the CI run of commit bc87f98, where the master's gates read 94.5° on the same layout with 16 tails. tests/test_bias_bench.py checks that the loop deck injects at the base of the npn13G2 whose emitter is on F, returned from O1, and refuses a copy opened at the master's gate.
   * - R19
     - A cml_buf driving four cml_buf inputs and 40 fF on each leg (70.8 fF) read its legs 8 % to 20 % off the tables, whose load index stopped at 50 fF.
     - medium
     - The load index runs to 100 fF, each input of a pair has a rise and a fall capacitance, and the points check runs that chain case against the tables.
     - The chain case of the points check, in the CI run of commit b5ce063. At tt its rising legs were 1.46 ps (7.1 %) slower than the tables at 71.1 fF and its falling legs 3.42 ps (21.4 %) faster at 70.8 fF, and at ss 4.5 % slower and 22.5 % faster. The case stays in the check as a listed miss, because one capacitance for each edge does not describe a CML input (Characterisation, Points check).
   * - R20
     - A 100 ps VCC ramp from 0 V put 1.913 V across a cml_buf tail, and no document stated the fastest ramp.
     - high
     - The README and the Bias reference note state 100 ns as the fastest ramp from 0 V, and the power-up decks of cml_bias and cml_buf run at it. With VBN held against VEE, faster ramps come nearer the limit (1.614 V in cml_buf at 10 ns on the schematic).
     - The cml_buf_mos and cml_bias_mos rows, at most 1.285 V and 1.397 V over the sweep at 100 ns, and cml_bias_vce, in the CI run of commit bc87f98. The cml_buf figure holds for three cml_buf and no unit tails on VBN, and the stated fan-out raises it.
   * - R21
     - QF and QST had their collectors on VCC and their emitters on VBN, so their VCE was VCC - VBN, up to 1.87 V, and the bench wrote no VCE of cml_bias.
     - high
     - The collectors of QF, QST and QL2 sit on the base line B. RB keeps O1 about 0.3 V below VCC while the loop drives it high during power-up, because QL1 reached 1.72 V there in prototype runs without it.
     - The cml_bias_vce row, at most 1.483 V over the sweep, both ramps and the step, in the CI run of commit bc87f98, with QL1 the worst device at every point.
   * - R22
     - A capacitor from O1 to VEE would put O1, 1.65 V to 1.80 V and up to VCC at power-up, across one gate oxide, and the bench computed its stress vectors from typed node names.
     - high
     - No capacitor sits at O1. MV has its gate on VBN and every other terminal on VEE. The bench writes the terminal voltages of every npn13G2 and sg13_lv_nmos that it reads from the netlist.
     - tests/test_bias_bench.py checks that the stress vectors of every transient deck cover every terminal pair of the committed cml_bias netlist, and reports a netlist with one device more as not covered. The cml_bias_mos row, at most 1.397 V, in the CI run of commit bc87f98.
   * - R24
     - The slew index stopped at 40 ps, short of cml_buf's own rise slew at large loads and of the divider clock's 60 ps.
     - medium
     - The slew index runs to 70 ps, past the slowest output slew of any table (64.4 ps at ss) and every maximum transition.
     - The points check at the new table corners, in the CI run of commit b5ce063.
   * - R25
     - The CI budget added up to 60 minutes on 8 cores, so the planned library would take about 140 minutes on 2.
     - medium
     - The budget is written for 2 cores: 20 minutes for today's cells and about 4 minutes for each later cell.
     - Flow and CI time gives the time of every step on 8 and on 2 cores and the cost of each check for each cell, in the CI runs of commit ce73527 on 8 cores (15 min 34 s) and of commit 518c3d5 on 2 (23 min 3 s, past the 20 minutes allowed for today's cells).
   * - Between points
     - Bilinear readings of the ss fall_transition tables between index points missed re-simulation by over 5 % and 2 ps.
     - medium
     - A centre probe in each grid cell adds index values.
     - The points check at every cell centre, CI run of commit ce73527.
