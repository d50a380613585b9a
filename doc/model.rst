==========
TROQ model
==========

1. Design
=========

The Python model (``troq/model.py``) describes one tank of the QVCO at the operating
amplitude. Every parameter comes from block simulations that the command bench
``model`` (``benches/model_bench.py``) runs at the same corner, on the QVCO core as
Magic extracts it from the drawn layout and every other block as its schematic. The
bench also runs two short transistor transients, one against which the model's
frequency is judged and one that gives the pushing of the bias lines. Both figures of the specification (phase noise and model agreement) are
printed at every corner.

All quantities are differential across one tank (TIP to TIN). The coil is the
specification's lumped troq_ind, L = 4 nH with R = 6.1 ohm in series. A is the peak of
the fundamental of the tank voltage, I_core and I_c are the peak fundamental currents of
the cross-coupled pair and of the coupler, m = I_c / I_core is the coupling ratio, and
phi is the lag of the coupler's current behind the other tank's voltage that drives it
(90 degrees would put the coupler current in phase with the tank).

**Frequency.** The oscillation sits where the tank's susceptance, with the coupler's
quadrature share, is zero:

.. math::

   \omega C + \mathrm{Im}\,\frac{1}{R + j\omega L} - \frac{m\, I_{core} \cos\varphi}{A} = 0

where C is the tank's large-signal capacitance at the band and control. Without the
last term this is the LC resonance. The coupler's lag below 90 degrees gives it a part
in quadrature with the tank, which moves the oscillation above the resonance.

**Loaded Q.** Q = omega C / (G_loss + Re 1/(R + j omega L)), with G_loss the losses of
the loads and cascodes.

**Quadrature error.** With x = 90 degrees - phi, the tank phase set by the coupler
moves with the quadrature error at the rate

.. math::

   \theta' = \frac{m (m + \cos x)}{1 + 2 m \cos x + m^2}

and a small mismatch between the I and Q tanks gives

