======================
TROQ sign-off CPU cost
======================

1. Cost model
=============

The CPU time of a transient follows the number of MOS devices simulated and the length
simulated, and hardly the step limit. ``make test`` must stay within 120 CPU-minutes
(user plus sys) on a CI machine with 2 cores, with no ngspice run over 10 CPU-minutes,
so every bench states its simulated length and its runs, and this table is kept with the
benches. The whole does not yet meet the 120 CPU-minutes on every machine that CI may
use. The README gives recent CI runs' figures with their machines, and
``signoff/pending`` lists the miss.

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

The benches were then cut to what each row needs, and the drawn core replaced the
schematic core in every one of them. The mismatch samples moved from osc to the quad
bench, which runs on the core with its loads rather than the whole circuit.

The drawn core raised the cost, because Magic extracts every finger as a device of its
own. The first drawing extracted 178 transistors against 106 instances in the schematic,
and the core with its loads then cost 1.9 CPU-seconds a simulated nanosecond at tt against
1.3 on the schematic. The enable switches, bank switches, cascodes and coupling pairs were
redrawn in fewer, wider fingers (128 transistors), and the runs were shortened to the
settling that the final circuit needs: osc to 40 ns a run, start-up to 44 ns, tune to
20 points, quad to 116 ns, count to a 55 ns lead of the VCO before its window, and the
divider sweep to 2.0 to 3.0 GHz. Tails drawn in 32 um fingers (120 transistors) were tried
and dropped, because the tank swing then rose by about 8 % and put 1.667 V on a varactor at
ff_cold. With these, the CI run of commit aea8ee0 took 214.5 CPU-minutes.

Three changes then brought it under 200 CPU-minutes, with every row, corner, sample and
start kept:

- The parallel fingers of the tails and tail switches are merged into one instance each in
  the netlist of the drawn core (128 to 112 instances), as ``doc/methods.rst`` section 4
  gives. Merging every finger group (80 instances) cut a quad run from 247 to 197
  CPU-seconds at tt, but misstated the mismatch at the tanks and was dropped.
- The oscillating benches take a 6 ps step limit in place of 5 ps, 14 to 16 % less CPU,
  within 0.045 % of gear at 2 ps (``doc/methods.rst`` section 1).
- countidle, where nothing oscillates, takes a 1 ns step limit (32 against 57 CPU-seconds
  at tt, the same figures).

The model, logic and flow benches and their two faults came in at the same time, about
15 CPU-minutes in all.

The repair of the bias after the design review of the drawn macro (TROQ design review
record, section 6) added the tail bench (8 runs of 8 ns a corner, about 6 CPU-minutes in
all with its fault), the model's pushing transient and line noise, and 30 in place of ten
mismatch samples in the model, and lengthened the start-up runs from 44 to 54 ns and the
oscillating part of the count bench from 246 to 296 ns. The drawn core now extracts 476
transistors, because the tails are drawn in 4 um fingers and their switches and cascodes
in 2 um fingers, and its merged netlist has 96 instances.

The table below gives each bench as it stands, with the wall time of each run in the CI
run of commit d0946de (``.ci/run`` in a fresh clone with an empty HOME), from the times of
the files that each run wrote. The runs shared the eight cores of the machine, one run a
core, so that a run's wall time is close to its CPU time. The CPU time of the whole of
``make test`` is the figure that .ci/run prints.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Simulated per run
     - Runs
     - Wall time of a run in CI
   * - osc
     - whole
     - 3 x 40 ns
     - 5 corners, fault coupler_reversed at tt: 6
     - 136 to 157 s
   * - quad
     - core with its loads
     - 116 ns
     - 5 corners, 10 samples: 15
     - 126 to 172 s
   * - tune
     - core with its loads
     - 143 ns
     - 5
     - 142 to 163 s
   * - tail
     - core with its loads
     - 8 x 8 ns, each band from its own operating point
     - 5 corners, fault reference_wide at 5 corners: 10
     - 54 to 74 s
   * - skew
     - core with its loads
     - 2 x 27 ns
     - tt, ss_cold: 2
     - 46 to 56 s
   * - startup
     - whole
     - 4 x 54 ns
     - 5
     - 344 to 412 s
   * - count
     - whole, test mode, counter in d_cosim
     - 640 ns, 296 ns oscillating
     - 5
     - 257 to 356 s
   * - countidle
     - whole, test mode, counter in d_cosim
     - 1200 ns, nothing oscillates
     - 5
     - 21 to 24 s
   * - divider
     - chain and converter
     - 309 ns
     - 5
     - 60 to 68 s
   * - model (command)
     - core with its loads (10 ns, 30 ns where it has not settled), driven, small-signal
       and .noise runs, a 37 ns pushing transient, 30 mismatch runs of the schematic
       cells at tt
     - see the circuit
     - 5 corners, fault bias_filter_shorted at 5 corners: 10
     - 51 to 79 s, 177 s at tt
   * - logic (command)
     - cocotb bench and reset test in Icarus
     - 38 and 16 checks
     - once, fault top_carry_lost: 2
     - 18 s
   * - flow (command)
     - ORFS on troq_count, one thread
     - synthesis to detailed route
     - once
     - 127 s
   * - core (``signoff/troq_qvco.toml``)
     - drawn core alone with its loads
     - 54 ns
     - 5
     - 46 to 68 s

``make test`` took 148.8 CPU-minutes in all (user 8871 s, sys 55 s) and 24.7 minutes of
wall time in that run, with the pytest suite, the layout and its checks, and the five
planted faults. Nothing else ran beside it: its load average was 1.93 when it began, from
a pytest run that had just ended, and about 8 during it, from the run's own parallel
simulations. Its longest run took 412 s of wall time (start-up at ss_hot). Two CI runs
before it, on commits 5797706 and baf61e2, whose figures were equal to each other line for
line, took 151.2 CPU-minutes (user 9018 s, sys 55 s, load average 0.69 at the start,
24.6 minutes of wall time) and 163.5 CPU-minutes (user 9751 s, sys 61 s, load average 1.08
at the start just after other simulations had ended, 28.7 minutes of wall time, longest
run 8.6 minutes, count at ff_cold). Before this step, two CI runs with one set of benches
read 152.8 CPU-minutes (commit f91d8d5) and 128.2 CPU-minutes (commit a5a0b3e), and a
repeat of the last CI run beside other jobs read 205.7, so the figure moves with the
machine's load by more than the benches that this step added. The cause of the spread
between equal runs was not traced.
