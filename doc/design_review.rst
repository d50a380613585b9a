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
     - tune (tuning_low, tuning_high) at every corner on the extracted core; count at the
       band and control settings nearest 2.36 and 2.50 GHz at tt; model (model_agreement:
       the model's frequency, with the coupler's quadrature share, against the transient at
       band 4, 0.6 V, at every corner, and f_lc_ghz for the LC resonance beside it).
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
     - quad mismatch run (quad_error_mismatch, ten samples at tt, every band code);
       model (coupling_spread: the ratio's spread within the 0.6 % budgeted, 30 samples);
       startup prints ``nb_settle_ns`` and ``nb_step_mv``.
   * - R6
     - The count window opened while the divider chain was still starting.
     - Serious
     - Window opens 16 reference cycles after TEST's synchronised rise.
     - count (DIV4 checked in the 20 ns before the window opens); logic (cocotb: every WIN,
       and DIV4 starting inside the window).
   * - R7
     - A dead VCO reads as 2.40 GHz in test mode because the first divider free-runs.
     - Serious
     - Divider bias NBD exists only with EN, TEST and IREF; the tester procedure checks
       the peak detector and the count's move with VTUNE.
     - countidle (count_noiref, count_enlow: runs without IREF and with EN low must end
       in DONE with ERR and COUNT 0); ``doc/tester.rst`` section on the dead-VCO screen.
   * - R8
     - A 24-bit count wraps at WIN 15 and 1 MHz.
     - Serious
     - COUNT is 25 bits.
     - logic (cocotb top-count case at WIN 15, 100 MHz and 700 MHz, with the counter loaded
       to 2^24 - 100000 before the window, row logic_bench); RTL bench ``make count-rtl-long``.
   * - R9
     - TEST falling mid-window leaves a stale word; a dead DIV4 never raises DONE.
     - Serious
     - DIV4 domain held in reset while TEST is low, toggle hand-back, time-out with ERR.
     - logic (cocotb: TEST falling inside the window, RST_N inside the window, DIV4 never
       running and stopping inside the window; reset test with RST_N and TEST in both orders,
       rows logic_bench and logic_reset); countidle; RTL bench ``make count-rtl``.
   * - R10
     - CI time had little margin.
     - Minor
     - The mismatch run moved to the shorter quad bench; each deck states its length.
     - ``doc/cost.rst`` and the CPU time that .ci/run prints (see L3).
   * - R11
     - The divider bench stopped at 2.7 GHz while band 0 runs higher.
     - Minor
     - The divider bench prints its working range beyond 2.7 GHz.
     - divider (``range_hi_ghz``, unlocked).
   * - R12
     - Tank swing grows toward band 0 and passes VDD + 0.5 V.
     - Minor
     - Tail segments switched by the band bits flatten the swing over the bands (see L2).
     - tune (``excursion_mv``, unlocked, and the row device_voltage).
   * - H1
     - Coupler stack headroom at ss_cold (coupling node near 0.48 V).
     - Serious
     - Wide cascodes (64 um) keep the coupling node high, and the VBC replica sets the
       coupler source above VSS. The coupler tail runs near the edge of saturation at
       ss_cold.
     - osc and startup at ss_cold, in the corner runs of ``signoff run``.

3. Review of the first circuit
==============================

The first circuit was read as netlists and benches, its CI run was repeated in a fresh clone,
and a few cases were simulated at tt on its schematic. The table below keeps each finding
with the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 10 fF more on each I tank node gave 7.5 degrees at band 3, tt; ten mismatch samples
       gave up to 1.71 degrees at band 4. The coupler gates saw about a fifth of the tank
       swing, an effective coupling ratio near 0.15.
     - Serious
     - The coupler tail was made larger than the core's (19 against 16 units at band 0,
       one more each per band step), and the series gate resistors cut from 8.3 to
       1 kohm, about 18 degrees of lag. Since then the tails run at their design
       current with 24 to 31 coupler units against 16 to 37 core units, and the
       coupling capacitors are 150 fF with 0.5 kohm (design notes 21, 22, 28 and 31).
     - skew (quad_sensitivity, ``sens_deg_per_ff``), quad (quad_error and
       quad_error_mismatch over every band code).
   * - L2
     - Tank peak VDD + 0.72 V at tt and VDD + 0.87 V at ff_cold, band 0, so the pair, the
       varactors and the off bank switches saw 1.9 to 2.2 V.
     - Serious
     - Tail segments switched by B2..B0 in step with the bank, the fixed capacitor moved
       to VSS, the off bank plates parked at VPK near VDD/2, and the tails trimmed so that
       the tank peak stays under 1.65 V at ff_cold, band 7, even at VTUNE 0 V.
     - tune (device_voltage, ``excursion_mv``) and startup (device_voltage_startup).
   * - L3
     - About 345 CPU-minutes for the sign-off, 175 minutes on a 2-core machine.
     - Serious
     - quad, tune and skew run the core with its loads, osc runs no samples, the count
       error runs moved to countidle, the runs were shortened, the oscillating benches use
       the trapezoidal rule at 6 ps, the drawn core is drawn in fewer, wider fingers, and
       its tail fingers are merged in the simulated netlist.
     - ``doc/cost.rst``; .ci/run prints the CPU time of make test (152.8 CPU-minutes in
       the CI run of commit f91d8d5, with the model, logic and flow benches, and
       148.8 to 163.5 CPU-minutes in three CI runs of this step, with the tail bench and
       the model's pushing term as well).
   * - L4
     - The frequency moved by 0.16 % (gear, 5 ps) and 0.64 % (gear, 10 ps) against gear
       with a 2 ps limit.
     - Moderate
     - Each bench's method and step limit were compared once with gear at 2 ps.
     - ``doc/methods.rst``.
   * - L5
     - With the lag near 90 degrees the oscillation sits at the LC resonance, not m/(2Q)
       above it.
     - Moderate
     - The architecture was corrected. The model's coupling phase and m come from block
       simulations.
     - model (m_ratio and lag_deg from the driven runs of the core at every corner, and
       model_agreement).
   * - L6
     - The reference diode's and mirror's noise reach the tails unfiltered, with a gain of 36.
     - Minor
     - The model's noise estimate names the tail's share. No filter was added, because the
       linear estimate at the bias point puts under 0.1 % of the tank noise on the tails
       and the bias (tail and NB noise reach the tanks in common mode); noise mixed down
       from twice the carrier is outside that estimate.
     - model (share_tail_pct, share_bias_pct, phase_noise at every corner).
   * - L7
     - NB stepped by 165 to 215 mV at enable and took 31 to 40 ns to settle.
     - Moderate
     - NB holds 5.4 pF, and 0.22 pF from ENT to NB returns the charge that the tail
       channels take at enable, which leaves a step near 20 mV.
     - startup (``nb_step_mv``, ``nb_settle_ns``, startup).

4. Review of the revised plan
=============================

The plan revised after the first circuit was reviewed once more by reading and hand
calculation. The table below keeps each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A span of 2.64 GHz at tt gives 2.49 GHz at ff_hot, below 2.50 GHz, once extraction
       lowers it about 1 %.
     - Serious
     - Span at tt 2.22 GHz or lower to 2.72 GHz or higher on the extracted core.
     - tune (tuning_low, tuning_high) at every corner on the extracted core.
   * - P2
     - The planned benches added to about 320 CPU-minutes on the schematic.
     - Serious
     - As for L3.
     - ``doc/cost.rst``, the CPU time printed by .ci/run.
   * - P3
     - A peak-detector loop reads zero at enable, and a band step from 7 to 0 raises the coil's
       Rp by 1.46 in nanoseconds; the tune bench read the excursion only at step ends.
     - Serious
     - The tail current is selected by the band bits in step with the bank, and there is
       no amplitude loop. The tune bench steps from band 0 to 7 and back.
     - tune (device_voltage over the whole run after its stated start), startup
       (device_voltage_startup over every run).
   * - P4
     - m near 0.58 was needed for 0.3 degree per fF at every band.
     - Serious
     - Budget 0.4 degree per fF at bands 0 and 3, tt and ss_cold; more gate drive from less lag.
     - skew (quad_sensitivity); model (the frequency offset from the lag in the model's
       frequency, checked by model_agreement, and the sensitivity predicted beside skew's).
   * - P5
     - Mirror-image cores need one pair of coupler lines to cross and the other not, about
       0.5 fF between TIP and TIN alone.
     - Moderate
     - Both pairs cross once in the same way; the sign is restored at the I coupler's
       coupling nodes.
     - core (core_quadrature, extracted); the layout fault ``crossing_dropped`` draws the
       I coupler without its crossing and must fail lvs.

5. Second review of the plan
============================

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Quadrature was judged at band 4 only. 10 fF more on the I core with bits 0 and 1 on
       gives about 4.5 degrees at band 3, and no bench selects that code.
     - Serious
     - The quad bench judges every band code at VTUNE 0.6 V and at the control ends, and the
       mismatch run repeats it.
     - quad (quad_error, quad_error_mismatch).
   * - S2
     - The rows that name the extracted core could be met by the schematic core, since
       nothing put the extracted netlist into osc or tune.
     - Serious
     - troq_qvco has a configuration of kind analog, and its layout key in
       ``signoff/troq.toml`` puts the extracted netlist into every whole-circuit bench.
     - ``signoff/troq_qvco.toml`` (drc, lvs, core_quadrature); every bench of
       ``signoff/troq.toml`` runs the extracted core.

6. Review of the drawn macro
============================

The landed macro was reviewed by reading its netlists, benches and waveforms, with a repeated
CI run in a fresh clone and an analysis of its phase noise by the impulse sensitivity
function. The table below keeps each finding with the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The tails ran 1.4 to 1.5 times their design current (3.00 to 3.28 mA of coil DC a
       tank at band 4 against 2.15 mA), and the coupling ratio rode on switch drops.
     - Serious
     - Tails drawn in 4 um fingers as the reference unit; one switch a tail group at the
       reference's density, the segments' switches driven by B AND EN; the reference unit
       held at the tails' drain voltage by a replica of the coupler pair on VBC, and the
       core tails by cascode slices on VBC. Design values raised to keep the swing
       (28 units a core and 28 a coupler at band 4). Design notes 20 to 23.
     - tail (tail_current: every tail within 5 % of its design at every band code and
       corner, from a running transient); model (``sigma_m_pct``).
   * - D2
     - Noise on NB pushes all four tails in step (357 MHz/V at tt), which the linear
       estimate at the bias point cannot see; about -110 dBc/Hz at tt.
     - Serious
     - NB and VBC filtered by 0.5 Mohm into 10 pF and 2 pF at the gate side, with kick
       return capacitors and a 240 ns bypass after EN; the model adds each line's noise
       through its pushing. Design notes 24 and 34.
     - model (bias_noise: the bias lines' share at 1 MHz, -120 dBc/Hz or lower;
       phase_noise includes it); planted fault ``bias_filter_shorted`` must fail
       bias_noise; startup (``nb_step_mv``, ``nb_settle_ns``, ``nb_offset_mv``).
   * - D3
     - VTUNE at 0 V put 1.707 V on a varactor at band 0, ff_cold, a point no bench ran.
     - Serious
     - The tune bench takes its 0 V and VDD points at band 0, the band of the largest
       swing, and the design values keep that swing under the limit.
     - tune (device_voltage, ``band0_vtune0_ghz``, ``monotonic_0_to_vdd``).
   * - D4
     - The production test cannot see the Q half.
     - Serious
     - Not built in this step: a test select and a detector for each half.
     - Listed in ``signoff/pending`` until built.
   * - D5
     - The enable edge left 1.2 to 2.9 mV on both tanks, which drowned the 45 uV seeds.
     - Moderate
     - The wrong-sequence seed is about 30 mV, and the bench prints the residue and the lag
       one nanosecond after the seed.
     - startup (``residue_mv``, ``runN_lag_seed_deg``, ``runN_lag_final_deg``, startup).
   * - D6
     - VPK fell from 0.69 to 0.38 V after a band step and the open plates swung to -0.4 V.
     - Moderate
     - Every bottom plate rests at VPK through its own resistor in both states, and the
       bit lines reach the switches through resistors. Design note 26.
     - tune (off_plate_min, ``vpk_min_v``, ``vpk_max_v``).
   * - D7
     - ``make osc`` failed on a fresh clone for want of the drawn core's netlist.
     - Serious for a user
     - Every make target that simulates builds the layout first.
     - ``tests/test_makefile.py`` (dry runs of every target).
   * - D8
     - The buffers spent half the supply for twice the needed swing, and supply_current
       was judged at band 4 alone.
     - Moderate
     - Buffers at half their former quiescent current (1:8 from the VBB replica) into a
       910 ohm load. The osc bench's replica of the buffer load had stayed at the first
       circuit's geometry, which overstated the old buffer current, and now follows the
       load (a test keeps them equal).
     - tune (``vpp_min_mv`` and ``idd_bN_ma`` at every band code and corner), osc
       (supply_current).
   * - D9
     - Found when this change was read again: after the enable edge NB was 13 mV below
       its level before EN at the end of the start-up runs at ss_hot, and a 700 ns scratch
       run left it 6 mV low when the bypass ended, to return over tens of microseconds.
     - Moderate
     - Bypass gates four times as wide; the kick that VDD-driven return capacitors leave
       at 1.08 V remains (design note 38).
     - startup (``nb_offset_mv``, printed at every corner, no row); the 700 ns scratch run
       of design note 38, outside CI.
   * - D10
     - In a power-up run at ss_cold, EN raised 15 us after power-up, while NB still
       charged through its filter, missed the 100 ns start-up.
     - Moderate
     - Datasheet, README and tester wait 40 us before EN.
     - Power-up runs outside CI (datasheet, section 3).
