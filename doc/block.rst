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

The figures come from ``.ci/run`` on a fresh clone of commit 5bfb34e on 2026-12-22.

``make block`` took 4.3 s on that clone, and signoff's routed check passed: the block uses both cells as now drawn, the kit's KLayout decks find no violation, and LVS matches 75 devices.

The rail-current check passed on 15 segments of three rails and eight straps. Each cell draws the larger of its two corners' currents, 0.860 mA for cml_buf and 0.999 mA for cml_bias, both at tt.

.. list-table::
   :header-rows: 1

   * - Rail
     - Segment
     - Current
     - Margin to 2.77 mA
   * - VCC at 37.80 µm, shared by both rows
     - 116.72 µm to 156.72 µm
     - 2.209 mA
     - 0.561 mA
   * - VCC at 37.80 µm
     - 36.72 µm to 76.72 µm
     - 2.058 mA
     - 0.713 mA
   * - VEE at 56.70 µm
     - 16.72 µm to 56.72 µm
     - 1.221 mA
     - 1.549 mA

The link report found 7 of 13 links within 1.0 µm and the same via count, and 6 outside:

.. list-table::
   :header-rows: 1

   * - Link
     - Legs
     - Difference
   * - link3
     - 16.86 µm with 6 vias, 16.86 µm with 4 vias
     - 2 vias
   * - link9
     - 23.10 µm with 4 vias, 23.10 µm with 2 vias
     - 2 vias
   * - link8
     - 25.44 µm, 23.10 µm, 2 vias each
     - 2.34 µm
   * - link7
     - 22.68 µm, 23.94 µm, 4 vias each
     - 1.26 µm
   * - A (block input)
     - 26.16 µm, 34.14 µm
     - 7.98 µm
   * - Y (block output)
     - 32.64 µm, 25.92 µm
     - 6.72 µm

The two port links differ because the pin placer puts A and A_N, and Y and Y_N, apart on the die edge. The others are the router's choices for legs that start and end at equal offsets. These links stay pending as plan:check:link_balance. The worst capacitance difference between the legs of a cell-to-cell link was 0.22 fF (link8).

A first drawing of cml_buf put Y and Y_N 2.88 µm apart against 6.72 µm for A and A_N, and in a run of the working tree before commit 5bfb34e every link differed by 2.04 µm to 7.56 µm. The output pins now share the input pins' tracks (Cell template, Signal pins).
