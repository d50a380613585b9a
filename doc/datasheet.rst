===============
TROQ datasheet
===============

2.4 GHz quadrature LC oscillator hard macro, IHP SG13G2 (sg13_lv devices)

1. Description
==============

TROQ is a quadrature VCO for the 2.36 to 2.50 GHz radio of a duty-cycled wearable patch. Two
cross-coupled NMOS LC cores are coupled in quadrature, and each coupling pair drives its own
node, which a cascode isolates from the tank. The other core's loading therefore stays off the
tank, and neither the tuning range nor the locking shrinks with the coupling. A 3-bit MIM band
bank and MOS varactors tune each tank. Buffered I and Q outputs drive the mixer, a peak
detector reports the tank amplitude, and a test mode divides the VCO by 4 and counts it
against a reference clock, so a production tester reads the frequency on low-speed pins.

The macro has the following features:

- one supply of 1.08 to 1.32 V, -20 to 85 C;
- 2.36 to 2.50 GHz covered at every corner by 8 bands and a control voltage of 0.2 to 1.0 V;
- I/Q phase error within 3 degrees without trim, over corners and mismatch;
- start-up within 100 ns of enable;
- differential outputs of at least 400 mVpp into 150 fF each;
- supply current of at most 12 mA at typical, 1.2 V and 27 C (8.5 mA at band 4);
- a test-mode counter of the VCO divided by 4, with a 25-bit result;
- a peak detector output for the tank amplitude.

The tank coils are lumped 4 nH differential models with a Q of 10, outside the drawn core.

2. Pins
=======

The macro (``troq_top``) has the pins in the table below. Every CMOS pin swings between VSS
and VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IREF
     - input
     - 50 uA reference current into the pin
   * - EN
     - input
     - oscillator enable, high active
   * - VTUNE
     - input
     - control voltage, 0.2 to 1.0 V
   * - B[2:0]
     - input
     - band code, 7 has the most capacitance and the lowest band
   * - OUT_IP, OUT_IN, OUT_QP, OUT_QN
     - output
     - buffered I and Q for 150 fF each, Q lagging I by 90 degrees
   * - PKD_OUT, PKD_REF
     - output
     - peak detector, the difference tracks the tank amplitude
   * - TEST
     - input
     - test mode, turns on the divider chain, converter and counter
   * - REF_CLK
     - input
     - counter reference clock, 1 to 100 MHz
   * - RST_N
     - input
     - counter reset, active low, asserted asynchronously
   * - WIN[3:0]
     - input
     - count window of 2^WIN reference cycles
   * - COUNT[24:0]
     - output
     - latched count of the VCO divided by 4
   * - DONE
     - output
     - high while COUNT holds a finished measurement
   * - ERR
     - output
     - high with DONE when the window saw no DIV4 edge or the hand-back timed out

3. Modes
========

The modes are given in the table below.

.. list-table::
   :header-rows: 1

   * - EN
     - TEST
     - Mode
   * - high
     - low
     - Normal. The oscillator, buffers and peak detector run, and the divider chain and
       counter are off.
   * - low
     - low
     - Power-down. Every tail is open at its source switch and the outputs rest at VDD.
       IREF still runs down the reference stack, so NB and VBC stay biased, and from VDD
       only the VPK divider and leakage draw current (0.4 to 3.1 uA).
   * - high
     - high
     - Test. The divider chain runs beside the oscillator, and the counter measures once
       after each rise of TEST, then holds COUNT with DONE.
   * - low
     - high
     - The divider has no bias, and the counter ends in DONE with ERR and COUNT 0.

VDD and IREF must be present for at least 40 us before EN rises. While EN is low, IREF
charges NB through its 0.5 Mohm filter into 10 pF, and the one-shot that bypasses the filter
acts only after EN, so after power-up NB takes tens of microseconds to reach its level (at
ss_cold it is 45 mV low after 20 us and 4 mV low after 40 us). EN raised sooner, while NB is
still charging through its filter, starts the tails short of their current, and the start-up
then slows and can fail its 100 ns, as it does at ss_cold after a wait of 15 us (table
below). When EN rises after that wait, a one-shot bypasses the NB and VBC filters for about
240 ns, so the enable kick settles through the reference, and the tanks reach their
amplitude within 1 dB in 9.9 to 17.9 ns. At the slow corners NB is still about 10 mV below
its level before EN at that point and about 2 mV below when the bypass ends, and it returns
through the filter over tens of microseconds (operating table, section 5). In test mode the
first DIV4 edge follows EN by 12 to 38 ns, because the buffer outputs grow with their bias
and the dividers wait for about 0.6 Vpp at their input, so a measurement should start at
least 100 ns after EN.

