======================
TROQ sign-off CPU cost
======================

1. Cost model
=============

The CPU time of a transient follows the number of MOS devices simulated and the length
simulated, and hardly the step limit. ``make test`` must stay within 200 CPU-minutes
(user plus sys) on a CI machine with 2 cores, with no ngspice run over 15 CPU-minutes,
so every bench states its simulated length and its runs, and this table is kept with
the benches.

The table below gives the CPU time per simulated nanosecond of each circuit that the
benches use. It comes from short runs at tt on the schematic of the first circuit: a
start at full amplitude in the right sequence at band 4 and VTUNE 0.6 V, simulated for
2 ns and for 12 ns through ``signoff sim``, with the ngspice process timed (user plus
sys). The difference of the two runs over 10 ns is the cost per nanosecond, and the
2 ns run (about 6 CPU-seconds) is the fixed cost of a run: loading the models, the
operating point and signoff itself. The machine was shared with other simulations, so
single figures scatter by about 15 %.

.. list-table::
   :header-rows: 1

   * - Circuit
     - MOS
     - Gear, 5 ps (CPU-s/ns)
     - Trapezoidal, 5 ps (CPU-s/ns)
   * - whole circuit (``troq_top``), normal mode
     - 166
     - 1.79
     - 1.62
   * - whole circuit, test mode (chain on)
     - 166
     - 1.76
     - 1.47
   * - core with its bias, buffers, detector and first dividers (``troq_core.inc``)
     - 132
     - 1.31
     - 1.21

2. First circuit's benches
==========================

The table below gives the cost of the benches with which the first circuit landed,
from the figures above (gear) and the count bench's measured runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Simulated per run
     - Runs
     - CPU per run
     - CPU in all
   * - osc
     - whole
     - 3 x 50 ns
     - 5 corners, 10 samples, fault at tt: 16
     - 275 s
     - 73 min
   * - tune
     - whole
     - 327 ns
     - 5
     - 585 s
     - 49 min
   * - startup
     - whole
     - 4 x 100 ns
     - 5
     - 715 s
     - 60 min
   * - count
     - whole, test mode, counter in d_cosim
     - 1920 ns
     - 5
     - 1256 to 2109 s (measured)
     - 139 min
   * - divider
     - chain and converter
     - 775 ns
     - 5
     - about 150 s
     - 13 min

The sum, about 334 CPU-minutes, agrees with the 345 CPU-minutes of the first circuit's
CI run.
