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
     - 176.64 µm by 37.80 µm at (6.72 µm, 18.90 µm), die 190.08 µm by 75.60 µm
   * - Placement
     - the chain in netlist order, abutted: cml_bias and stage1 to stage3 left to right in the first row, stage4 to stage12 right to left in the second. The core is the wider row plus 8 spare sites, and every gap is filled with fill cells.
   * - Tracks
     - from each routing layer's pitch and offset in the kit's technology LEF (Metal2 and Metal4 at 0.48 µm)
   * - Followpins
     - VCC and VEE on Metal1 and on Metal3, 2.40 µm wide, over every row edge, joined by one row of Via1 and Via2
   * - Straps
     - vertical Metal5, 2.40 µm wide, VCC and VEE each every 40 µm, landing on the Metal3 followpins through 5 by 5 arrays of Via3 and Via4
   * - VBN
     - a special net: a 0.48 µm Metal2 stripe over each row's VBN rail (y = 21.54 µm and 54.06 µm), one 0.48 µm Metal4 stripe at x = 7.68 µm across both rows, and Via2 and Via3 where they cross
   * - Ports
     - A and A_N on Metal4 at the die's lower edge, straight below stage1's pins, and Y and Y_N at its upper edge, straight above stage12's pins
   * - Routing
     - global and detailed routing of every signal net on Metal3 and Metal4, with a fixed seed; the script stops on any DRC marker or unrouted net

The platform track file of the flow scripts puts Metal2 at 0.42 µm, which leaves the 0.48 µm pins off track, so the block makes its own tracks. pdngen draws stripes in a layer's preferred direction only, so the script turns Metal5 vertical and Metal2 horizontal while it runs and back before routing.

VBN is not routed as a signal. With the cells abutted, the detailed router took the VBN rails of two abutting cells as joined and left them without a wire, and its closing check then stopped with DRT-0206 (design review R7). The script makes VBN a secondary power net of the voltage domain, so pdngen draws its stripes over the rails, and runs pdngen with ``-skip_trim``, since VBN has no block pin and pdngen would otherwise remove its stripes as floating. The script stops if the Metal2 stripes do not lie over the rows' VBN rails, if a fill cell size is not used, or if a cell is placed other than R0 or MX.

Signals use Metal3 and Metal4 only, so every leg reaches its Metal2 pin through one Via2. Each block port sits on Metal4 over its pin's column, so both legs of a port pair take the same route.

Rail current
------------

block/rails.tcl reads the routed block, the Metal5 straps and each cell's supply current, the larger of its tt and ss characterisation. Fill cells (CLASS CORE SPACER) draw nothing. It treats each rail as a uniform resistor line between straps, with each cell drawing its current at its placed centre from every rail it touches, and the cells of both rows on a shared rail. A stacked 2.40 µm segment may carry 2.77 mA, which keeps Metal1's 43 % share at half its 105 °C rating. The check prints every segment worst first and fails the build on a segment over the rating.

Link balance
------------

block/links.tcl gives, for every pair of nets ``name`` and ``name_N``, each leg's routed length, via count and capacitance. The capacitance is an estimate from the area and edge capacitance of the technology LEF on the drawn widths, without coupling. A link whose legs differ by more than 1.0 µm or by a via fails. While the pending list holds plan:check:link_balance, ``make links`` reports such a link and goes on; any other failure stops it.

Results
-------

The figures come from ``.ci/run`` on a fresh clone of commit 1b0e697. The chain's 13 cells fill 96.9 % of the core, and five fill cells (one each of 1, 2 and 4 sites and two of 8) close the gaps at the row ends. Detailed routing left no marker. signoff's routed check passed: the block uses all six cells as now drawn, the kit's KLayout decks find no violation, and LVS matches 103 devices. ``make block`` took 1.9 s in the working tree of that commit.

The rail-current check passed on 16 segments. Each cell draws the larger of its two corners' currents, 0.853 mA for cml_buf and 1.507 mA for cml_bias, both at tt. With the cells abutted, five cml_buf sit on each 40 µm of the shared VCC rail, so the worst segment carries more than in the padded block of earlier runs (1.807 mA).

.. list-table::
   :header-rows: 1

   * - Rail
     - Segment
     - Current
     - Margin to 2.77 mA
   * - VCC at 37.80 µm, shared by both rows
     - 56.72 µm to 96.72 µm
     - 2.502 mA
     - 0.268 mA
   * - VCC at 37.80 µm, shared by both rows
     - 136.72 µm to 176.72 µm
     - 2.034 mA
     - 0.736 mA
   * - VEE at 56.70 µm
     - 150.05 µm to 183.36 µm
     - 1.706 mA
     - 1.064 mA

The link report found 10 of 13 links within 1.0 µm and the same via count, the two port links among them, whose legs are equal. Three links differ by two vias:

.. list-table::
   :header-rows: 1

   * - Link
     - Legs
     - Difference
   * - link5
     - 24.36 µm with 4 vias, 21.72 µm with 2 vias
     - 2.64 µm and 2 vias
   * - link7
     - 21.72 µm with 2 vias, 22.98 µm with 4 vias
     - 1.26 µm and 2 vias
   * - link10
     - 21.72 µm with 2 vias, 22.98 µm with 4 vias
     - 1.26 µm and 2 vias

In each of the three, one leg stays on Metal3 and reaches the pin's other height by wrong-way Metal3 jogs, while the other climbs to Metal4. These links stay pending as plan:check:link_balance. The other cell-to-cell links differ by 0.42 µm to 0.84 µm. Before cml_buf was redrawn to the pin-access rule, the same abutted block gave 7 of 13 in a run of the working tree before commit 1b0e697, with fill views of the same size that were not committed (Cell template, Pin access).
