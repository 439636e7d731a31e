Flow and CI time
================

CI runs ``bash .ci/run`` on a fresh clone. It installs pytest, checks that the flow's tools are on the path, and runs ``make check``, which builds every listed cell, runs the pytest tests and then runs ``signoff run signoff/weft_cml.toml`` whole. It prints signoff/pending however the run ends, and it fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR.

Measured time
-------------

The times below were measured on fresh clones on 2026-12-22 and 2026-12-23, on a machine with 8 cores, with CI=true and an empty HOME. The whole ``.ci/run`` of commit 1d0d2dc took 16 min 30 s and ended in SIGNOFF OPEN, against 4 min 52 s for commit 5bfb34e before the bandgap reference. On the clone of commit 5bfb34e, ``make block``, ``make char`` (after ``rm -rf build/char``) and ``make rails links`` were then timed on their own. The other steps were timed in turn after ``rm -rf build`` on the clone of commit d488cff, whose whole ``.ci/run`` took 7 min 11 s. The install time is that of commit 0a56d30, where pytest was installed by itself. Steps that the plan budgets and that are not built yet have no measured time.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget
     - Measured
     - Parallel
   * - Install packages (pytest)
     - 2 min
     - 1.2 s
     - no
   * - Device table, tt and ss (``make device``)
     - 2 min
     - 5.2 s
     - by corner
   * - Size, schematic, netlist, layout and LEF of cml_bias and cml_buf (``make cells``)
     - 3 min
     - 0.8 s
     - by cell
   * - ``signoff extract`` of every cell (``make extract``)
     - 1 min
     - 1.1 s
     - by cell
   * - Follower fit and pick check
     - 6 min
     - not built yet
     - by layout
   * - Characterisation at tt and ss (``make char``), Liberty and Verilog
     - 10 min
     - 67 s
     - by cell and corner
   * - Layout QA
     - 1 min
     - not built yet
     - by cell
   * - Block place, route and GDS (``make block``), rail and link checks (``make rails links``)
     - 5 min
     - 4.3 s and 0.3 s
     - no
   * - pytest
     - 2 min
     - 1 min 58 s (1d0d2dc)
     - by test file
   * - ``signoff run``, whole
     - 24 min
     - not timed on its own for 1d0d2dc; 4 min 45 s (d488cff)
     - signoff's own
   * - Total
     - 60 min
     - 16 min 30 s (1d0d2dc)
     -

In the whole signoff run of ``.ci/run`` on the clone of commit 1d0d2dc, the spec check took 446 s, logic 242 s and arcs 177 s, side by side, the faults check 268 s, and routed 41 s (on the clone of commit 5bfb34e, 133 s, 85 s, 60 s, 71 s and 5 s). The spec and faults checks grew most, because each run of the cml_buf bench now solves its operating point at full VCC with three bandgap references in it, and then runs the power-up deck as well, about 3 minutes a run at 125 °C. On the clone of commit d488cff, spec took 190 s, logic 154 s and arcs 120 s. signoff runs each of the two benches 10 times, at each corner the four points of the supply and temperature sweep and the corner's own point. The cml_buf bench holds five delay chains and a replica besides its cell under test, and it runs all of them at every point, although only the corner runs judge the timing rows. The faults check builds the patched cells with ``make cell-views && make cells`` and runs the cml_buf bench at the eight points of cml_buf_mos. ``make device`` took 4.4 s to 6.4 s on the clone of commit 34d4111.

Rebuilt views
-------------

The committed views in cells/ and lef/ are compared with the ones just built under build/. In a scratch clone of commit 0a56d30, the SIZE line of the committed lef/cml_buf.lef was changed from 19.200 to 19.680 µm, and ``signoff run signoff/weft_cml.toml --only rebuilt`` then ended in SIGNOFF FAIL with ``fail lef/cml_buf.lef: differs from build/lef/cml_buf.lef``. The unchanged clone passes all 7 rebuilt items.
