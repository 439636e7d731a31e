Cell template
=============

Every weft-cml cell is a row cell on one differential template. The template fixes the site, the height, the rails, the bias rail, the pin grid and the keep-outs at the side edges, so that any two cells abut in either orientation and a row can be placed and routed by OpenROAD. The constants live in gen/template.tcl, which the generator and every layout script read.

Site and rows
-------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ``weft_cml``, CLASS CORE, SYMMETRY X, 0.48 µm wide (lef/weft_cml_site.lef)
   * - Cell height
     - 18.90 µm, five kit rows of 3.78 µm and 45 Metal1 tracks of 0.42 µm
   * - Horizontal pitch
     - 0.48 µm, the Metal2 track pitch of the kit's technology LEF. Every cell width is a multiple.
   * - Cell origin
     - the lower left corner of the cell box. The rails reach 1.20 µm beyond the top and bottom edges.

Rows are flipped about the x axis in turn, so two rows share the rail on their common edge.

Rails
-----

.. list-table::
   :header-rows: 1

   * - Rail
     - Layers
     - Width
     - Position
   * - VCC
     - Metal1 and Metal3, stacked
     - 2.40 µm
     - centred on the top edge (17.70 µm to 20.10 µm)
   * - VEE
     - Metal1 and Metal3, stacked, over a continuous ptap1 strip
     - 2.40 µm
     - centred on the bottom edge (-1.20 µm to 1.20 µm)
   * - VBN
     - Metal2
     - 0.48 µm
     - centred 2.64 µm above the bottom edge, over the full cell width

Each rail runs the full width of the cell, from one side edge to the other, and each is labelled as a pin in the cell and in its LEF. tests/test_lef.py holds every cell's VBN pin to a Metal2 shape from x = 0 to the cell's width between 2.40 µm and 2.88 µm, and fails a rail that stops 0.01 µm short of either edge. A VBN rail cut 0.30 µm short passes signoff's lef and abutment checks, and under a VBN stripe a block's LVS as well (design review R8), so this test is the one that holds the rail.

The rails of abutting cells join edge to edge, and the fill cells carry them across any gap in a row. In a block, VBN is a special net like VCC and VEE and is not routed as a signal. The block's power-grid step draws a 0.48 µm Metal2 stripe over each row's VBN rail and a Metal4 stripe that joins the rows, with Via2 and Via3 between them. A detailed router cannot complete VBN as a signal between abutting cells. It takes two pins that touch as joined, but its closing check joins a pin only to wires and vias that land in it, and it stops with DRT-0206 (design review R7). One cml_bias drives the VBN grid of a block.

Rail current
~~~~~~~~~~~~

