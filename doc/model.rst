==========
TROQ model
==========

1. Design
=========

The Python model (``troq/model.py``) describes one tank of the QVCO at the operating
amplitude. Every parameter comes from block simulations that the command bench
``model`` (``benches/model_bench.py``) runs at the same corner, on the QVCO core as
Magic extracts it from the drawn layout and every other block as its schematic. The
bench also runs a short transistor transient, against which the model's frequency is
judged. Both figures of the specification (phase noise and model agreement) are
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

**Phase noise.** The linear time-invariant estimate

.. math::

   \mathcal{L}(\Delta f) = \frac{\overline{i_n^2}/\Delta f}{4 C^2 A^2 (2\pi \Delta f)^2}

takes i_n as the noise current across the tank from a .noise run at the core's bias
point, with every device, the loads and both coils. It is an estimate, because ngspice
has no periodic noise analysis. The formula is that of one tank, so the second tank of
the QVCO is not credited.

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
   * - spreads of ΔC/C, Δm/m, Δphi
     - ten fixed-seed samples (seeds 1 to 10) with the kit's mismatch models at tt:
       ΔC from the extracted core's I and Q tanks at the bias point, Δm from the DC
       tail currents of schematic troq_lc_core and troq_coupler pairs placed on their
       own troq_bias, Δphi from the phase of the couplers' small-signal current
     - ``model_spread.sp``

The tails of the extracted core cannot be told apart by instance name, so the spread
of the coupling ratio and of the lag is taken from the schematic cells. The noise of
each device is assigned by the netlist: a MOS of the core whose gate is on NB is a
tail, and troq_bias, the coils, the rest of the core and the loads make the other
shares.

3. Figures
==========

The table below gives the model's figures at each corner, from the model bench of the CI
run of commit f91d8d5 (``signoff run signoff/troq.toml``). The transistor frequency comes
from the extracted core with its loads, and every other figure is the model's. The CPU
time is the one that the bench prints for its own simulations (user plus sys), with the
eight cores of the machine shared by eight runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - transistor frequency, extracted core (GHz)
     - 2.3458
     - 2.4901
     - 2.2991
     - 2.2418
     - 2.4025
   * - model frequency (GHz)
     - 2.3457
     - 2.4877
     - 2.2984
     - 2.2404
     - 2.4028
   * - LC resonance (GHz)
     - 2.3268
     - 2.4724
     - 2.2805
     - 2.2293
     - 2.3789
   * - f_err_pct (%, limit 1.5)
     - 0.001
     - 0.098
     - 0.033
     - 0.064
     - 0.014
   * - C, large-signal (pF)
     - 1.170
     - 1.036
     - 1.218
     - 1.274
     - 1.119
   * - C, small-signal at the bias point (pF)
     - 1.197
     - 1.086
     - 1.247
     - 1.287
     - 1.140
   * - loaded Q
     - 7.83
     - 8.15
     - 7.42
     - 7.31
     - 8.07
   * - A (V)
     - 0.649
     - 0.788
     - 0.541
     - 0.522
     - 0.737
   * - I_core, I_c (mA)
     - 1.00, 0.50
     - 1.07, 0.54
     - 0.94, 0.41
     - 0.93, 0.38
     - 1.06, 0.59
   * - m
     - 0.50
     - 0.50
     - 0.44
     - 0.41
     - 0.56
   * - phi (deg)
     - 53.1
     - 59.1
     - 52.4
     - 58.1
     - 50.9
   * - i_n (pA per root Hz)
     - 15.3
     - 13.0
     - 17.0
     - 19.8
     - 13.7
   * - pn_1mhz_dbc (dBc/Hz, limit -108)
     - -116.0
     - -118.0
     - -113.8
     - -112.6
     - -117.6
   * - CPU time (s)
     - 78.5
     - 63.1
     - 42.9
     - 43.1
     - 44.4

The model frequency is within 0.1 % of the transistor transient at every corner. It
lies 0.5 % to 1.0 % above the LC resonance, and the large-signal capacitance is 1 % to
5 % below the small-signal one, so neither part can be left out against the 1.5 %
limit. The tt run is the longest because it adds the ten mismatch samples. The real
part of the tank admittance at A, which would be zero for a model that also set the
amplitude, is 0.10 to 0.14 mS against the 2.0 to 2.5 mS of the tank's losses.

4. Phase noise
==============

