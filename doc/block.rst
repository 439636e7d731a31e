Routed block
============

The library is routed in CI as a block. block/chain.v is a chain of twelve cml_buf stages with one cml_bias on VBN, with block ports on the first input pair (A, A_N) and the last output pair (Y, Y_N). The two nets of every link between stages are named ``linkN`` and ``linkN_N``. Each cell that a later step draws joins this netlist.

``make block`` runs block/pnr.tcl in OpenROAD and block/gds.tcl in Magic, each in its own folder under build/run/block/, and writes build/block/chain.odb, chain.def and chain.gds. signoff's routed check runs the kit's DRC and LVS on the GDS.

Floorplan and power grid
------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Rows
     - two rows of the weft_cml site, the second flipped, so they share the VCC rail at y = 37.80 µm
   * - Core
     - 152.16 µm by 37.80 µm at (6.72 µm, 18.90 µm), die 165.60 µm by 75.60 µm
   * - Utilisation
     - 0.80, with one free site on each side of every cell
   * - Tracks
     - from each routing layer's pitch and offset in the kit's technology LEF (Metal2 at 0.48 µm)
   * - Followpins
     - VCC and VEE on Metal1 and on Metal3, 2.40 µm wide, over every row edge, joined by one row of Via1 and Via2
   * - Straps
     - vertical Metal5, 2.40 µm wide, VCC and VEE each every 40 µm, alternating every 20 µm, landing on the Metal3 followpins through 5 by 5 arrays of Via3 and Via4
   * - Placement
     - global and detailed placement; the script stops if any cell is placed other than R0 or MX
   * - Routing
     - global and detailed routing of every signal net and VBN on Metal2 to Metal4, with a fixed seed; the script stops on any DRC marker or unrouted net

The platform track file of the flow scripts puts Metal2 at 0.42 µm, which leaves the 0.48 µm pins off track and VBN unrouted, so the block makes its own tracks. Metal5 is horizontal in the technology LEF, and pdngen draws straps in the preferred direction only, so the script turns Metal5 vertical for pdngen and back before routing.

VBN is routed as a signal. When the cells abutted, detailed routing stopped with DRT-0206 on VBN, so every cell keeps one free site on each side. The router bridges most gaps with a 0.96 µm piece of Metal2 at the rail height, three longer ones on Metal3, and joins the two rows with one Metal4 wire. The block therefore does not test VBN joining by abutment, which the abutment check covers.

Rail current
------------

block/rails.tcl reads the routed block, the Metal5 straps and each cell's supply current, the larger of its tt and ss characterisation. It treats each rail as a uniform resistor line between straps, with each cell drawing its current at its placed centre from every rail it touches, and the cells of both rows on a shared rail. A stacked 2.40 µm segment may carry 2.77 mA, which keeps Metal1's 43 % share at half its 105 °C rating. The check prints every segment worst first and fails the build on a segment over the rating.

Link balance
------------

block/links.tcl gives, for every pair of nets ``name`` and ``name_N``, each leg's routed length, via count and capacitance. The capacitance is an estimate from the area and edge capacitance of the technology LEF on the drawn widths, without coupling. A link whose legs differ by more than 1.0 µm or by a via fails. While the pending list holds plan:check:link_balance, ``make links`` reports such a link and goes on; any other failure stops it.

Results
-------

The figures come from ``.ci/run`` on a fresh clone of commit 1d0d2dc on 2026-12-23, where cml_bias is the bandgap reference, 111.84 µm wide. The core is sized with each cell's width and its free site on each side, because global placement refused the padded cells at 103.6 % of the 0.80 density when the core was sized for the bare widths (a run of commit f538574).

The die is 235.20 µm by 75.60 µm with a core of 221.76 µm by 37.80 µm at 77.2 % utilisation. signoff's routed check passed: the block uses both cells as now drawn, the kit's KLayout decks find no violation, and LVS matches 102 devices. ``make block`` took 4.3 s on the clone of commit 5bfb34e.

The rail-current check passed on 20 segments of three rails and the straps. Each cell draws the larger of its two corners' currents, 0.859 mA for cml_buf and 1.518 mA for cml_bias, both at tt.

.. list-table::
   :header-rows: 1

   * - Rail
     - Segment
     - Current
     - Margin to 2.77 mA
   * - VCC at 37.80 µm, shared by both rows
     - 156.72 µm to 196.72 µm
     - 1.807 mA
     - 0.963 mA
   * - VCC at 37.80 µm
     - 6.72 µm to 36.72 µm
     - 1.718 mA
     - 1.052 mA
   * - VEE at 18.90 µm
     - 136.72 µm to 176.72 µm
     - 1.360 mA
     - 1.410 mA

The link report found 4 of 13 links within 1.0 µm and the same via count, and 9 outside:

.. list-table::
   :header-rows: 1

   * - Link
     - Legs
     - Difference
   * - link5
     - 17.34 µm with 4 vias, 17.34 µm with 6 vias
     - 2 vias
   * - link6
     - 23.10 µm with 4 vias, 23.10 µm with 2 vias
     - 2 vias
   * - link3
     - 26.40 µm with 4 vias, 23.10 µm with 2 vias
     - 3.30 µm and 2 vias
   * - link4
     - 39.00 µm with 6 vias, 43.20 µm with 4 vias
     - 4.20 µm and 2 vias
   * - link7
     - 33.24 µm, 35.76 µm, 4 vias each
     - 2.52 µm
   * - link2
     - 24.12 µm, 22.62 µm, 4 vias each
     - 1.50 µm
   * - link11
     - 44.94 µm, 43.68 µm, 4 vias each
     - 1.26 µm
   * - A (block input)
     - 136.32 µm, 143.88 µm
     - 7.56 µm
   * - Y (block output)
     - 89.52 µm with 1 via, 83.52 µm with 3 vias
     - 6.00 µm and 2 vias

The two port links differ because the pin placer puts A and A_N, and Y and Y_N, apart on the die edge. The others are the router's choices for legs that start and end at equal offsets. These links stay pending as plan:check:link_balance. The worst capacitance difference between the legs of a cell-to-cell link was 0.38 fF (link4). The wide cml_bias now splits the chain, so link1 (100.3 µm) and link9 (81.2 µm) are long, and both are balanced.

A first drawing of cml_buf put Y and Y_N 2.88 µm apart against 6.72 µm for A and A_N, and in a run of the working tree before commit 5bfb34e every link differed by 2.04 µm to 7.56 µm. The output pins now share the input pins' tracks (Cell template, Signal pins).