.. math::

   \varepsilon = \frac{Q}{2\theta'}\,\frac{\Delta C}{C}
   + \frac{m \sin x}{2\theta' (1 + 2 m \cos x + m^2)}\,\frac{\Delta m}{m}
   + \frac{\Delta\varphi}{2}

At phi = 90 degrees the first term is the architecture's Q (1 + m)/m (ΔC / 2C) and the
second vanishes, and at phi = 0 the second is (Δm/m)/(2m). The standard deviation
of the error adds the three terms in quadrature, each from the standard deviation of
its difference over the mismatch samples. The skew bench adds 10 fF to each node of
the I tank, which is 5 fF more on C, and the model predicts its figure from the first
term.

**Phase noise.** The estimate adds a linear time-invariant term and the bias lines'
pushing:

.. math::

   \mathcal{L}(\Delta f) = \frac{\overline{i_n^2}/\Delta f}{4 C^2 A^2 (2\pi \Delta f)^2}
   + \sum_b \frac{(K_b\, v_b)^2}{2\, \Delta f^2}

The first term takes i_n as the noise current across the tank from a .noise run at the
core's bias point, with every device, the loads and both coils. It is an estimate,
because ngspice has no periodic noise analysis. The formula is that of one tank, so the
second tank of the QVCO is not credited.

NB feeds the tails of both cores and both couplers, and VBC the tail cascodes and the
coupler gates, so noise on either line moves all four in step. At the bias point that is
common mode, which the tank's noise current does not contain, but it moves the frequency.
In the second term v_b is the noise density of line b (V per root Hz) at the offset, and
K_b = df/dv_b is its pushing (Hz/V), so K_b v_b is frequency noise, and half its square
over the offset squared is the phase noise that it makes. The sum is over NB and VBC.
The supply's pushing is measured in the same way for the datasheet and is left out of
the sum, because the supply's noise is set by the user's regulator.

2. Parameters
=============

The table below gives each parameter and the block simulation that gives it. Every
deck is in ``benches/`` and runs in the corner's own folder with ``set num_threads=1``,
and the transients integrate with the trapezoidal rule and a 6 ps step limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - Deck
   * - L, R
     - AC run of one troq_ind, driven differentially
     - ``model_small.sp``
   * - G_loss
     - AC run of the core with its loads and without the coils, EN low (tails open),
       tank nodes held at their bias through 2 ohm drivers
     - ``model_small.sp``
   * - A, and the transistor frequency
     - transient of the core with its loads (``troq_core.inc``), band 4, VTUNE 0.6 V,
       started at full amplitude in the right sequence, 10 ns, the last 4 ns read;
       the amplitude must move less than 5 % over the last 2 ns, or the run is made
       again for 30 ns, after which the bench stops with an error
     - ``model_tran.sp``
   * - C, I_core
     - the core with its loads and without the coils, EN high, the I tank driven at A
       and a frequency from the small-signal capacitance, the Q tank held at its bias;
       C is the fundamental tank current in quadrature over omega A, and I_core the
       in-phase current less G_loss A
     - ``model_drive.sp``
   * - I_c, phi
     - the same with the Q tank driven at its own amplitude, lagging I by 90 degrees;
       the change of the I tank current is the I coupler's
     - ``model_drive.sp``
   * - i_n
     - .noise at the bias point of the core with its loads and both coils, test
       current and output across the I tank, at the model's frequency, with the
       sparse solver
     - ``model_noise.sp``
   * - C at bands 0 and 3
     - C of band 4 plus the change of the small-signal capacitance at the bias point;
       G_loss of each band; I_c, I_core, phi and A of band 4
     - ``model_small.sp``
   * - K_b of NB, VBC and VDD
     - transient of the core with its loads, band 4, VTUNE 0.6 V, started at full
       amplitude as ``model_tran.sp``, with one small pulse on each line in turn
       (section 3), 37 ns
     - ``model_push.sp``
   * - v_b of NB and VBC
     - .noise at the bias point of the core with its loads and both coils, output on
       the line, at the curve's offsets (100 kHz to 10 MHz, five points a decade) and
       once more at 1 MHz with each device's share, with the sparse solver
     - ``model_bias_noise.sp``
   * - spreads of ΔC/C, Δm/m, Δphi
     - 30 fixed-seed samples (seeds 1 to 30) with the kit's mismatch models at tt:
       ΔC from the extracted core's I and Q tanks at the bias point, Δm from the DC
       tail currents of schematic troq_lc_core and troq_coupler pairs placed on their
       own troq_bias, Δphi from the phase of the couplers' small-signal current
     - ``model_spread.sp``

The tails of the extracted core cannot be told apart by instance name, so the spread
of the coupling ratio and of the lag is taken from the schematic cells. The noise of
each device is assigned by the netlist: a MOS of the core whose gate is on NB is a
tail, and troq_bias, the coils, the rest of the core and the loads make the other
shares.

3. Pushing and bias-line noise
==============================

The pushing comes from one transient. From 10 ns each line is pulsed in turn, up at one
edge and back at the next, with 4.5 ns from edge to edge. The frequency of the
buffered I output (``troq/waveform.py``) and the mean of every line are read over the
last 3 ns before each edge and before the end of the run. NB and VBC are pulsed through
100 pF from a 1 ohm bench source. The 0.5 Mohm filters, with the 100 pF, hold the pulse on
the line for about 50 us, and the large capacitor holds each line while the others
move. VDD is pulsed at the supply source, ahead of the package resistance of the pins
include. Each pulse is read against the mean of the windows before and after it, which
cancels a steady drift of the oscillator, and the three pulses together solve

.. math::

   \Delta f_i = \sum_b K_b\, \Delta v_{b,i}

so a line that is dragged a little by another line's pulse does not bias that line's K.
In a run at tt on commit 2acf230 (schematic core, 2.4 Mohm filters), NB followed the VBC
pulse by 23 uV, which through NB's own pushing was 13 % of the frequency change of the
VBC pulse. The bench stops when a line does not return after its pulse, or
when the other lines move by more than a tenth of the pulse.

The table below gives the pulses in their order, with the step that reached each line in
that run.

.. list-table::
   :header-rows: 1

   * - Line
     - Bench step
     - On the line at tt
     - Reason for the place in the order
   * - VBC
     - 10 mV
     - 9.76 mV
     - first, because its pushing is small and the slow tail that the NB pulse leaves
       (about 40 kHz at tt) would swamp it
   * - NB
     - 4 mV
     - 3.55 mV
     -
   * - VDD
     - 10 mV
     - 9.99 mV
     - last, because the peak detector and VPK are slow to follow it back

The line densities v_b come from .noise at the core's bias point with the output on the
line. Because a kit's poly resistor can lose its noise in ngspice, the bench also runs
each line at 1 MHz with every device's share and stops when the resistors of troq_bias
give no thermal noise there. In the run on commit 2acf230, with 2.4 Mohm filters, the
filter resistor made 94 % of v_NB^2 (XRNB) and 95 % of v_VBC^2 (XRVB) at 1 MHz at tt. In
a scratch run at tt on that commit these shares were set against 4kT/R times the square
of Z, with R of a lone rhigh of the same size from a DC run (2.377 Mohm at 1 V) and the magnitude of Z, the line's impedance, from an AC run with a
test current into it. They agreed within
0.3 % on NB and 0.9 % on VBC, so the kit's rhigh makes its full thermal noise in .noise.

The step must be small enough for the pushing to be linear, and the reading precise
enough for the step. The table below gives K from the same deck with every step scaled
(scratch runs on commit 2acf230 through a command bench that calls the model bench's own
deck and reader, schematic core, 2.4 Mohm filters). Scale 1 is the bench. These runs were
not repeated on the present cells.

.. list-table::
   :header-rows: 1

   * - Corner, step scale
     - K_NB (MHz/V)
     - K_VBC (MHz/V)
     - K_VDD (MHz/V)
   * - tt, +1
     - 577.5
     - 8.8
     - -289.8
   * - tt, -1
     - 590.0
     - 11.4
     - -299.1
   * - tt, +2
     - 569.1
     - 7.9
     - -284.1
   * - tt, +0.5
     - 579.8
     - 9.1
     - -293.0
   * - ss_hot, +1
     - 292.1
     - -5.8
     - -301.5
   * - ss_hot, -1
     - 303.3
     - 1.6
     - -302.4
   * - ff_hot, +1
     - 321.6
     - 2.2
     - -66.8
   * - ff_hot, -1
     - 325.5
     - 5.6
     - -69.6

K_NB from the rising and the falling step agrees within 2.2 % at tt, 3.8 % at ss_hot and
1.2 % at ff_hot, and K_VDD within 3.2 %, 0.3 % and 4.2 %. At tt K_NB falls by about
2 MHz/V for each millivolt of step, the same for the four sizes, so the difference is the
curvature of the pushing and not an error of the reading. The bench's rising step reads
about 1 % below the slope at the bias point, which moves the NB term by 0.1 dB. K_VBC is
resolved only to a few MHz/V, and its sign at ss_hot is not known. That is far from
mattering: with the 8.9 nV per root Hz on VBC at tt of the CI run below, VBC alone would
reach -120 dBc/Hz near 160 MHz/V, and the bench reads 15.1 MHz/V or less in magnitude at
every corner.

The table below gives the pushing figures and the phase-noise terms of the model bench at
each corner, from the CI run named in section 4, with the drawn core extracted. The line
densities are the model's inputs from .noise, and the terms the model's.

.. include:: datasheet_tables.rst
   :start-after: .. begin model_pushing.
   :end-before: .. end model_pushing.

The bias lines' share is 12 to 20 dB below the LTI term, and NB makes most of it. The
total misses the stretch row (-112 dBc/Hz) at ss_hot and ff_hot on the LTI term alone.

4. Figures
==========

The table below gives the model's figures at each corner, from the model bench of the CI
run of commit d0946de (``.ci/run`` in a fresh clone, ``signoff run signoff/troq.toml``).
The CI runs of commits 5797706 and baf61e2 gave the same figures to the digits shown, in
this section and in sections 5 to 7.
The transistor frequency comes from the extracted core with its loads, and every other
figure is the model's. The CPU time is the one that the bench prints for its own
simulations (user plus sys), with the eight cores of the machine shared by eight runs.

.. include:: datasheet_tables.rst
   :start-after: .. begin model_figures.
   :end-before: .. end model_figures.

The model frequency is within 0.52 % of the transistor transient at every corner, against
the 1.5 % limit. It lies 1.1 % to 1.7 % above the LC resonance, and the large-signal
capacitance is 1 % to 5 % below the small-signal one, so neither part can be left out
against the limit. The tt run is the longest because it adds the 30 mismatch samples.

5. Phase noise
==============

In the CI run of section 4 the estimate, with the pushing term of section 3, meets the
-108 dBc/Hz row at every corner, from -115.1 dBc/Hz at ff_cold to -110.9 dBc/Hz at ff_hot,
and misses the -112 dBc/Hz stretch row at ss_hot and ff_hot. The worst corner is ff_hot,
where the noise current is greatest and the swing small. The figure below gives the
estimate at tt from 100 kHz to 10 MHz, both terms together, made by
``benches/plot_model_pn.py`` from ``model_pn_curve.txt`` of that tt run.

.. image:: model_pn_tt.png

The table below gives the shares of the noise current at the bias point, in percent.

.. include:: datasheet_tables.rst
   :start-after: .. begin model_shares.
   :end-before: .. end model_shares.

The tails and the NB reference reach the tank only as common mode at the bias point,
so their share of the LTI term is near zero. Their noise at the offset reaches the phase
through the pushing term of section 3 instead. Their noise near twice the carrier,
which the switching pair converts to phase noise, is not in the estimate, and neither is
flicker noise converted by the pair. The pair's noise is taken at the balanced bias
point, where its transconductance is greatest.

6. Quadrature
=============

The table below sets the model's predicted standard deviation of the quadrature error
beside the quad bench's mismatch runs. The spreads are from the tt run of section 4 (30
samples of the schematic cells). The quad figures are from the CI run of the same commit
(ten samples at tt, worst over every band code and three controls, extracted core) and
from the 100-sample sweep on commit 5797706 recorded in the TROQ long sweeps record, whose
quad bench gave the same ten samples as the CI run. The
model's figure is at band 4 and VTUNE 0.6 V.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - sigma of ΔC/C (model spread)
     - 0.045 %
   * - sigma of Δm/m (model spread, coupling_spread)
     - 0.528 %
   * - sigma of Δphi (model spread)
     - 0.19 degree
   * - predicted sigma of the quadrature error, band 4
     - 0.32 degree
   * - sweep, sigma of the signed error at band 4, 0.6 V (100 samples)
     - 0.291 degree
   * - sweep, largest sigma at one point (band 2, 0.2 V)
     - 0.393 degree
   * - sweep, worst of 100 samples, every band
     - 1.243 degrees, 12 of 100 above 1 degree
   * - quad bench in CI, worst of ten samples, every band
     - 1.195 degrees, two of ten above 1 degree

Taken one at a time with the model's quality factor, ratio and lag at tt, the
capacitance term gives 0.29 degree of the predicted 0.32, the ratio term 0.10 and the lag
term 0.10. The ratio and lag terms, which made most of the prediction before, fell with
the larger tail units (TROQ design notes, note 32) and the wider coupler series
resistors (note 36). The prediction at band 4 is 9 % above the sweep's sigma at the same
point. The ratio and lag spreads come from mismatch runs of the schematic cells, not of
the drawn core. The spread of Δm/m, 0.528 %, is within the 0.6 % that the design review budgeted
(TROQ design review of the architecture, finding R5), which the project's
coupling_spread row holds.

The table below sets the model's prediction of the skew bench's figure beside the
bench's own, from the CI run of section 4 (extracted core). The bench's figure is
the worst of bands 0 and 3.

.. list-table::
   :header-rows: 1

   * - Figure (degree per fF)
     - tt
     - ss_cold
   * - model, band 0
     - 0.385
     - 0.459
   * - model, band 3
     - 0.280
     - 0.318
   * - model, band 4
     - 0.266
     - 0.306
   * - model, worst of bands 0 and 3
     - 0.385
     - 0.459
   * - skew bench, band 0
     - 0.239
     - 0.300
   * - skew bench, band 3
     - 0.194
     - 0.233
   * - skew bench, worst of bands 0 and 3
     - 0.239
     - 0.300

The bench's bands are its lag changes over the added capacitance that it prints (10.0 fF
at tt, 9.0 fF at ss_cold, where the MIM is thin). The model is 61 % (tt) and 53 %
(ss_cold) above the bench at band 0, and 44 % and 37 % at band 3. Its band 0 and band 3
figures take the coupler's current, lag and amplitude of band 4, while the band weights
of the tails give band 0 a coupler-to-core ratio of 1.5 in units against 1.0 at band 4,
which the model leaves out. That does not explain band 3, and the cause of the rest was
not isolated: the model overstates this sensitivity, so it is a safe bound and not a
prediction.