The estimate is met at every corner, and the stretch row (-112 dBc/Hz) as well. The
worst corner is ff_hot, where the swing is least and the noise current greatest. The
figure below gives the estimate at tt from 100 kHz to 10 MHz, made by ``make model-pn``
from the same tt run (``benches/plot_model_pn.py``, written to ``build/`` and copied
here).

.. image:: model_pn_tt.png

The table below gives the shares of the noise current at the bias point.

.. list-table::
   :header-rows: 1

   * - Share (%)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - core (pairs, couplers, gate resistors, varactors, bank)
     - 83.2
     - 85.2
     - 81.1
     - 81.4
     - 84.5
   * - coils
     - 16.7
     - 14.7
     - 18.8
     - 18.5
     - 15.4
   * - tails (gate on NB)
     - 0.004
     - 0.005
     - 0.004
     - 0.003
     - 0.005
   * - troq_bias (NB reference)
     - 0.001
     - 0.003
     - 0.000
     - 0.000
     - 0.002
   * - loads (buffers, detector, dividers, wires)
     - 0.11
     - 0.10
     - 0.14
     - 0.11
     - 0.12

The tails and the NB reference reach the tank only as common mode at the bias point,
so their share of this linear estimate is near zero. Their noise near twice the carrier,
which the switching pair converts to phase noise, is not in the estimate, and neither is
flicker noise converted by the pair. The pair's noise is taken at the balanced bias
point, where its transconductance is greatest.

5. Quadrature
=============

The table below sets the model's predicted standard deviation of the quadrature error
beside the quad bench's mismatch runs. The spreads are from the tt run of section 3. The
quad figures are from the CI run of the same commit (ten samples at tt, worst over every
band code and three controls, extracted core) and from the 100-sample sweep recorded in
the TROQ long sweeps record. The model's figure is at band 4 and VTUNE 0.6 V.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - sigma of ΔC/C (model spread)
     - 0.056 %
   * - sigma of Δm/m (model spread)
     - 1.09 %
   * - sigma of Δphi (model spread)
     - 0.44 degree
   * - predicted sigma of the quadrature error, band 4
     - 0.47 degree
   * - sweep, sigma of the signed error at band 4, 0.6 V (100 samples)
     - 0.648 degree
   * - sweep, largest sigma at one point (band 0, 0.6 V)
     - 0.702 degree
   * - quad bench in CI, worst of ten samples, every band
     - 1.228 degrees, one of ten above 1 degree

The ratio and lag terms make most of the predicted sigma, and the capacitance term
little, because the kit draws one MIM variation for every capacitor and the varactors
are large. The prediction at band 4 is 27 % below the sweep's sigma at the same point.
The ratio and lag spreads come from mismatch runs of the schematic cells, not of the
drawn core, and the cause of the difference was not isolated. The spread
of Δm/m, 1.09 %, is above the 0.6 % that the design review budgeted (TROQ design review
of the architecture, finding R5).

The table below sets the model's prediction of the skew bench's figure beside the
bench's own, from the CI run of section 3 (extracted core). The bench's figure is
the worst of bands 0 and 3.

.. list-table::
   :header-rows: 1

   * - Figure (degree per fF)
     - tt
     - ss_cold
   * - model, band 0
     - 0.437
     - 0.510
   * - model, band 3
     - 0.316
     - 0.361
   * - model, band 4
     - 0.303
     - 0.350
   * - model, worst of bands 0 and 3
     - 0.437
     - 0.510
   * - skew bench, worst of bands 0 and 3
     - 0.374
     - 0.394

The model is 17 % (tt) and 29 % (ss_cold) above the bench. Its band 0 figure takes the
coupler's current, lag and amplitude of band 4, while the tails grow by one unit a
band step and the swing rises toward band 0, which the model leaves out.

6. Planted fault
================

The fault ``reference_wide`` (``tests/faults/reference_wide.patch``) draws the
reference diode of troq_bias 8 um wide in place of 4 um, so every tail mirrors about
half its current. It was run through ``signoff sim`` at tt, ss_hot and ff_hot in a
patched copy of the project. At tt the tank amplitude fell from 0.65 V to 0.29 V, and the
estimate rose from -116.0 to -107.5 dBc/Hz, which fails phase_noise. At ss_hot and ff_hot
the amplitude still fell by 6.6 % and 10.6 % over the last 2 ns of the 10 ns transient,
so the bench ran it again for 30 ns, and the estimate read -104.3 and -101.4 dBc/Hz,
which fail the row by 3.7 and 6.6 dB. The fault was not run at ss_cold and ff_cold.