Metal1 (0.135 Ω/sq) and Metal3 (0.103 Ω/sq in the kit's technology LEF) share a stacked rail's current by conductance, so Metal1 carries 43 % of it. The process specification rates Metal1 at 1 mA per µm of width and Metal3 at 2 mA per µm at 105 °C, and the library uses half of each rating because it runs to 125 °C. A 2.40 µm Metal1 strip may therefore carry 1.2 mA, and a stacked segment carries at most 2.77 mA, of which Metal3 takes 1.57 mA against its 2.4 mA. Flipped rows share a rail, so a segment carries the current of the cells of both rows.

Signal pins
-----------

Signal pins are vertical Metal2 strips, 0.24 µm wide, centred on multiples of 0.48 µm from the left edge and never on an edge. They lie in the pin band, from 3.09 µm (above the bias rail) up to 17.64 µm, which is 0.21 µm below the lowest Metal2 of the VCC via stacks (the 0.40 µm pads from 17.85 µm to 18.25 µm). The band first ended at 17.70 µm, 0.15 µm below those pads, which leaves a router no room for the Metal2 space at the end of a pin.

The true pin of every pair lies left of its complement (A left of A_N, Y left of Y_N), and the two pins lie at mirrored offsets about the cell's centre line and have the same length. A link between two cells of the same orientation is then two parallel routes of nearly equal length. The output pair of a cell has the spacing of its input pair, on the same tracks, so that the two routes of a link between cells of one orientation have the same length. A first drawing put Y and Y_N 2.88 µm apart against 6.72 µm for A and A_N, and the link report of the routed block then found every link's legs 3.84 µm apart. In cml_buf the collector of the right-hand transistor is Y, so the output legs cross the cell. Each leg is a Metal2 wire, 0.20 µm wide and 5.84 µm long, from one Via1 on its collector's Metal1 bar, 0.50 µm in from its transistor's centre, to the near edge of its own pin: Y at 6.24 µm is reached at 14.00 µm and Y_N at 12.96 µm at 15.00 µm. The two legs are mirror images, and each touches only its own pin, so no Metal3 lies in the pin band. The crossing was first drawn on Metal3 at two heights over the pins, which broke the pin-access rule below.

Pin access
~~~~~~~~~~

The two pins of a pair must offer a router the same access, or the two legs of a link take different routes. A pin column is the x-range of a pin's Metal2 strip over the height of the pin band. Two rules hold for every pair:

* An input pin's column is free of Metal2 and Metal3 from the pin down to the lower edge of the pin band, and an output pin's column from the pin up to its upper edge. Links leave by these sides.
* Any Metal2 or Metal3 shape that crosses one column of a pair crosses the other column over the same heights. The pin itself and the Metal2 of its own wiring that touches it are not counted.

tests/test_lef.py reads both rules off each cell's LEF, where the rest of each net's wiring is an obstruction. In the drawing of commit c48d445, cml_buf broke both. Its 1.40 µm Metal2 tail drain bus crossed both input columns below the pins, the emitter node's Metal2 jog crossed only A_N's column, and the Metal3 output crossings lay over Y's column at 13.50 µm and over Y_N's at 14.50 µm. In a routed chain block the two legs of a link left their pins in opposite directions and differed by 1.3 µm to 1.9 µm (design review R9).

Every cell declares SYMMETRY X only in its LEF, so a placer never mirrors a cell about its vertical axis and crosses a link. The site declares SYMMETRY X as well.

A routed block makes its tracks from the routing layers of the kit's technology LEF, which puts Metal2 at the 0.48 µm pitch of the pins. The track file of the flow scripts' platform sets Metal2 at 0.42 µm, which leaves the pins off track, and a first route with it stopped with DRT-0206 on VBN (design review R2). The chain block routes with the technology LEF's tracks (Routed block).

In the LEF view, each pin is exactly its labelled shapes: the Metal2 strip of a signal pin, the Metal2 bias rail, and the Metal1 and Metal3 of a supply rail. Magic writes it with ``lef write -pinonly``, so the rest of each net's wiring inside the cell is an obstruction and no poly or Metal1 of a device reaches a pin. The kit's technology LEF leaves USEMINSPACING OBS on, so a router spaces its wires from an obstruction as from a minimum-width wire, while M2.e asks 0.24 µm beside a Metal2 shape wider than 0.39 µm. The layout library therefore writes every Metal2 obstruction wider than 0.39 µm under its own ``LAYER Metal2 DESIGNRULEWIDTH w``, with w its width.

Wells and substrate
-------------------

VEE is the substrate. The ptap1 strip under the VEE rail runs the full width of every cell, 0.78 µm of p+ Activ centred on the bottom edge. Its pSD crosses each side edge by 0.03 µm to merge with the neighbour's, as the rails do. Its contacts sit in one row centred 0.21 µm above the edge and keep 0.30 µm from the side edges. The first abutment run placed them on the edge itself, and flipped rows that met at other x positions then failed Cnt.b and the CntB rules, so the row was moved inside the cell.

The Metal1 and Metal3 halves of each rail are joined by Via1 and Via2 stacks on a 0.96 µm pitch, 0.85 µm inside the cell edge, where a flipped row cannot meet them.

Each npn13G2 keeps the substrate ring of its device cell, and the ring is tied to VEE on Metal1 through contacts on three of its sides. The side towards the loads is left bare for the collector wire. No point of Activ is farther than 10 µm from a ptap1.

Side edges
----------

Every layer keeps at least half its own spacing from the side edges. The rules between two layers that the half-spacing rule does not cover are kept by these keep-outs, measured inwards from the side edge:

.. list-table::
   :header-rows: 1

   * - Layer
     - Keep-out
     - Rule
   * - pSD (not the ptap1 strip)
     - 0.21 µm
     - pSD.j asks 0.30 µm between cells
   * - TRANS of an npn13G2
     - 1.11 µm
     - npnG2.d asks 1.21 µm from TRANS to N+ Activ, and a neighbour's Activ may come within 0.105 µm of the edge

The plan gave 0.61 µm for TRANS, which holds only where the neighbour keeps its N+ Activ 0.60 µm from the edge. The template lets Activ come within half its spacing of the edge, so the keep-out is 1.11 µm. It never binds with the kit's npn13G2, whose pSD ring reaches 0.90 µm past TRANS, so the pSD keep-out alone puts TRANS at least 1.11 µm in.

The abutment check of signoff places every pair of cells side by side in every flip, in rows that share their rails, and runs the kit's maximal deck (sg13g2_maximal.drc, flat) on the array. In the CI run that the Flow and CI time note names, its log (build/signoff/weft_cml/abutment/extra.log) lists pSD.b, pSD.j, EXTB.a to EXTB.c, the npnG2.d rules and the Rppd rules, each with 0 errors, so the rules between layers that reach across a cell edge are run. No own check stands in for them. The per-cell drc check runs the same decks on each cell alone.

Current in device wiring
------------------------

Wires and contacts are sized for half the 105 °C ratings of the process specification: 0.5 mA per µm of Metal1, 1 mA per µm of Metal2 to Metal5, 0.15 mA per contact and 0.2 mA per via. An rppd carries its current through one row of head contacts, so its width is set by the contact count as well as by its body:

    n = ceil(I / 0.15 mA),  w = n · 0.34 µm - 0.04 µm

which is n contacts of 0.16 µm at 0.18 µm spacing with 0.07 µm of enclosure at each side. The generator writes the count into build/size/CELL.tcl, and the layout script stops if Magic's rppd head holds fewer.

Cells on the template
---------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Sites
     - rppd heads
     - Closest TRANS to a side edge
   * - cml_bias
     - 111.84 µm
     - 233
     - RREF: 6 contacts for 0.70 mA; R1, RC1, RC2, RX: 6 contacts each for 0.15 mA or less; RL1, RF: 3 contacts each for 0.33 mA or less; RB, RV: 1 contact each for 0.06 mA or less
     - 1.27 µm
   * - cml_buf
     - 19.20 µm
     - 40
     - RL1, RL2, RD: 7 contacts each for 1.0 mA
     - 4.25 µm

The contact counts and TRANS distances of cml_buf were read with KLayout from build/gds/CELL.gds, and the widths from the LEF views, of commit 0a56d30. Its CI run passed drc, abutment (10 side-by-side junctions in 6 rows), lvs, pex, lef and original. The cml_bias row gives the bandgap reference of commit f538574: its contact counts are those of its size file, which the layout script checks against Magic's rppd heads, and its TRANS distance was measured on its layout while it was drawn. The redrawn cml_bias, with the follower and the loop pair on B and VBN behind RV, keeps the width of 233 sites, because the row of 19 npn13G2 sets it.

cml_bias holds all 19 npn13G2 in one row under VCC, sharing ring sides: QX, QL1, QL2, QS1 and QS2 on the left, the core in the middle (QDUM1, four Q1, Q2, four Q1, QDUM2, mirrored about Q2), and QF, QST and QD on the right. QD, QS1 and QS2, whose collectors are VCC, stand upright and run their collectors into the rail. QL1, QL2, QF and QST stand upright too. The collectors of QL2, QF and QST rise onto B, and QL1's drops to RL1. The core, the dummies and QX stand upside down, so that their collectors face a channel of Metal2 tracks under the row (C1, C2, D, O1 and T), and their rings are tied on three sides. The base line B runs on Metal2 over their base cuts, 1.40 µm wide from QF to QD, where it also carries the collector currents of QF and QST into QD's emitter, and P on Metal2 inside the rings. Below the channel lie MT, RX and RL1 on the left, the gate capacitor MV under the core, and MM with RREF and R1 on the right. RB, RV and RF share the bottom line beside the VEE rail, joined at F on Metal3, and a Metal1 plate joins MV's gate bar to the VBN rail. RC1 and RC2 stand end to end in one line, mirrored about the QS pair, because the height leaves no room for two 2 µm bodies side by side. Every internal net is labelled, so the extracted netlist keeps the schematic's names. The row needs 233 sites, and 232 would break the pSD keep-out at a side edge.

Current paths
~~~~~~~~~~~~~

cml_buf carries its tail current and cml_bias its master's 1.0 mA. The table gives the narrowest drawn width, or the cut count, of each path that carries it, read with KLayout from build/gds/CELL.gds of the same commit, against the limits above. The npn13G2 ring tie, the VBN strap, the gate bars and the pin vias carry no DC current and are left out, and so does the wiring inside the kit's npn13G2 cell.

The cml_buf rows of the emitter bar, the drain bar, its vias and the drain run give what layout/cml_buf.tcl draws since cml_buf was redrawn for pin access. They are taken from the script and its layout log, not read off the GDS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Path
     - Layer
     - Drawn
     - Worst current
     - Limit
   * - cml_buf
     - collectors of Q1 and Q2 to RL1 and RL2
     - Metal1
     - 2.40 µm
     - 1.0 mA
     - 1.2 mA
   * - cml_buf
     - emitter bar from Q1 to RD's E head
     - Metal2
     - 1.555 µm
     - 1.0 mA
     - 1.55 mA
   * - cml_buf
     - tail drain bar across both input columns
     - Metal1
     - 2.00 µm
     - 1.0 mA
     - 1.0 mA
   * - cml_buf
     - each drain strip onto the drain bar, and the bar up to Metal2
     - Via1
     - 5 a strip, 12 at the rise
     - 0.05 mA a cut at a strip, 0.08 mA at the rise
     - 0.2 mA
   * - cml_buf
     - drain run from the rise to RD's T head
     - Metal2
     - 1.40 µm
     - 1.0 mA
     - 1.4 mA
   * - cml_buf
     - RD heads into Metal2
     - Via1
     - 10 a head
     - 0.10 mA a cut
     - 0.2 mA
   * - both
     - each rppd head
     - Cont
     - 7
     - 0.143 mA a cut
     - 0.15 mA
   * - both
     - each of the 4 drain strips of MT and MM
     - Metal1 and Metal2
     - 0.60 µm each
     - 0.25 mA
     - 0.30 mA on Metal1 alone
   * - both
     - each inner source strip of MT and MM
     - Metal1
     - 0.60 µm
     - 0.25 mA
     - 0.30 mA
   * - cml_bias
     - QD's emitter to RREF
     - Metal3, and each cut layer on the way
     - 1.00 µm, 4 cuts
     - 0.70 mA
     - 1.0 mA, 0.8 mA
   * - cml_bias
     - RREF's D head into Metal2
     - Via1
     - 4 cuts
     - 0.70 mA
     - 0.8 mA
   * - cml_bias
     - drain bus of MM
     - Metal2
     - 1.00 µm
     - 1.0 mA
     - 1.0 mA
   * - cml_bias
     - paths of 0.2 mA to 0.33 mA (loop pair, follower, RF)
     - Metal1, and each cut layer
     - 0.80 µm on RF, 2 cuts
     - 0.33 mA
     - 0.4 mA
   * - cml_bias
     - collectors of QF and QST onto B
     - Metal1, Via1
     - 1.85 µm, 12 cuts each
     - 0.35 mA
     - 0.9 mA, 2.4 mA
   * - cml_bias
     - B from QF to QD's emitter
     - Metal2
     - 1.40 µm
     - 1.2 mA
     - 1.4 mA

The cml_bias rows are the widths and cut counts that layout/cml_bias.tcl draws, against the currents of the schematic at tt.

Since commit 34d4111 the generator sizes cml_buf from its delay model, at a tail current of 0.816 mA at tt. Its width and pin tracks are unchanged. Magic's layout log of a build of that commit reports 6 contacts in each head of RL1, RL2 and RD (0.136 mA a contact) and a tail of eight 1.92 µm fingers with four drain strips (0.20 mA a strip). The load body keeps its upper end and reaches 0.13 µm further down, the pair sits 0.13 µm lower beneath it, and RD grows 0.28 µm upwards from a fixed lower end. The paths above carry at most 0.869 mA in cml_buf since commit f538574, within the same limits. From that commit RD is 6.79 µm long for its drop of 0.793 V and grows upwards from the same lower end, and cml_buf passes drc, abutment and lvs in the CI run of commit 1d0d2dc.

Fill cells
----------

The fill cells cml_fill_1, cml_fill_2, cml_fill_4 and cml_fill_8 close the gaps that a placer leaves in a row. Each carries what weft::rails draws in every cell and nothing more: the VCC and VEE rails on Metal1 and Metal3, the ptap1 strip under VEE and the VBN rail on Metal2, all from one side edge to the other. A row therefore keeps its rails, its substrate strip and its bias rail continuous through any gap that the fill cells close. The cells hold no devices, so the generator neither sizes nor characterises them, and each schematic holds only the ports VBN, VCC and VEE.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width
     - Via stacks in each rail
     - ptap1 contacts
   * - cml_fill_1
     - 1
     - 0.48 µm
     - none
     - 1
   * - cml_fill_2
     - 2
     - 0.96 µm
     - none
     - 1
   * - cml_fill_4
     - 4
     - 1.92 µm
     - 1
     - 4
   * - cml_fill_8
     - 8
     - 3.84 µm
     - 3
     - 10

The Via1 and Via2 stacks keep their margin of 0.72 µm from the side edges, so the cells of one and two sites have none. Their Metal1 and Metal3 rails join through the stacks of the cells beside them. The ptap1 contacts keep 0.30 µm from the side edges wherever the width allows it. cml_fill_1 has room for one contact only, which sits at its centre, 0.16 µm from each edge, so two abutting cml_fill_1 leave 0.32 µm between their contacts, against the 0.18 µm of Cnt.b.

The LEF views declare CLASS CORE SPACER and SYMMETRY X. In both Liberty corners each fill cell has its area from the LEF view, dont_use, no leakage, and VBN as an input whose capacitance is that of its rail, 0.0935 fF per µm of width, from a Magic extraction of the four cells in the working tree before commit f6ff6ab (the flow extracts only cml_bias and cml_buf). The Verilog model of each has the three ports and no behaviour.

signoff's drc check lays each fill cell between two cml_buf, and its abutment check lays every fill cell beside every other cell in every flip. With the fill cells in the library, the abutment array grows from 10 side-by-side junctions in 5 rows to 78 in 9 rows, and in three runs each of the working tree before commit f6ff6ab, on three cores, the check took 14 s to 15 s instead of 11 s to 12 s.
