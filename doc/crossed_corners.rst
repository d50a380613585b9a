=============================
TROQ crossed-corner check
=============================

1. Crossings
============

The locked corners pair each process corner with the supply, temperature and passives
that make its extreme. The crossings below pair them the other way. Each was run once,
outside CI, through ``signoff sim`` with a configuration that is not committed
(``signoff/dev_*.toml`` is ignored by git), on the circuit of the final CI run with the
drawn core extracted.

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

Each block was run in its shortest bench. The osc bench covers the core, the bias, the
buffers and the peak detector in the whole circuit, the core bench the drawn core alone,
and the divider bench the divider chain and converter. The counter is logic that no
analog corner bears on, and its count bench was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - ss_cold_hi
     - ff_hot_lo
     - ss_pass_fast
     - ff_pass_slow
   * - osc (function, points of 3)
     - 3
     - 3
     - 3
     - 3
   * - osc supply current at the crossing (mA)
     - 11.70
     - 10.29
     - 10.26
     - 11.72
   * - core (core_quadrature, deg)
     - 0.549
     - 0.487
     - 0.660
     - 0.449
   * - divider (divider_range, failing points)
     - 0
     - 0
     - 0
     - 0

Nothing failed at the crossings. The divider runs were made on the divider bench of the
first circuit's sign-off (17 steps from 1.6 to 3.2 GHz), whose chain is unchanged. The
supply current is printed for reference only, because its row holds at tt alone.
