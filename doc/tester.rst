==============================
TROQ production test procedure
==============================

The production test reads TROQ on its low-speed pins only. The VCO is divided by 4 in the
macro and counted over a window of reference clocks by the test-mode counter, so the tester
needs a DC supply, a reference current, a few static logic levels, one clock of 1 to 100 MHz
and a 25-bit parallel read. The I and Q outputs are not probed. Unless stated otherwise, every
figure below comes from the CI run of commit d0946de (``signoff run signoff/troq.toml``, the run
that the README's results name) through the datasheet's generated tables
(``make datasheet-tables``). In that run the QVCO core is simulated as extracted from its drawn layout and every other block as
its schematic.

1. Pins used
============

The tester drives and reads the pins in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Tester resource
     - Setting or reading
   * - VDD, VSS
     - supply with current measurement
     - 1.2 V (1.08 to 1.32 V)
   * - IREF
     - current source into the pin
     - 50 uA
   * - EN, TEST, RST_N
     - static logic drivers
     - VSS or VDD
   * - B[2:0]
     - static logic drivers
     - band code 0 to 7
   * - VTUNE
     - DC voltage source
     - 0.2 V and 1.0 V
   * - WIN[3:0]
     - static logic drivers
     - 10 in the procedure below
   * - REF_CLK
     - clock source
     - 10 MHz in the procedure below (1 to 100 MHz allowed)
   * - COUNT[24:0], DONE, ERR
     - logic comparators
     - read once DONE is high
   * - PKD_OUT, PKD_REF
     - DC voltmeter, differential
     - PKD_OUT - PKD_REF

2. Power-up and enable
======================

The part is powered with EN, TEST and RST_N low, IREF at 50 uA, VTUNE at 0.6 V and band
code 4. RST_N is then raised and stays high for the rest of the test. With EN still low the
supply current is measured against the power-down figure. EN is raised no sooner than 40 us
after VDD and IREF were applied, because NB charges through its filter while EN is low, and
EN raised sooner can fail the 100 ns start-up (TROQ datasheet, section 3, from power-up runs
outside CI). The startup bench settles to within 1 dB of the final amplitude in 17.9 ns at
its worst corner (ss_hot), and in test mode the first DIV4 edge came at most 38 ns after EN
(TROQ design notes, note 35), so a wait of 1 us after EN before the next step leaves a wide
margin. The supply current in normal mode is then measured. The specification holds it to
12 mA at typical, 1.2 V and 27 C only, and the osc bench read 8.03 to 8.99 mA over the five
corners at band 4. The datasheet gives it at every band code (TROQ datasheet, section 5).

The table below gives the figures that bound these two readings. Each row names its bench.

.. include:: datasheet_tables.rst
   :start-after: .. begin operating.
   :end-before: .. end operating.

3. Count measurement
====================

3.1 Definition
--------------

The counter (``rtl/troq_count.sv``) counts rising edges of DIV4, the VCO divided by 4, while
its window is open. The window opens 16 reference cycles after TEST's rise has passed a
two-stage synchroniser, and it lasts exactly 2^WIN cycles of REF_CLK. WIN is sampled until
the window opens. The VCO frequency follows from the latched word as

.. math::

   f_{VCO} = \frac{4 \cdot COUNT \cdot f_{REF}}{2^{WIN}}

Both window edges are taken into the DIV4 domain through a two-stage synchroniser, so COUNT
is within 1 of the exact number of DIV4 periods in the window. One count is therefore the
resolution, 4 f_REF / 2^WIN. The counter's self-checking RTL bench (``make count-rtl``, and
``make count-rtl-long`` for WIN 15) checks exactly this bound of 1 at WIN 0 to 15 and
reference clocks of 1 to 100 MHz.

After the window has closed, the DIV4 domain flushes its registered carries for six DIV4
cycles and hands the word back by a toggle, and DONE rises with COUNT valid. If no hand-back
arrives within 2^WIN + 32 reference cycles of the window opening, or the window saw no DIV4
edge, DONE rises with ERR high and COUNT reads 0. COUNT and DONE hold until TEST falls, and
TEST falling resets both clock domains at once and aborts any measurement under way.

The table below gives the window and the resolution at a 10 MHz reference, computed from the
formula above, with the count of a 2.43 GHz VCO. COUNT has 25 bits (33,554,431 at most), and
the highest frequency of any band in the CI run, 2.9102 GHz at ss_cold, gives 23,840,358
counts at WIN 15 and a 1 MHz reference, so the word never wraps.

.. list-table::
   :header-rows: 1

   * - WIN
     - Window (us)
     - COUNT at 2.43 GHz
     - Resolution (kHz)
     - Resolution (ppm)
   * - 2
     - 0.4
     - 243
     - 10000
     - 4115
   * - 6
     - 6.4
     - 3888
     - 625
     - 257
   * - 10
     - 102.4
     - 62208
     - 39.06
     - 16.1
   * - 12
     - 409.6
     - 248832
     - 9.77
     - 4.0
   * - 15
     - 3276.8
     - 1990656
     - 1.22
     - 0.50

The procedure uses WIN 10 at 10 MHz, because 39 kHz is far finer than every margin below
and a measurement then takes about 0.1 ms.

3.2 One measurement
-------------------

A measurement is made as follows:

1. Set B[2:0] and VTUNE, and wait until the tester's VTUNE source has settled. The macro
   itself follows a band or control step within one 7 ns step of the tune bench.
