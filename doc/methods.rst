==========================
TROQ simulation methods
==========================

1. Integration
==============

Every bench with a running oscillator integrates with the trapezoidal rule and a step
limit of 5 ps, at the project's reltol of 1e-4 (``signoff/troq.toml``). Gear
integration at 5 ps reads the frequency 0.16 % low against a 2 ps limit (TROQ design
review of the architecture, section 4, finding L4), which is more than the 0.1 % that
the tuning margins and the model agreement allow. Each deck states its method in an
``.option`` line, so the configuration names none.

The table below gives each bench's method and step limit, and the run that shows its
frequency within 0.1 % of gear with a 2 ps limit. Every comparison run was made once at
tt on the schematic of the first circuit, through ``signoff sim`` on a copy of the deck
that differed only in its method and step limit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method, step limit
     - Comparison run
     - Frequency against gear, 2 ps
   * - quad, tune, skew
     - trapezoidal, 5 ps
     - tune deck cut after its third point (24 ns: band 0 at 0.2 and 0.6 V, band 7 at
       0.6 V), measured over the last 4 ns of each point
     - -0.018 %, -0.013 %, -0.014 %
   * - osc, startup
     - trapezoidal, 5 ps
     - whole circuit, normal mode, band 4 at 0.6 V, 20 ns from a full-amplitude start in
       the right sequence, measured from 10 to 20 ns
     - -0.016 %
   * - count
     - trapezoidal, 50 ps
     - as for osc, in test mode
     - -0.142 % (-0.016 % with a 5 ps limit)
   * - core (``signoff/troq_qvco.toml``)
     - trapezoidal, 5 ps
     - none of its own: the drawn core with the same loads as quad, whose comparison
       above covers the method; its figure is the lag, not the frequency
     - none
   * - model (command)
     - trapezoidal, 5 ps
     - none of its own: its transient is the quad bench's circuit and start at band 4,
       0.6 V, whose comparison above covers the method. The model's driven runs use
       the same method and limit
     - none
   * - countidle
     - trapezoidal, 1 ns
     - none: nothing oscillates, and its figures are logic levels
     - none
   * - divider
     - gear, 10 ps
     - none: the input frequency is set by the bench's phase source, and the figures
       count output periods against input periods
     - none

The lag of Q behind I moved by 0.012 degree or less between the methods in the same
runs.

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
that netlist again with its parallel fingers merged (``layout/merge_parallel.py``). The
``extracted`` key of ``troq_qvco`` in both configurations names the merged netlist, so
every bench simulates it, and signoff's lvs check matches it against the schematic again.

Magic writes every gate stripe as a transistor of its own, 128 in all. Fingers of one
model, width and length whose four terminals join the same nets are one device, and each
such group becomes one instance with ``m`` set to its number of fingers (80 instances).
Their junction areas and perimeters are summed on the net that each side joins, so the
total is unchanged. A finger that Magic writes with ``as=0`` gets, before the sum, the
junctions that the kit's subcircuit computes for it in that case, which is how it
simulated before. Every capacitor and resistor passes unchanged.

The merge changes no figure at the nominal corner. At tt the osc, startup and quad runs
printed the same figures, digit for digit, as those of the CI run of commit aea8ee0 on
Magic's own netlist, and the core bench's lags and frequencies were equal too. A quad run
took 197 CPU-seconds against 247 on Magic's netlist, and a core run 52 against 64.

Under mismatch the kit draws ``delvto`` and ``factuo`` with a sigma over
``sqrt(m w l)``, so a merged device spreads as the sum of its fingers did. Its ``dw``
and ``dl`` (4 nm and 2 nm, one sigma) are drawn once for all its fingers instead of once
for each, which is under 0.03 % of the width of any merged device. The samples are
drawn anew, because the seeds now meet fewer instances: the quad bench's ten samples gave
0.317 to 1.664 degrees on the merged netlist (four over 1 degree), against 0.194 to 1.141
(two over 1 degree) in the CI run of
aea8ee0 (``dev_q`` run at tt, made while this change was built).
