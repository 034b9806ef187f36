.. ----------------------------------------------------------------------------
.. crossings.rst    recorded run of make crossings
.. ----------------------------------------------------------------------------

=====================
Range crossings
=====================

1 Method
========

The locked corners pair slow devices with cold, low supply and high
resistance, and fast devices with hot, high supply and low resistance. The
specification's ranges also allow the crossings below, so ``make crossings``
runs the shortest bench of each block once at each of them, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 16 12

   * - Case
     - Process
     - VDD (V)
     - Temp (C)
     - Res and cap
     - Input CM (V)
   * - ss_cold_res_low
     - ss
     - 1.7
     - -20
     - low
     - 0.9
   * - ff_hot_1v7
     - ff
     - 1.7
     - 85
     - low
     - 0.9
   * - ss_cold_cm_0v9
     - ss
     - 1.7
     - -20
     - high
     - 0.9
   * - ss_cold_cm_1v15
     - ss
     - 1.7
     - -20
     - high
     - 1.15

The trim, delay and function benches run on nominal devices. The calibrate
bench runs on the seed with the largest untrimmed offset of seeds 1 to 20 at
the nearest locked corner: seed 7 at ss_cold (-6.37 mV) for the ss cases and
seed 7 at ff_hot (-10.57 mV) for the ff case. Calibration always uses the
0.9 V calibration level. Each figure is judged against every locked row that
names it, the tt-only rows included.

The recorded run used commit 5c3f1cd, with the preamp and latch simulated
from their extracted layouts and the other blocks as schematics. The
calibrate bench's ripple sat at the phase that the schematic ripple sweep
found worst.

2 Result
========

Every case met every limit. The table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 10 13 13 13 13

   * - Case
     - Reach (mV)
     - Delay (ns)
     - Errors
     - Power (uW)
     - Residual (mV)
     - Ripple shift (mV)
     - Done (ns)
   * - ss_cold_res_low
     - 27.81
     - 1.405
     - 0
     - 116.4
     - 0.584
     - 0.336
     - 1670
   * - ff_hot_1v7
     - 35.13
     - 0.946
     - 0
     - 118.4
     - 0.152
     - 0.264
     - 1670
   * - ss_cold_cm_0v9
     - 31.86
     - 1.518
     - 0
     - 112.2
     - 0.200
     - 0.136
     - 1670
   * - ss_cold_cm_1v15
     - 31.48
     - 1.498
     - 0
     - 112.3
     - 0.248
     - 0.168
     - 1670

The smallest reach is at ss with low resistance, because the DAC span
follows the res_high_po sheet resistance while the main pair's gm is at its
slow, cold value. It holds 27.8 mV against the 25 mV row, and 21 mV beyond
the largest untrimmed offset of the ss_cold seeds (6.4 mV). No case needed a
change to the design.
