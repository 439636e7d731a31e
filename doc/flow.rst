Flow and CI time
================

CI runs ``bash .ci/run`` on a fresh clone. It installs pytest, checks that the flow's tools are on the path, and runs ``make check``, which builds every listed cell, runs the pytest tests and then runs ``signoff run signoff/weft_cml.toml`` whole. It prints signoff/pending however the run ends, and it fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR.

Measured time
-------------

The times below were measured on a fresh clone of commit 34d4111 on 2026-12-22, on a machine with 8 cores. The whole ``.ci/run``, with CI=true and an empty HOME, took 113 s and ended in SIGNOFF OPEN. After ``rm -rf build``, each step was then timed in turn on the same clone with ``make device``, ``make all``, ``make test``, ``make signoff`` and ``make extract``. ``make device`` took 4.4 s there, and 5.6 s and 6.4 s in two more runs from an empty build/device on the same clone. The install time is that of commit 0a56d30, where pytest was installed by itself. Steps that the plan budgets and that are not built yet have no measured time.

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
     - 4.4 s to 6.4 s
     - by corner
   * - Size, schematic, netlist, layout and LEF of cml_bias and cml_buf
     - 3 min
     - 0.8 s
     - by cell
   * - ``signoff extract`` of every cell (``make extract``, not yet in CI)
     - 1 min
     - 0.9 s
     - by cell
   * - Follower fit and pick check
     - 6 min
     - not built yet
     - by layout
   * - Characterisation at tt and ss
     - 10 min
     - not built yet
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
     - 2.9 s
     - by test file
   * - ``signoff run``, whole
     - 24 min
     - 72 s
     - signoff's own
   * - Total
     - 60 min
     - 113 s
     -

In the whole signoff run of ``.ci/run``, the spec and logic checks ran side by side and each reported 65 s. signoff ran each of the two benches 10 times, at each corner the four points of the supply and temperature sweep and the corner's own point. The faults check took 35 s, abutment 9 s and drc 6 s, and every other check took 1 s or less. The spec check took 55 s at commit 16cae85. The cml_buf bench now also holds the delay chain of five more cml_buf, and the faults check now builds the device table of its patched copy as well.

Rebuilt views
-------------

The committed views in cells/ and lef/ are compared with the ones just built under build/. In a scratch clone of commit 0a56d30, the SIZE line of the committed lef/cml_buf.lef was changed from 19.200 to 19.680 µm, and ``signoff run signoff/weft_cml.toml --only rebuilt`` then ended in SIGNOFF FAIL with ``fail lef/cml_buf.lef: differs from build/lef/cml_buf.lef``. The unchanged clone passes all 7 rebuilt items.
