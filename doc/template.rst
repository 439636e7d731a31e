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

Each rail runs the full width of the cell, and each is labelled as a pin in the cell and in its LEF. The rails are joined by abutment, and a row has one cml_bias, which drives VBN for the cells that abut it.

Rail current
~~~~~~~~~~~~

Metal1 (0.135 Ω/sq) and Metal3 (0.103 Ω/sq in the kit's technology LEF) share a stacked rail's current by conductance, so Metal1 carries 43 % of it. The process specification rates Metal1 at 1 mA per µm of width and Metal3 at 2 mA per µm at 105 °C, and the library uses half of each rating because it runs to 125 °C. A 2.40 µm Metal1 strip may therefore carry 1.2 mA, and a stacked segment carries at most 2.77 mA, of which Metal3 takes 1.57 mA against its 2.4 mA. Flipped rows share a rail, so a segment carries the current of the cells of both rows.

Signal pins
-----------

Signal pins are vertical Metal2 strips, 0.24 µm wide, centred on multiples of 0.48 µm from the left edge and never on an edge. They lie between the bias rail and the VCC rail, from 3.09 µm up to 17.70 µm. The two pins of a differential pair (A and A_N, Y and Y_N) lie at mirrored offsets about the pair's centre line and have the same length, so both legs see the same routing.

Wells and substrate
-------------------

VEE is the substrate. The ptap1 strip under the VEE rail runs the full width of every cell. Each npn13G2 keeps the substrate ring of its device cell, and the ring is tied to VEE on Metal1. No point of Activ is farther than 10 µm from a ptap1.

Current in device wiring
------------------------

Wires and contacts are sized for half the 105 °C ratings of the process specification: 0.5 mA per µm of Metal1, 1 mA per µm of Metal2 to Metal5, 0.15 mA per contact and 0.2 mA per via. An rppd carries its current through one row of head contacts, so its width is set by the contact count as well as by its body:

    n = ceil(I / 0.15 mA),  w = n · 0.34 µm - 0.04 µm

which is n contacts of 0.16 µm at 0.18 µm spacing with 0.07 µm of enclosure at each side. The generator writes the count into build/size/CELL.tcl.
