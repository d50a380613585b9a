=============================
TROQ crossed-corner check
=============================

1. Crossings
============

The locked corners pair each process corner with the supply, temperature and passives
that make its extreme. The crossings below pair them the other way. Each was run once,
outside CI, through ``signoff sim`` with a configuration that is not committed
(``signoff/dev_*.toml`` is ignored by git; it is ``signoff/troq.toml`` and
``signoff/troq_qvco.toml`` with these corners in place of the locked ones), on a clone of
commit 5797706, with the drawn core extracted. The CI run that the README names, on commit
d0946de, differs from it in the width of the filter-bypass gates of troq_bias, which are
off in every bench listed here, and in the start-up bench's printout. The
quad runs were made with ``--samples 0``, because the mismatch rows are the typical
corner's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - res, cap, hbt
     - What it crosses
   * - ss_cold_hi
     - ss
     - 1.32
     - -20
     - wcs, bcs, wcs
     - slow and cold at the high supply
   * - ff_hot_lo
     - ff
     - 1.08
     - 85
     - wcs, wcs, bcs
     - fast and hot at the low supply
   * - ss_pass_fast
     - ss
     - 1.08
     - 85
     - bcs, bcs, wcs
     - slow transistors against low-sheet resistors and thin MIM
   * - ff_pass_slow
     - ff
     - 1.32
     - -20
     - wcs, wcs, bcs
     - fast transistors against high-sheet resistors and thick MIM

2. Results
==========

Each block was run in the benches that judge it at the locked corners, except the
start-up, count, countidle, skew and model benches. The osc bench covers the core, the
bias, the buffers and the peak detector in the whole circuit; the tune, quad and tail
benches the core with its loads; the core bench the drawn core alone; and the divider
bench the divider chain and converter. The counter is logic that no analog corner bears
on.

.. list-table::
   :header-rows: 1

   * - Bench (row, limit)
     - ss_cold_hi
     - ff_hot_lo
     - ss_pass_fast
     - ff_pass_slow
   * - osc (function, at least 3 points)
     - 3
     - 3
     - 3
     - 3
   * - osc supply current at the crossing (mA)
     - 8.763
     - 8.044
     - 8.256
     - 8.570
   * - tune (tuning_low, at most 2.36 GHz)
     - 2.2519
     - 2.0758
     - 2.2583
     - 2.0776
   * - tune (tuning_high, at least 2.5 GHz)
     - 2.8443
     - 2.7018
     - 2.8924
     - 2.6413
   * - tune (buffer_swing, at least 400 mV; budget 500 mV)
     - 900.9
     - 640.7
     - 642.7
     - 878.6
   * - tune (device_voltage, at most 1.65 V)
     - 1.6037
     - 1.308
     - 1.3597
     - 1.5639
   * - tune (off_plate_min, at least -0.1 V)
     - 0.0784
     - 0.0757
     - 0.0358
     - 0.1104
   * - quad (quad_error, at most 3 deg)
     - 0.482
     - 0.64
     - 0.378
     - 0.55
   * - tail (tail_current, at most 5 %)
     - 3.658
     - 1.705
     - 4.421
     - 2.535
   * - core (core_quadrature, at most 3 deg)
     - 0.168
     - 0.196
     - 0.166
     - 0.248
   * - divider (divider_range, failing points)
     - 0
     - 0
     - 0
     - 0

Nothing failed at the crossings. The largest device voltage, 1.6037 V at ss_cold_hi, is a
varactor's gate-source voltage in band 0 with VTUNE at 0 V (tank peak 430 mV above VDD),
above the 1.5901 V of the locked corners (ff_cold) and 46 mV inside the limit. The supply
current is printed for reference only, because its row holds at tt alone.

The first osc and tune runs at the crossings were started beside the 100-sample sweep of
the long sweeps record and about 20 other simulations on the eight cores, and ngspice did
not finish within signoff's time-out of 30 minutes of wall time; they were made again
with fewer runs beside them and finished. The first quad runs, made without
``--samples 0``, ran the mismatch samples at each crossing and were stopped. The figures
above are from the second runs.