The table below gives the start-up in ns against the wait from power-up to EN. The figures
come from power-up runs of the whole macro on commit 557d4db, outside CI, with the
extracted core, band 4, VTUNE 0.6 V, 150 fF on each output, and IREF 50 uA with 2 Mohm and
0.5 pF beside it. VDD and IREF rose from 0 V in 1 ns with EN low, the startup bench's kick
on I followed EN, and each run lasted 150 ns after EN. The start-up is the time after EN
from which both tanks stay within 1 dB of the amplitude of a run started from the operating
point with EN high. A dash marks a wait that was not run.

.. list-table::
   :header-rows: 1

   * - Wait (us)
     - ss_cold
     - ss_hot
     - tt
     - ff_hot
     - ff_cold
   * - 10
     - missed, 2.5 dB low at 100 ns
     - missed, 1.4 dB low at 100 ns
     - \-
     - \-
     - \-
   * - 15
     - missed, 1.4 dB low at 100 ns
     - 72.1
     - \-
     - \-
     - \-
   * - 20
     - 88.5
     - 41.1
     - 24.6
     - 16.4
     - 9.1
   * - 30
     - 33.8
     - 23.0
     - \-
     - \-
     - \-
   * - 40
     - 11.6
     - 22.0
     - 11.3
     - 11.8
     - 8.2
   * - 50
     - 11.1
     - 22.5
     - \-
     - \-
     - \-
   * - 60
     - 11.1
     - \-
     - \-
     - \-
     - \-

The least wait is 20 us, set by ss_cold, where NB charges slowest. The 40 us of the
operating conditions is twice that, and at the slow corners it gives the same start-up as
50 and 60 us within 0.5 ns. These figures are later than the startup bench's,
which starts at band 0 or 7 from the operating point with EN low and judges against its
own run's end.

The band code and VTUNE may change while the oscillator runs. The frequency follows within
one 7 ns step of the tune bench, also for a step from band 0 to 7 and back, and the tail
currents follow the band code.

4. Operating conditions
=======================

The macro is specified under the conditions in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - IREF
     -
     - 50
     -
     - uA
   * - VDD and IREF present before EN
     - 40
     -
     -
     - us
   * - VTUNE, specified tuning
     - 0.2
     -
     - 1.0
     - V
   * - VTUNE, allowed
     - 0
     -
     - VDD
     - V
   * - REF_CLK
     - 1
     -
     - 100
     - MHz
   * - Load on each output
     -
     - 150
     -
     - fF

Outside 0.2 to 1.0 V the frequency flattens but keeps rising with VTUNE. At VTUNE 0 V the
varactors see the full tank peak, and the tune bench holds every device on the tanks within
1.65 V there.

5. Electrical characteristics
=============================

.. include:: datasheet_tables.rst
   :start-after: .. begin run.
   :end-before: .. end run.

The table below gives every row of the specification and the project's own rows at each
corner, worst over the row's bench. The Source column says whether the figure comes from a
bench on the extracted core, on schematics only, or from the model. Signoff's own record
labels all of them "schematic", because only the core is extracted.

.. include:: datasheet_tables.rst
   :start-after: .. begin rows.
   :end-before: .. end rows.

The corners, and the figures of the benches that the rows do not list, are given in the
table below. Each row names its bench. The pushing figures are the frequency's slope with
a small step on each line, from the model bench's transient on the extracted core.

.. include:: datasheet_tables.rst
   :start-after: .. begin operating.
   :end-before: .. end operating.

The supply current depends on the band code, because the tails of the cores and couplers
grow with it. The table below gives the mean supply current in mA of the macro in normal
mode at each band code and corner, the largest over that band's points of the tune
bench's running transient (mean over whole periods, core with its loads).

.. include:: datasheet_tables.rst
   :start-after: .. begin supply.
   :end-before: .. end supply.

The specification's supply row holds at typical, 1.2 V and 27 C, where the osc bench reads
it at band 4. Band 7 draws the most, 9.6 mA at tt and 10.3 mA at ff_cold.

The drawn core alone was checked and simulated by its own configuration in the same run,
with the results below.

.. include:: datasheet_tables.rst
   :start-after: .. begin core.
   :end-before: .. end core.

6. Tuning
=========

The table below gives each band's frequency in GHz at VTUNE 0.2 V and 1.0 V, from the tune
bench on the extracted core.

.. include:: datasheet_tables.rst
   :start-after: .. begin tuning.
   :end-before: .. end tuning.

The figure below shows each band at VTUNE 0.2, 0.6 and 1.0 V at tt, and at the corners of the
least and the most tank capacitance. It was drawn by ``make datasheet-plots`` from the quad
bench of the CI run named in section 5, on the extracted core.

.. image:: tuning.png
   :alt: Frequency against VTUNE for bands 0 to 7

The fractional-N loop that will close around TROQ needs the tuning gain. The table below
gives the mean gain Kvco in MHz/V between VTUNE 0.2 and 1.0 V, from the tune bench's
frequencies at those points.

.. include:: datasheet_tables.rst
   :start-after: .. begin kvco.
   :end-before: .. end kvco.

