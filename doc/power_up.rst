.. ----------------------------------------------------------------------------
.. power_up.rst    calibration from a supply ramp and the wait before it
.. ----------------------------------------------------------------------------

========
Power-up
========

1 Power-up bench
================

The power_up bench (``bench/power_up.sp``) calibrates the comparator from
power-up rather than from a DC operating point. The supply and the 5 uA
bench current ramp up together from zero in 20 ns, every node starts at
0 V (``uic``), and the 50 MHz clock runs from its first edge at 10 ns. The
supply ramp rides on the fixture's ripple source behind the usual 2 ohm, so
every other bench keeps its steady supply. rst_n rises ``release_wait``
after the end of the ramp, a whole number of clocks, and chukar_cal and the
residual engines then run as in the calibrate bench (``bench/calibrate_logic.inc``).
The bench prints the calibrate figures of the run (code, residual right
after done, done time) with the wait that it measured.

Two rows of the project's own use it, each on seeds 1 and 2. They are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Row
     - Wait
     - Corners
     - Status
   * - power_up_early
     - 0.3 us
     - tt
     - a listed miss in ``signoff/pending``: the release comes before the
       wait that the datasheet requires
   * - power_up
     - 6 us
     - tt, ss_cold, ff_hot
     - at most 1.5 mV, the residual row's limit

2 Wait before reset release
===========================

``make power-up`` finds the wait on each corner's worst die. It scans the
20 seeds of the trim bench for the largest untrimmed offset, calibrates that
die from its operating point for reference, and then releases rst_n 0.3, 1,
2, 3, 4, 5, 6, 7, 8 and 10 us after the ramp. A wait holds when the residual
meets the 1.5 mV limit and the code equals the one found from the
operating point. The second condition is needed because a search that ends
while the reference still settles can read a small residual right after
done on a code that is wrong once the reference has settled. The stated
wait is the shortest from which every longer wait holds at every corner.

The table gives the run of ``make power-up`` on commit 1192eaa (flat
extraction of the drawn top). The worst die was seed 16 at each corner,
with an untrimmed offset of -5.842, -5.477 and -6.356 mV at tt, ss_cold and
ff_hot, and it ended on code 36 from the operating point with a residual of
0.504, 0.616 and 0.552 mV.

.. list-table::
   :header-rows: 1

   * - Wait (us)
     - tt code
     - tt residual (mV)
     - ss_cold code
     - ss_cold residual (mV)
     - ff_hot code
     - ff_hot residual (mV)
   * - 0.3
     - 63
     - 5.768
     - 63
     - 5.400
     - 63
     - 6.312
   * - 1
     - 63
     - 5.800
     - 63
     - 5.464
     - 63
     - 6.312
   * - 2
     - 63
     - 8.184
     - 63
     - 4.104
     - 60
     - 12.280
   * - 3
     - 40
     - 2.040
     - 48
     - 6.648
     - 40
     - 2.872
   * - 4
     - 37
     - 0.312
     - 38
     - 1.016
     - 37
     - 0.440
   * - 5
     - 36
     - 0.568
     - 37
     - 0.392
     - 36
     - 0.584
   * - 6
     - 36
     - 0.504
     - 36
     - 0.616
     - 36
     - 0.568
   * - 7
     - 36
     - 0.504
     - 36
     - 0.616
     - 36
     - 0.552
   * - 8
     - 36
     - 0.504
     - 36
     - 0.616
     - 36
     - 0.552
   * - 10
     - 36
     - 0.504
     - 36
     - 0.616
     - 36
     - 0.552

From 6 us on, every corner ended on code 36 with the residual of its
calibration from the operating point, so 6 us is the wait that the
datasheet states. At 4 us every residual met the limit right after done,
but on codes 37 and 38, and at 5 us ss_cold still ended on code 37. Up to
3 us the residual missed the limit at some corner, and up to 2 us the
search ran to an end code. done rose 1670 ns after release in every run.
The 30 power-up runs took 80 to 431 s of CPU time each, on one thread.

The wait comes from the DAC reference. Its gate line vbn_dac and cascode
line ibdac charge from about a microampere, and they came within 2 mV of
their final values 5.9 to 6.7 us after the ramp (design failure note 36).
The preamp bias lines vbn and vbc settle within 0.7 us.

3 Rows in CI
============

In the CI run of commit 4330940 (flat extraction), the power_up row read
0.168 to 0.568 mV on seeds 1 and 2 at the three corners, the worst at tt
seed 2, and each of the six dies ended on the code that the calibrate bench
found for it from the operating point (33 and 30 at tt, 32 and 30 at
ss_cold, 34 and 29 at ff_hot). The power_up_early row read 1.88 mV on seed 1
(code 63) and 1.848 mV on seed 2 (code 0) at tt and stays a listed miss.
These residuals lie only a few tenths of a millivolt over the limit,
because the two dies' untrimmed offsets are about 1.9 mV and the DAC still
carries little current right after done. The end codes show the failure.
