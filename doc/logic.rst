===================================
TROQ test-mode counter: verification
===================================

The test-mode counter (``rtl/troq_count.sv``) counts DIV4 over a window of 2^WIN REF_CLK
cycles and hands the word back to the reference domain through a toggle. It is verified by
a cocotb bench against a timing model, by a reset test in Icarus, and by the stock OpenROAD
flow on ihp-sg13g2. The command benches ``logic`` and ``flow`` of ``signoff/troq.toml`` run
them and print the figures of the rows logic_bench, logic_reset, flow_setup, flow_hold and
flow_route.

1. Count model
==============

The model (``troq/count_model.py``) predicts each measurement from the stimulus alone,
with the constants in the table below. The window opens on the 18th REF_CLK rising edge
after TEST and RST_N are both high and closes 2^WIN periods later. COUNT is the number of
DIV4 rising edges inside the window. The window edges are asynchronous to DIV4, so the bench
accepts a COUNT within 1 of the model.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Meaning
   * - SYNC_STAGES
     - 2
     - stages of each reset and hand-back synchroniser
   * - SETTLE_CYCLES
     - 16
     - REF_CLK cycles from the reset release to the window
   * - TIMEOUT_CYCLES
     - 32
     - REF_CLK cycles from the window's close to the time-out
   * - HANDBACK_EDGES
     - 9
     - DIV4 edges from the window's close to the hand-back toggle
   * - HANDBACK_SAMPLES
     - 3
     - REF_CLK edges from the toggle to DONE

The DIV4 domain must be out of reset and must have seen the closed window before the window
opens (its third DIV4 edge after the release), or it counts nothing. DONE rises with COUNT
on the third REF_CLK edge after the toggle. If that edge comes after the time-out, or the
window saw no DIV4 edge, or DIV4 stops before the toggle, the model predicts DONE and ERR
with COUNT 0 at the time-out. A synchroniser can release one edge late but never early,
so an outcome that one late edge would change is a close call, and either outcome passes.
The bench also checks that DONE rises within one REF_CLK period of the model's time.

2. cocotb bench
===============

The bench (``tests/cocotb/count_bench.py``) runs in cocotb 2.1 on Icarus 13.
``tests/cocotb/count_harness.sv`` generates REF_CLK and DIV4 in the simulator, with half
periods rounded to 1 ps, and each clock stops low. TEST rises a third of a REF_CLK period
after an edge, and DIV4 starts 3 ns later, as the divider chain does. The bench prints one
line for each check and the number of failed checks. Its cases are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Case
     - REF_CLK
     - DIV4
     - Checks
   * - WIN 0 to 5
     - 1 MHz
     - 590 to 625 MHz
     - 6
   * - WIN 6 to 9
     - 10 MHz
     - 590 to 615 MHz
     - 4
   * - WIN 10 to 15
     - 100 MHz
     - 595 to 700 MHz
     - 6
   * - WIN 3, every pair
     - 1, 10, 100 MHz
     - 1, 10, 100, 700 MHz
     - 12
   * - top count, WIN 15
     - 100 MHz
     - 700 MHz
     - 2
   * - DIV4 never runs, stuck high, stops inside the window, starts inside the window
     - 100 MHz
     - 600 MHz or none
     - 4
   * - TEST falls inside the window, then a new measurement
     - 100 MHz
     - 600 MHz
     - 2
   * - RST_N falls inside the window, then rises with TEST high
     - 100 MHz
     - 600 MHz
     - 2

A natural top count needs 2^24 DIV4 edges, which is too long for the bench. The top-count
case therefore loads the counter's sections with 2^24 - 100000 before the window opens, and
the model adds the load. The WIN 3 pairs include DIV4 too slow to hand back within the
time-out (1 and 10 MHz against 100 MHz, 1 MHz against 10 MHz), where the model predicts ERR.

3. Reset test
=============

