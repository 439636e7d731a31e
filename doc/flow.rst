Flow and CI time
================

CI runs ``bash .ci/run`` on a fresh clone. It installs pytest, checks that the flow's tools are on the path, and runs ``make check``, which builds every listed cell, runs the pytest tests and then runs ``signoff run signoff/weft_cml.toml`` whole. It prints signoff/pending however the run ends, and it fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR.

Measured time
-------------

The whole ``.ci/run`` of commit 1dfed60 was timed on fresh clones on 2026-12-23, with CI=true and an empty HOME, on a machine with 8 cores, once on all of them and once pinned to two with ``taskset -c 0,1 bash .ci/run``. Both ended in SIGNOFF OPEN with 371 tests passed. The earlier steps were timed on their own on older clones, as the table names, on 8 cores. The install time is that of commit 0a56d30, where pytest was installed by itself. Steps that the plan budgets and that are not built yet have no measured time.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget
     - 8 cores
     - 2 cores
     - Parallel
   * - Install packages (pytest)
     - 2 min
     - 1.2 s (0a56d30)
     - not timed on its own
     - no
   * - Device table, tt and ss (``make device``)
     - 2 min
     - 5.2 s (d488cff)
     - not timed on its own
     - by corner
   * - Size, schematic, netlist, layout and LEF of cml_bias, cml_buf and the four fill cells (``make cells``)
     - 3 min
     - 0.8 s (d488cff)
     - not timed on its own
     - by cell
   * - ``signoff extract`` of every cell (``make extract``)
     - 1 min
     - 1.1 s (d488cff)
     - not timed on its own
     - by cell
   * - Follower fit and pick check
     - 6 min
     - not built yet
     - not built yet
     - by layout
   * - Characterisation at tt and ss (``make char``), Liberty and Verilog
     - 10 min
     - 89 s for ``make char`` in the working tree of 7058a72, with each edge its own transient
     - not timed on its own
     - by cell and corner
   * - Points check at tt and ss (``make points``)
     - not in the plan's budget
     - 138 s in the working tree of eacbdd7
     - not timed on its own
     - by corner
   * - Layout QA
     - 1 min
     - not built yet
     - not built yet
     - by cell
   * - Block place, route and GDS (``make block``), rail and link checks (``make rails links``)
     - 5 min
     - 1.9 s for ``make block`` in the working tree of 1b0e697, with the cells abutted and filled
     - not timed on its own
     - no
   * - pytest
     - 2 min
     - 92 s (1dfed60)
     - 90 s (1dfed60)
     - by test file
   * - ``signoff run``, whole
     - 24 min
     - not timed on its own
     - not timed on its own
     - signoff's own
   * - Total
     - 60 min
     - 10 min 53 s (1dfed60)
     - 24 min 45 s (1dfed60)
     -

In the whole signoff run of commit 1dfed60 the spec check took 274 s on 8 cores and 767 s on 2, the faults check 163 s and 501 s, logic 152 s and 495 s, arcs 123 s and 132 s, abutment 124 s and 156 s, routed 70 s and 195 s, and drc 6 s and 110 s. The abutment check now lays the four fill cells beside every cell in every flip (78 junctions), and its own time is longer when it shares the cores with spec, logic and arcs; it took 31 s in the 8-core run of commit 1b0e697. On 8 cores spec, logic and arcs run side by side. The spec check runs the cml_bias bench at the eight points of the sweep, each with four decks and 32 unit tails, about 20 s a point on one core, and the cml_buf bench, whose runs solve their operating point at full VCC with three bandgap references and then the power-up deck, about 3 minutes a run at 125 °C. signoff runs the cml_buf bench 10 times, at each corner the four points of the supply and temperature sweep and the corner's own point. The faults check builds the patched cells with ``make cell-views && make cells`` and runs the cml_buf bench at the eight points of cml_buf_mos. On 2 cores the run takes 2.3 times as long as on 8, within the 60 minutes, and past the 20 minutes that the plan asks of today's cells. The benches were not made cheaper here.

Rebuilt views
-------------

The committed views in cells/ and lef/ are compared with the ones just built under build/. In a scratch clone of commit 0a56d30, the SIZE line of the committed lef/cml_buf.lef was changed from 19.200 to 19.680 µm, and ``signoff run signoff/weft_cml.toml --only rebuilt`` then ended in SIGNOFF FAIL with ``fail lef/cml_buf.lef: differs from build/lef/cml_buf.lef``. The unchanged clone passes all 7 rebuilt items.