2. Raise TEST. The divider chain and converter start at once.
3. Wait for DONE, at most 2^WIN + 60 reference cycles after TEST rises.
4. Read COUNT and ERR. A measurement with ERR high, or with DONE still low at the end of the
   wait, fails the part.
5. Lower TEST for at least two reference cycles before the next measurement (the count bench
   holds it low for 20 ns at 100 MHz).

The table below gives the intervals of the count bench's first run at tt, measured on its
waveform. The bench runs at WIN 2 with a 100 MHz reference, because ngspice can't simulate
a window of 0.1 ms.

.. include:: datasheet_tables.rst
   :start-after: .. begin timing.
   :end-before: .. end timing.

By the RTL, the hand-back after the window takes about ten DIV4 periods (under 20 ns)
and three reference cycles, so at 10 MHz DONE follows the window within 4 cycles, as at
100 MHz. One measurement at WIN 10 and 10 MHz then takes about 2^10 + 24 reference
cycles with the low time of TEST, or 104.8 us.

4. Dead-VCO screen
==================

A free-running divider chain still counts near 2.4 GHz when the VCO is dead but the chain is
biased, so a count alone does not prove that the VCO runs. Two readings are taken at band 4,
and both must pass before any count is accepted.

The first is the peak detector. PKD_OUT follows the highest tank peak and PKD_REF is a
replica with its inputs at VDD, the tanks' DC level, so PKD_OUT - PKD_REF reads the tank's
peak above VDD less a small follower offset. The table below gives the difference with the
VCO stopped (the operating point of the tune bench, before its start state is applied) and
the least mean difference over the tune bench's points with the VCO running. PKD_REF is not
saved during the tune transient, so the running figure takes PKD_REF from the same run's
operating point. The detector's followers were not part of any mismatch run.

.. include:: datasheet_tables.rst
   :start-after: .. begin detector.
   :end-before: .. end detector.

A running VCO must read at least 26 mV, the midpoint of the stopped and the least running
reading, rounded. The test is made at band 4 and VTUNE 0.6 V after enable.

The second reading is the count's move with VTUNE. Band 4 is counted at VTUNE 0.2 V and
1.0 V. The least span of band 4 over the corners is 83.3 MHz (ff_hot), and the VCO must move
by at least half of it, 41.65 MHz, which is 1066 counts at WIN 10 and 10 MHz. A free-running
divider does not follow VTUNE and fails this reading. Without IREF, or with EN low, the
divider has no bias and the measurement ends in DONE with ERR and COUNT 0 (countidle bench,
rows count_noiref and count_enlow, met at every corner).

5. Band coverage
================

Every band code from 0 to 7 is counted at VTUNE 0.2 V and at 1.0 V, which gives 16
measurements including the two of section 4. The part passes when the intervals between
each band's two frequencies, each shrunk by the guard band g of section 6 at both ends,
join into one span that reaches from 2.36 GHz or lower to 2.50 GHz or higher. This is the
specification's tuning row, read on the tester.

The table below gives the margins that the CI run leaves for this test, from the tune
bench's frequencies at the control ends. The least overlap of adjacent bands falls at bands
6 and 7, below the specified range, and the range itself is covered with more than 95 MHz
to spare at each end and every corner.

.. include:: datasheet_tables.rst
   :start-after: .. begin coverage.
   :end-before: .. end coverage.

6. Guard bands
==============

The tester reads the frequency in test mode, while the specification holds normal mode. The
table below compares the count bench's frequencies in test mode with the quad bench's at the
same band and control in normal mode. Test mode read 0.35 to 1.62 % lower in the CI run,
most at ss_hot. About 0.14 % of that is the count bench's 50 ps step limit (TROQ
simulation methods, section 1), and the rest was not separated between the running
divider chain, the state of the bias 80 ns after EN, when the count bench's window opens,
and the difference of the two benches' circuits. A tester that waits longer after EN may
read a smaller offset; none was simulated.

.. include:: datasheet_tables.rst
   :start-after: .. begin count.
   :end-before: .. end count.

The guard band on each band end is

.. math::

   g = \frac{4 f_{REF}}{2^{WIN}} + e_{REF} f

with one count from the counter's bound and e_REF the reference clock's relative error,
which is the tester's own figure. The count error row holds COUNT within 1 of the waveform's
frequency, and the CI run read 0.249 to 0.618 counts over the corners, inside that one count.
At WIN 10 and 10 MHz the first term is 39 kHz. The low end of the span is further raised by
the largest test-mode offset (1.62 %, 38.2 MHz at 2.36 GHz) before it is compared with
2.36 GHz, and the high end is compared without a correction, since test mode read lower in
every run. Both allowances together, about 39 MHz, are two-fifths of the smallest coverage
margin above (96 MHz, at ss_cold).

7. Test time
============

The table below adds up the test at WIN 10 and 10 MHz. The settling of the tester's own
VTUNE source and the time of its DC readings are not included, because they are the
tester's figures.

.. list-table::
   :header-rows: 1

   * - Step
     - Measurements
     - Time (ms)
   * - Power-up, 40 us wait before EN, reset, enable and start-up wait
     - -
     - 0.041
   * - Supply current, EN low and high
     - 2 DC readings
     - -
   * - Peak detector at band 4
     - 1 DC reading
     - -
   * - Counts, bands 0 to 7 at 0.2 and 1.0 V
     - 16 x 104.8 us
     - 1.68
   * - Total of the macro's own time
     -
     - 1.72
