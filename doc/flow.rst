Flow and CI time
================

CI runs ``bash .ci/run`` on a fresh clone. It installs pytest, checks that the flow's tools are on the path, and runs ``make check``, which builds every listed cell, runs the pytest tests and then runs ``signoff run signoff/weft_cml.toml`` whole. It prints signoff/pending however the run ends, and it fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR.

Measured time
-------------

The times below were measured on a fresh clone of commit d488cff on 2026-12-22, on a machine with 8 cores. The whole ``.ci/run``, with CI=true and an empty HOME, took 7 min 11 s and ended in SIGNOFF OPEN. After ``rm -rf build``, each step was then timed in turn on the same clone with ``make device``, ``make cells``, ``make extract``, ``make char``, ``make lib verilog``, ``make test`` and ``make signoff``. While ``make char`` ran there, a schematic run of the cml_buf bench shared the machine, so it was timed again alone after ``rm -rf build/char``, and that time is given. The install time is that of commit 0a56d30, where pytest was installed by itself. Steps that the plan budgets and that are not built yet have no measured time.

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
     - 68 s
     - by cell and corner
   * - Layout QA
     - 1 min
     - not built yet
     - by cell
   * - Block place, route and GDS
     - 5 min
     - not built yet
     - no
   * - pytest
     - 2 min
     - 48 s
     - by test file
   * - ``signoff run``, whole
     - 24 min
     - 4 min 45 s
     - signoff's own
   * - Total
     - 60 min
     - 7 min 11 s
     -

In the whole signoff run of ``.ci/run``, the spec check took 190 s, logic 154 s and arcs 120 s, side by side, and the faults check 104 s. signoff ran each of the two benches 10 times, at each corner the four points of the supply and temperature sweep and the corner's own point. The cml_buf bench holds five delay chains and a replica besides its cell under test, and it runs all of them at every point, although only the corner runs judge the timing rows. The faults check builds the patched cells with ``make cell-views && make cells`` and runs the cml_buf bench at the eight points of cml_buf_mos. Run alone, the cml_buf characterisation took 57.5 s at tt and 58.6 s at ss, and cml_bias 0.2 s at each corner (Characterisation, Run time). ``make device`` took 4.4 s to 6.4 s on the clone of commit 34d4111.

Rebuilt views
-------------

The committed views in cells/ and lef/ are compared with the ones just built under build/. In a scratch clone of commit 0a56d30, the SIZE line of the committed lef/cml_buf.lef was changed from 19.200 to 19.680 µm, and ``signoff run signoff/weft_cml.toml --only rebuilt`` then ended in SIGNOFF FAIL with ``fail lef/cml_buf.lef: differs from build/lef/cml_buf.lef``. The unchanged clone passes all 7 rebuilt items.