The reset test (``tests/test_count_reset.sv``) runs four counters from power-up with every
input unknown. They are reset by RST_N and then TEST, by TEST and then RST_N, by RST_N alone
with DIV4 running, and by TEST alone with DIV4 stopped. Each output bit is checked for x or
z right after the reset, 50 ns into it, after a WIN 2 measurement and after a second reset
that clears a held result, and on every REF_CLK edge from the first reset on. Each bit is
tested with ``(^bit) === 1'bx``, because Icarus 13 can report ``$isunknown`` wrongly after a
clock edge. The figure reset_unknowns is the number of output bits, summed over the four
counters, found unknown at any of these times.

4. Planted fault
================

``tests/faults/top_carry_lost.patch`` stops the carry loop one section short, so carry[5]
stays low and COUNT[24] never toggles. Its [[fault]] entry reruns the row logic_bench only.
The patch also applies to the co-simulation model (``make cosim`` builds it), whose counts
in the analog count bench stay below 2^24.

5. OpenROAD flow
================

``flow/run.sh`` runs ORFS from $FLOW_HOME on ihp-sg13g2 with sg13g2_stdcell, on one thread
(NUM_CORES = 1), into ``build/flow``. It then reads the routed database with its parasitics
at each corner (``flow/report.tcl``) and prints the worst slack over both corners and the
violations left by the detailed router. The settings are given in the table below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - clocks
     - DIV4 at 1.429 ns (700 MHz), REF_CLK at 10 ns, asynchronous groups
   * - derate
     - 0.95 early, 1.05 late
   * - TEST, RST_N
     - false paths (reset asserted at once, released through the synchronisers)
   * - WIN, COUNT, DONE, ERR
     - 2 ns input and output delay against REF_CLK, 10 fF output load
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C), CORNERS = slow fast
   * - synthesis
     - slang front end, ABC aimed at 1429 ps
   * - floorplan
     - CORE_UTILIZATION 35, PLACE_DENSITY 0.60
   * - clock tree
     - CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100
   * - repair margins
     - 0.05 ns setup and hold
   * - routing
     - tracks at 0.48 by 0.42 um on Metal1 to Metal5, layer adjustment 0.3, fill cells
       sg13g2_fill_1 and sg13g2_fill_2

The DIV4 domain's reset (the output of the reset synchroniser, div_run_sync[1]) drives
every DIV4 register's asynchronous reset. It is buffered by the flow's own repair, which
splits the net under Liberty's fanout limit of 8 (buffers place135 and place136). The RTL
is unchanged. Recovery and removal are timed as setup and hold, and the worst recovery
slack is 0.40 ns at the slow corner.

6. Results
==========

The figures in the table below come from ``signoff sim signoff/troq.toml logic`` and
``signoff sim signoff/troq.toml flow``, run on 2026-12-20 on the RTL and on the routed
counter with its extracted parasitics. The CI runs of commits f91d8d5 and 5797706 printed
the same five figures, and in each the run of the planted fault top_carry_lost failed
logic_bench (two cases in the run of 5797706).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Corner
   * - failures
     - 0 of 38 checks
     - 0
     - RTL
   * - reset_unknowns
     - 0 of 16 checks
     - 0
     - RTL
   * - setup_slack_ns
     - 0.2606 ns
     - 0 or more
     - slow (0.9669 ns at fast)
   * - hold_slack_ns
     - 0.1136 ns
     - 0 or more
     - fast (0.2703 ns at slow)
   * - route_violations
     - 0
     - 0
     - both

With the planted fault, the logic bench printed failures = 2 (the top-count case and its
COUNT[24] check). The routed counter holds 456 cells (98 registers, 65 repair buffers,
18 clock buffers) on a core of 22078 um2.

7. CPU time
===========

The CPU times (user plus system, every child) of the two command benches are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Largest parts
   * - logic
     - 34 s
     - cocotb bench 33 s, reset test under 1 s
   * - flow
     - 233 s (3.9 minutes)
     - detailed routing 118 s, global routing 35 s, clock tree 13 s
