Flow and CI time
================

CI runs ``bash .ci/run`` on a fresh clone. It installs pytest, checks that the flow's tools are on the path, and runs ``make check``, which builds every listed cell, checks the routed block's rails and links and the timing tables at their corners and cell centres, runs the pytest tests and then runs ``signoff run signoff/weft_cml.toml`` whole. It prints signoff/pending however the run ends, and it fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR.

Budget
------

CI must end within 60 minutes on a machine with 2 cores. The cells of today (cml_bias, cml_buf and the four fill cells) are allowed 20 minutes there, and each cell still to come about 4 minutes, for its bench, characterisation and signoff checks together.

Measured time
-------------

The whole ``.ci/run`` was timed on fresh clones on 2026-12-24, with CI=true and an empty HOME, on a machine with 8 cores: commit ce73527 on all of them, and commit 518c3d5, which changes only documents after it, pinned to two with ``taskset -c 0,1 bash .ci/run``. Both ended in SIGNOFF OPEN with 482 tests passed. The steps were timed on their own in two more fresh clones, running ``make`` on each step in turn: one of commit 518c3d5 pinned to two other cores (2 and 3, while the 2-core CI run held cores 0 and 1), and one of commit 3318805, whose points check gives the same reports, on all 8 cores with nothing else running. ``make char`` and ``make points`` run two jobs, one for each corner, so more cores do not shorten them.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
     - Parallel
   * - Device table, tt and ss (``make device``)
     - 7.1 s
     - 7.5 s
     - by corner
   * - Size, schematic, netlist, layout and LEF of every cell (``make cells``)
     - 1.9 s
     - 2.4 s
     - by cell
   * - ``signoff extract`` of every cell (``make extract``)
     - 1.6 s
     - 1.2 s
     - by cell
   * - Characterisation at tt and ss (``make char``)
     - 152.8 s
     - 163.8 s
     - by cell and corner
   * - Liberty and Verilog (``make lib verilog``)
     - 0.1 s
     - 0.1 s
     - no
   * - Block place, route and GDS (``make block``)
     - 2.5 s
     - 2.9 s
     - no
   * - Rail and link checks (``make rails links``)
     - 0.2 s
     - 0.2 s
     - no
   * - Points check at tt and ss (``make points``)
     - 271.5 s
     - 275.1 s
     - by corner
   * - pytest (``make test``)
     - 112.4 s
     - 114.1 s
     - no
   * - ``signoff run``, whole
     - 349.8 s
     - 800.7 s
     - signoff's own
   * - Whole ``.ci/run``
     - 15 min 34 s
     - 23 min 3 s
     -

The cells of today take 23 min 3 s on 2 cores, past their allowance of 20 minutes. The characteriser's centre probes and the points check at every cell centre added about 5 minutes to the 18 min 8 s of commit 6ac76e0, most of it in ``make points``, which simulates 29 points of each corner in place of 5.

The signoff checks of the 2-core CI run took the times below. The checks run side by side, so their times add up to more than the whole run. The 8-core figures come from the 8-core CI run.

.. list-table::
   :header-rows: 1

   * - Check
     - 8 cores
     - 2 cores
     - Cells that it simulates
   * - spec
     - 203 s
     - 540 s
     - the cml_buf bench at 10 points, the cml_bias bench at 8
   * - logic
     - 99 s
     - 302 s
     - cml_buf
   * - faults
     - 174 s
     - 260 s
     - one fault of cml_buf, at the 8 points of cml_buf_mos
   * - routed
     - 9 s
     - 54 s
     - the chain block
   * - drc
     - 9 s
     - 36 s
     - every cell
   * - arcs
     - 71 s
     - 57 s
     - cml_buf
   * - abutment
     - 30 s
     - 53 s
     - every cell beside every other, 78 junctions
   * - lock, lvs, pex, lef, original, liberty, rebuilt
     - under 4 s each
     - under 4 s each
     -

Cost of a cell
--------------

In the 2-core CI run of commit 6ac76e0, the cml_buf bench ran 1035 s and the cml_bias bench 457 s, summed over their runs, which signoff runs side by side. At that share, cml_buf takes about 375 s of the 540 s of spec and cml_bias about 165 s. With logic (302 s), faults (260 s), arcs (57 s), its characterisation (about 164 s) and the points check (275 s), the work on cml_buf adds up to about 24 minutes on 2 cores, part of it side by side within the 23 min 3 s of the run. That is far more than the allowance of about 4 minutes for a later cell. logic and arcs are signoff's own runs of the cell in its cml_bias fixture, and the fault reruns the stress rows. A later gate with a bench and checks like cml_buf's would take about as long, so the allowance does not hold for such a cell yet.

Bench cost
----------

benches/cml_buf.tcl runs the chain deck only at the points whose rows read a delay, skew, mismatch or sensitivity, and the power-up deck only where a stress row reads it. The chains end at 7 ns in place of 9 ns, which gave the same timing figures to 0.0001 ps in a tt run of the chain deck with each end time, on the extracted cells of commit 8fb7fb0. On 2 cores, the spec check took 767 s and the faults check 501 s in the CI run of commit 1dfed60, and 575 s and 234 s in that of commit 6ac76e0. Every cml_buf row's figure, the worst over its points, is given below for the CI run of commit b5ce063, before the split, and of commit 6ac76e0, after it.

.. list-table::
   :header-rows: 1

   * - Row
     - b5ce063
     - 6ac76e0
   * - cml_buf_vce
     - 1.04398 V
     - 1.04397 V
   * - cml_buf_mos
     - 1.28527 V
     - 1.28527 V
   * - cml_buf_swing
     - 292.764 mV
     - 292.64 mV
   * - cml_buf_swing_extremes
     - 286.614 mV
     - 286.575 mV
   * - cml_buf_delay
     - 14.6162 ps
     - 14.6142 ps
   * - cml_buf_skew
     - 0.3003 ps
     - 0.2924 ps
   * - cml_buf_rf_mismatch
     - 0.0706 ps
     - 0.066 ps
   * - cml_buf_supply_sensitivity
     - 0.0783 ps
     - 0.0803 ps
   * - cml_buf_bias_sensitivity
     - 0.2057 ps
     - 0.2052 ps

The cml_bias rows (vce 1.48315 V, mos 1.39662 V, tail 11.746 %, loop 78.17°, step swing 275.31 mV) are the same in both runs. The cml_buf figures moved by less than the 1 ps time step moves them. The swing now comes from a cell under test whose VBN carries 3 tails in place of 8, and the delay from a nominal chain that no longer shares its VBN with that cell. A 0.2 ps time step in place of 1 ps moved the delay by 0.01 ps (Specification benches, Measurements).

Rebuilt views
-------------

The committed views in cells/ and lef/ are compared with the ones just built under build/. In a scratch clone of commit 0a56d30, the SIZE line of the committed lef/cml_buf.lef was changed from 19.200 to 19.680 µm, and ``signoff run signoff/weft_cml.toml --only rebuilt`` then ended in SIGNOFF FAIL with ``fail lef/cml_buf.lef: differs from build/lef/cml_buf.lef``. The unchanged clone passes all 7 rebuilt items.