The MOS varactors make the gain rise steeply with VTUNE. The table below splits it at
0.6 V, from the quad bench's frequencies at 0.2, 0.6 and 1.0 V, in MHz/V. The loop must
stay stable over the whole spread, or settle its control in the upper half of the range.

.. include:: datasheet_tables.rst
   :start-after: .. begin kvco_halves.
   :end-before: .. end kvco_halves.

7. Quadrature
=============

The figure below shows the buffered I and Q outputs over the last 2 ns of osc run 1 at tt
(band 4, VTUNE 0.2 V), from the whole circuit with the extracted core in the CI run named in
section 5.

.. image:: osc_tt.png
   :alt: I and Q differential outputs at tt

The quad bench judges every band code at VTUNE 0.2, 0.6 and 1.0 V. The table below gives its
worst error in each of the ten fixed-seed mismatch samples at tt, on the extracted core.

.. include:: datasheet_tables.rst
   :start-after: .. begin mismatch.
   :end-before: .. end mismatch.

The figure below shows the same samples against the 3 degree limit and the 1 degree stretch
goal. It was drawn by ``make datasheet-plots`` from the values of that run. A longer sweep of
100 samples on commit 5797706, whose quad bench gave the same ten samples as the run of
section 5, recorded in the TROQ long sweeps record, gave 1.243 degrees
at worst, none over 3 degrees and 12 over 1 degree, with a sigma of 0.39 degree at the
worst point (band 2, 0.2 V).

.. image:: quad_mismatch.png
   :alt: Quadrature error of each mismatch sample

These figures hold for I and Q coils of equal inductance with equal wiring, as in every
bench, and an imbalance between the tanks adds error at the skew bench's rate
(quad_sensitivity, section 5), 0.24 degree at tt and 0.30 degree at ss_cold for each
femtofarad more on both I tank nodes at bands 0 and 3. A coil with 0.5 % more inductance
than its partner acts like 0.5 % more capacitance on its tank, 9 to 11 fF on each node at
those bands (the model's tank capacitance, scaled to each band by its frequency), and so
adds about 2.2 to 2.7 degrees, most of the 3 degree limit.

8. Phase noise
==============

The phase noise is an estimate of the Python model, because ngspice has no periodic noise
analysis (TROQ model, section 1). It takes the noise current across one tank from a .noise
run at the core's bias point, with every device of the extracted core, the loads and the
coils, and the tank's capacitance and the amplitude from the model bench's transient. To
that it adds the noise of the bias lines NB and VBC, which move all four tails in step: each
line's noise density from .noise, times its frequency pushing from a transient with a small
step on the line (TROQ model, section 3). The estimate at 1 MHz offset at band 4, VTUNE
0.6 V, is given for each corner in the table of section 5 (phase_noise), -110.9 dBc/Hz at
ff_hot to -115.1 dBc/Hz at ff_cold in the CI run named there, against the specification's
-108 dBc/Hz. The bias lines' share is -125.3 dBc/Hz or lower (bias_noise).

The figure below shows the estimate against offset at tt, both terms together, from that
run's model bench. It was drawn by ``benches/plot_model_pn.py`` (``make model-pn`` draws it
from a new run).

.. image:: model_pn_tt.png
   :alt: Phase-noise estimate against offset at tt

The tank term is linear and time-invariant. It credits neither the second tank of the QVCO
nor the cyclostationary shape of the device noise, and it leaves out flicker noise converted
up to the carrier and the tail noise near twice the carrier, which the estimate at the bias
point sees only in common mode. The supply's own pushing (section 5) is left out of the
estimate, because the supply's noise is the user's regulator's.

9. Test mode
============

In test mode the VCO, divided by 4, is counted over 2^WIN cycles of REF_CLK, and the
frequency is

.. math::

   f_{VCO} = \frac{4 \cdot COUNT \cdot f_{REF}}{2^{WIN}}

within one count. The window opens 16 reference cycles after the synchronised rise of TEST,
and DONE rises a few reference cycles after it closes. The table below gives the count
bench's results, with the frequency taken from the same waveform and the quad bench's
frequency at the same setting in normal mode.

.. include:: datasheet_tables.rst
   :start-after: .. begin count.
   :end-before: .. end count.

The production test, with its dead-VCO screen, guard bands and test time, is given in the
TROQ production test procedure.

10. Layout
==========

The core (cores, couplers, varactors and band banks) is drawn by a KLayout script with the
PDK's cells and measures 301 by 326 um. Its I and Q halves are mirror images, and the tail
units (4 um fingers) and their switches and cascodes (2 um fingers) are interleaved in one
common-centroid row. Every part of its N+ Activ lies within 20 um of a substrate tie
(LU.b): each transistor row has a tie under it, and the tank and bank rows, whose fingers
are up to 32 and 48 um tall, have a second one at their end. The bias, buffers, dividers, converter and peak
detector are simulated as schematics with estimated wire loads, and the counter is RTL. The figure below shows the
drawn core, plotted from the GDS that ``make layout`` writes.

.. image:: qvco_layout.png
   :alt: Drawn QVCO core
