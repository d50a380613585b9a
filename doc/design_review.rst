==========================
TROQ design review record
==========================

1. Scope
========

The architecture was reviewed before design work by reviewers who had no part in it and
were given only the specification, the plan and the locked limits. They worked concrete
cases through the plan by hand, and every finding below was fixed in the plan before any
circuit was drawn. The table below keeps each finding with the run that now covers it.
Bench names refer to ``signoff/troq.toml``; a finding whose cover is not built yet says so.

2. Findings
===========

The severity is the reviewers'. "Covered by" names the bench and row that exercise the
case today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Coupler gates on -Q for the I core inject +gc·VQ and select the 2.34 GHz mode with Q leading.
     - Serious
     - Couplers wired by node in ``troq_qvco``: I from (TQP, TQN), Q from (TIN, TIP), so Q lags I.
     - osc (function_typ, every run must read Q lagging I); planted fault ``coupler_reversed``
       swaps the Q coupler's gates and must fail function_typ.
   * - R2
     - Tuning planned on the LC resonance misses the m/(2Q) offset; band 7 at ss_cold falls
       short of 2.36 GHz and band 0 overshoots.
     - Serious
     - Oscillation span sized in simulation of the whole QVCO (2.18 to 2.67 GHz at tt),
       varactor swing of about 2.4 band steps, bands overlapping.
     - tune (tuning_low, tuning_high) at every corner, on the schematic until the core is
       drawn; count at band 6 (0.2 V) and band 2 (1.0 V), which bracket 2.36 and 2.50 GHz
       rather than land nearest them. The model's offset is not built yet.
   * - R3
     - Buffers driven at full tank swing run class AB and push the supply current over 12 mA.
     - Serious
     - Capacitive tap of about 0.45 at the buffer gate keeps the stage class A. The buffer
       runs at 0.8 mA (12:1 from the VBB replica), above the 0.55 mA plan, because the
       swing at ss_hot needed the gain; the cores and couplers run below plan instead.
     - osc (supply_current; ``ibuf_ma`` prints the buffers' mean current under drive).
   * - R4
     - A kick on one core cannot reveal a wrong-sequence oscillation, and no bench tested
       recovery from Q leading I.
     - Serious
     - Every osc and startup run states its start; two of the three osc runs and half of
       the startup runs start in the wrong sequence (kT/C level and full amplitude).
       8.3 kohm series gate resistors give the coupling-path lag that ends a Q-leading
       state (see the note on bimodal locking).
     - osc (function_typ, function), startup (startup).
   * - R5
     - Coupling-ratio mismatch left out of the quadrature budget, and large tails slow NB.
     - Serious
     - EN opens the tails at their sources; coupler and core tails are separate
       instances so each draws its own mismatch.
     - osc mismatch run (quad_error_mismatch, ten samples at tt); startup prints
       ``nb_settle_ns`` and ``nb_step_mv``.
   * - R6
     - The count window opened while the divider chain was still starting.
     - Serious
     - Window opens 16 reference cycles after TEST's synchronised rise.
     - count (DIV4 checked in the 20 ns before the window opens).
   * - R7
     - A dead VCO reads as 2.40 GHz in test mode because the first divider free-runs.
     - Serious
     - Divider bias NBD exists only with EN, TEST and IREF; the tester procedure checks
       the peak detector and the count's move with VTUNE.
     - count (runs without IREF and with EN low must end in DONE with ERR). The tester
       procedure is not written yet.
   * - R8
     - A 24-bit count wraps at WIN 15 and 1 MHz.
     - Serious
     - COUNT is 25 bits.
     - RTL bench ``make count-rtl-long`` (WIN 15 cases); the cocotb case is not built yet.
   * - R9
     - TEST falling mid-window leaves a stale word; a dead DIV4 never raises DONE.
     - Serious
     - DIV4 domain held in reset while TEST is low, toggle hand-back, time-out with ERR.
     - RTL bench ``make count-rtl``; count bench error runs. The reset test and cocotb
       sequences are not built yet.
   * - R10
     - CI time had little margin.
     - Minor
     - The mismatch run repeats only the three osc transients; each deck states its length.
     - README records each bench's run time and the CI total: 61 minutes on 8 cores, over
       the 30 minutes aimed at, so this stays open (``ci_time`` in ``signoff/pending``).
   * - R11
     - The divider bench stopped at 2.7 GHz while band 0 runs higher.
     - Minor
     - The divider bench prints its working range beyond 2.7 GHz.
     - divider (``range_hi_ghz``, unlocked).
   * - R12
     - Tank swing grows toward band 0 and passes VDD + 0.5 V.
     - Minor
     - Tails cut to 1.8 mA (core) and 0.8 mA (coupler). The excursion is still 0.70 V at
       band 0 at tt, over the 0.5 V budget; see the note on tank excursion.
     - tune (``excursion_mv``, unlocked). Not met yet.
   * - H1
     - Coupler stack headroom at ss_cold (coupling node near 0.48 V).
     - Serious
     - Wide cascodes (40 um) keep the coupling node at 0.61 V at tt and 0.43 V at ss_cold,
       and the VBC replica puts the coupler source 0.19 V (tt) and 0.16 V (ss_cold) above
       VSS. The coupler tail runs near the edge of saturation at ss_cold.
     - osc and startup at ss_cold, in the corner runs of ``signoff run``.