7. Planted faults
=================

Two planted faults act on the bias, and both were run in the CI run of section 4 at
every corner. The table below gives the figures that they move at tt, beside the
unpatched run.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - unpatched
     - ``reference_wide``
     - ``bias_filter_shorted``
   * - tail bench, worst tail off its design (%, limit 5)
     - 3.02
     - 52.2
     - not run
   * - amp_i_v (V)
     - 0.621
     - not run
     - 0.623
   * - k_nb_mhz_per_v (MHz/V)
     - 446.8
     - not run
     - 445.9
   * - vn_nb_nv_rthz (nV per root Hz)
     - 1.59
     - not run
     - 8.05
   * - pn_lti_dbc (dBc/Hz)
     - -113.5
     - not run
     - -113.6
   * - pn_bias_dbc (dBc/Hz, limit -120)
     - -125.9
     - not run
     - -111.9
   * - pn_1mhz_dbc (dBc/Hz, limit -108)
     - -113.3
     - not run
     - -109.6

The fault ``reference_wide`` (``tests/faults/reference_wide.patch``) draws the reference
unit XMR of troq_bias 16 um wide, two units, in place of 8 um, so every tail mirrors about
half its current. signoff runs the tail bench on it, which read the tails 47.2 % to
52.9 % below their design over the corners and failed tail_current; the worst at tt was
the I core's tail at band 7, at 0.478 of its design.

The fault ``bias_filter_shorted`` (``tests/faults/bias_filter_shorted.patch``) gives the
NB filter resistor XRNB a length of 153 nm in place of 153 um, so it is about 0.5 kohm in
place of 0.5 Mohm, and the filter's corner moves from about 15 kHz to about 15 MHz. The
noise on NB at 1 MHz rises fivefold, and the bias lines' share rises to -111.9 dBc/Hz at
tt and -116.6 dBc/Hz at best over the corners, which fails bias_noise at every corner.
