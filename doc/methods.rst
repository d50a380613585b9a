==========================
TROQ simulation methods
==========================

1. Integration
==============

Every bench with a running oscillator integrates with the trapezoidal rule and a step
limit of 6 ps, at the project's reltol of 1e-4 (``signoff/troq.toml``). Gear
integration at 5 ps reads the frequency 0.16 % low against a 2 ps limit (TROQ design
review of the architecture, section 4, finding L4), which is more than the 0.1 % that
the tuning margins and the model agreement allow. Each deck states its method in an
``.option`` line, so the configuration names none.

The trapezoidal rule takes the full step limit in these runs (a quad run at 5 ps wrote
23,381 points over 116 ns), so a run's cost follows the limit. A 6 ps limit took 16 % less
CPU than 5 ps on the core bench and 14 % less on osc, for a frequency about 0.02 % lower.

The table below gives each bench's method and step limit, and the run that shows its
frequency within 0.1 % of gear with a 2 ps limit. Each comparison was made once at tt
through ``signoff sim``, on a copy of the deck that differed only in its method and step
limit, with the drawn core extracted (the netlist of section 4).

.. list-table::
   :header-rows: 1

   * - Bench
     - Method, step limit
     - Comparison run
     - Frequency against gear, 2 ps
   * - quad, tune, tail, skew, core, model
     - trapezoidal, 6 ps
     - the core bench of ``signoff/troq_qvco.toml``: the drawn core with the loads of
       quad, every band at 0.6 V, each measured over its last 2.5 ns
     - -0.030 % to -0.045 % (5 ps: -0.013 % to -0.020 %)
   * - osc, startup
     - trapezoidal, 6 ps
     - the osc bench: whole circuit, band 4 at 0.2, 0.6 and 1.0 V, each measured over
       its last 10 ns
     - -0.035 % to -0.040 % (5 ps: -0.016 % to -0.018 %)
   * - count
     - trapezoidal, 50 ps
     - whole circuit in test mode, band 4 at 0.6 V, 20 ns from a full-amplitude start,
       on the schematic of the first circuit
     - -0.142 % (-0.016 % with a 5 ps limit)
   * - countidle
     - trapezoidal, 1 ns
     - none: nothing oscillates, and its figures are logic levels
     - none
   * - divider
     - gear, 10 ps
     - none: the input frequency is set by the bench's phase source, and the figures
       count output periods against input periods
     - none

The lag of Q behind I moved by 0.011 degree or less between the methods on the core
bench, and osc printed the same quadrature error and supply current with all three. The
model bench's transient is the quad bench's circuit and start at band 4, 0.6 V, and its
driven runs use the same method and limit.

The count bench is the one exception to the 0.1 %. With a 5 ps limit the steps of the
idle part of its counter settle, where the VCO is off, cost as much as those of the
oscillating part, and one run at tt took 690 CPU-seconds against 390 with a 50 ps
limit. Its printed frequencies (``f_lo_ghz``, ``f_hi_ghz``) therefore read about
0.14 % low. Its row does not depend on them, because the latched count and the
frequency that it is judged against are taken from the same simulated waveform.

2. Options not used
===================

Cheaper settings were tried on the same runs and are not used. The table below
gives what each did.

.. list-table::
   :header-rows: 1

   * - Setting
     - Frequency against gear, 2 ps
     - Reason it is not used
   * - trapezoidal, 7 ps limit
     - -0.073 % to -0.050 % (core bench, drawn core)
     - within 0.1 %, but with less margin than 6 ps, for 12 % less CPU than 5 ps in
       that run against 16 % at 6 ps
   * - trapezoidal, 8 ps limit
     - -0.106 % to -0.073 % (core bench, drawn core)
     - outside 0.1 %
   * - trapezoidal, 10 ps limit
     - -0.164 % to -0.087 % (core)
     - outside 0.1 %
   * - trapezoidal, 20 ps limit
     - -0.242 % to -0.088 % (core)
     - outside 0.1 %
   * - ``.option bypass=1``
     - tables equal, byte for byte, to those of ``bypass=0`` and of the default
     - no effect on these decks, so it is left out
   * - reltol 1e-3
     - -0.022 % to -0.014 % (core)
     - within 0.1 %, but no clear saving (26.6 against 26.0 CPU-seconds for the 5 ps
       run), so the project keeps 1e-4, with which the kit's MOS models avoid 'timestep
       too small' stops

3. Probes inside the drawn core
===============================

The benches reach nets inside ``troq_qvco`` (tails, coupling nodes, coupler gates and bank
plates) for the worst device voltage. Once the core is extracted its nets carry flat names
(``xci_tail`` for ``xci/tail``). In a run made while the benches were built, signoff
renamed a probe only where the extracted cell's instance began the name, and left
``v(xdut.xcore.xci.tail)`` as it was, so the decks and ``benches/tank_devices.py`` name the
flat nets directly (``v(xdut.xcore.xci_tail)``). A bench run with ``--schematic`` therefore
does not find them.

4. Netlist of the drawn core
============================

``make layout`` draws the core, has ``signoff extract`` write Magic's netlist of it
(capacitance only, written only when the layout matches its schematic), and then writes
that netlist again with the parallel fingers of its tails, tail switches and tail
cascodes merged (``layout/merge_parallel.py``, gates NB, ENT, BE0 to BE2 and VBC). The
``extracted`` key of ``troq_qvco`` in both configurations names the merged netlist, so every
bench simulates it, and signoff's lvs check matches it against the schematic again.

Magic writes every gate stripe as a transistor of its own, 476 in all, because the tails
are drawn in 4 um fingers and their switches and cascodes in 2 um fingers, the fingers of
their replicas in the bias block. Fingers of one model, width and length on one of those
gates whose drain, source and bulk join the same nets are one device, and each such group
becomes one instance with ``m`` set to its number of fingers, which leaves 96 instances.
Every group on NB is renamed from its drain and source nets (``XNB_xci_td_xci_ts`` for the
I core's base tail), so the tail bench can probe each tail group's current. Their junction areas and perimeters are summed on the
net that each side joins, so the total is unchanged. A finger that Magic writes with
``as=0`` gets, before the sum, the junctions that the kit's subcircuit computes for it in
that case, which is how it simulated before. Every other line passes unchanged.

The fingers at the tanks (pairs, coupler pairs, cascodes and varactors) are not merged,
because the kit would then misstate their mismatch. It draws ``delvto`` and ``factuo``
with a sigma over ``sqrt(m w l)``, which suits a merged device, but ``dw`` and ``dl``
(4 nm and 2 nm, one sigma) once for an instance, so that N merged fingers vary in length
together, with sqrt(N) times the spread of their average. A length error of 2 nm is 1.5 %
of a 0.13 um gate and 0.4 % of a 0.5 um varactor, and the gate and varactor capacitance
on the tanks follows it. A first version merged every group (80 instances), and the
quad bench's 100-sample sweep on it gave 34 samples over 1 degree and one over 3 degrees
(``make sweeps`` on commit 4cc2327, design note 19). On the tails the length spread sets
a current ratio, whose share of the quadrature error is about a tenth of the capacitance
term, and on the switches it moves an on-resistance in series with a current source.

At the nominal corner the merge changed no figure when it was introduced: with every group
merged, the osc, startup and quad runs at tt printed the same figures, digit for digit, as
the CI run of commit aea8ee0 on Magic's own netlist.
