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
operating point and signoff itself. The trapezoidal runs also set ``.option bypass=1``,
which changes nothing in these decks (doc/methods.rst). The machine was shared with
other simulations, so single figures scatter by about 15 %.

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
     - about 140 s
     - 12 min

The sum, about 333 CPU-minutes, agrees with the 345 CPU-minutes of the first circuit's
CI run. The divider figure is scaled from the 479 ns run of section 3.

3. Benches
==========

The benches were then cut to what each row needs. The mismatch samples moved from osc to
the quad bench, which runs on the core with its loads rather than the whole circuit.
Every oscillating bench integrates with the trapezoidal rule at a 5 ps limit, which
costs less than gear at 5 ps and, unlike it, holds the frequency within 0.1 % of a 2 ps
gear run. The count bench alone uses a 50 ps limit (doc/methods.rst).

The table below gives each bench as it stands, with the CPU time (user plus sys of
``signoff sim`` and its children, post script included) of one run at tt on the
schematic of the first circuit, on this machine while it was shared. The total assumes
that every run costs what the tt run cost.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Simulated per run
     - Runs
     - CPU of one run at tt
     - CPU in all
   * - osc
     - whole
     - 3 x 45 ns
     - 5 corners, fault at tt: 6
     - 191 s
     - 19.1 min
   * - quad
     - core with its loads
     - 150 ns
     - 5 corners, 10 samples: 15
     - 156 s (two runs)
     - 39.0 min
   * - tune
     - core with its loads
     - 185 ns
     - 5
     - 210 s
     - 17.5 min
   * - skew
     - core with its loads
     - 2 x 27 ns
     - tt, ss_cold: 2
     - 81 s (two runs)
     - 2.7 min
   * - startup
     - whole
     - 4 x 78 ns
     - 5
     - 443 s
     - 36.9 min
   * - count
     - whole, test mode, counter in d_cosim
     - 640 ns, of which 240 ns oscillate
     - 5
     - 324 s
     - 27.0 min
   * - countidle
     - whole, test mode, counter in d_cosim
     - 1200 ns, nothing oscillates
     - 5
     - 46 s (two runs)
     - 3.8 min
   * - divider
     - chain and converter
     - 479 ns
     - 5
     - 89 s
     - 7.4 min

The benches add to about 153 CPU-minutes. ``make pytest`` (the Python tests and the
counter's Icarus bench) took 103 CPU-seconds, so ``make test`` comes to about
155 CPU-minutes with ``signoff/troq.toml`` alone. The corners scatter about the tt
figure, as the runs at other corners listed below show, which adds a few minutes. The
longest single run is the count run at ss_cold, 7.5 CPU-minutes. The configuration of
the drawn core and the layout checks are not counted yet, and have about 40
CPU-minutes left to them.

The table below gives the runs made at other corners, against the same bench at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU of the run
     - Against tt
   * - osc (3 x 50 ns form)
     - ss_hot
     - 198 s
     - 0.88
   * - startup
     - ss_hot
     - 372 s
     - 0.84
   * - count
     - ss_hot
     - 301 s
     - 0.93
   * - count
     - ss_cold
     - 452 s
     - 1.39
   * - quad
     - ff_hot
     - 164 s
     - 1.05
   * - skew
     - ss_cold
     - 95 s
     - 1.17

``.ci/run`` prints the CPU time of the whole of ``make test`` (user plus sys of every
child) beside its wall time, which is the figure to compare with 200 CPU-minutes.
