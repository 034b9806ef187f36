.. ----------------------------------------------------------------------------
.. column_use.rst    held-code threshold on the ramp and pixel lines
.. ----------------------------------------------------------------------------

==========
Column use
==========

1 Column lines
==============

In a column bank, inn of every comparator is one ramp line that all 64
columns kick together at each clock edge, while inp is the column's own
pixel line. During calibration both inputs sit on vcal, so the kick is common
mode and the trim never sees the difference between the two lines. The ramp
source is 1 kohm, and the kick currents of 64 columns flow through it
together, so each column sees its own kick through 64 kohm.

After its calibration the calibrate command holds the found code and, in the
same ngspice run as the supply bisections (``bench/calibrate_supply.sp``),
drives a staircase on the pixel source at the corner's own supply with the
fixture below. The staircase is centred on the die's threshold on the 1 kohm
fixture, rounded to an even number of 31.25 uV units. It climbs from
1.22 mV below the centre to 1.22 mV above and back, one level a clock, in
0.0625 mV steps within 0.47 mV of the centre and 0.25 mV steps beyond, 43
levels in all. Each level is applied on a falling clock edge and decided on the next
rising edge, so the comparator reaches every level after a run of equal
decisions, as it does on a ramp.

The fixture of the column run is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Input
     - Source
     - Note
   * - inn
     - vcm through 64 kohm (``.param ramp_line``)
     - the ramp source stays still, so that no level has to pass the ramp
       line
   * - inp
     - vcm plus the staircase through 10 kohm, 2 pF at inp
     - the 2 pF returns to the pixel source, so that a level reaches inp at
       once while the kick sees 10 kohm parallel 2 pF, as in use

The command prints the flip level on the way up (``column_up_mv``) and on
the way down (``column_down_mv``), each as the midpoint of the last level
decided the old way and the level after it, so a decision that chatters
about the threshold counts at its last change. The larger magnitude is
``calibrate.column_residual_mv``, and the difference is the hysteresis in
column use (``column_hysteresis_mv``). ``column_shift_mv`` is the mean of the
two less the 1 kohm threshold. The row of the project's own,
``column_residual``, holds the residual to at most 1.5 mV on 20 seeds at
tt, ss_cold and ff_hot. A staircase that does not flip fails the run.

2 Why not a bisection
=====================

The first column figure bisected the threshold behind 64 kohm, as the
supply figures are bisected on the 1 kohm fixture. On the flat extraction
inn moved by 0.87 to 1.56 mV between the last two decisions of that
bisection on 25 of 28 dies at ff_hot and ss_cold, because the line does not recover from a kick
within a clock and each decision leaves its own kick. A tracking bisection
decides alternately near its end, so inn moved with its decisions and the
result was not a threshold (design failure note 33). On the staircase the
same effect shows as chatter over a few levels about each flip and as a
hysteresis of about 0.6 mV between the flips up and down.

3 Ramp-line impedance
=====================

``make column-impedance`` (``bench/sweep/column_impedance.py``) takes the
die with the largest untrimmed offset at tt and reruns the command's
held-code deck with inn's impedance stepped up by four each time from
64 kohm, until the residual passes 1.5 mV. Each step waits ten time
constants of the line (with 40 fF on inn) before the staircase. It was run
as ``make column-impedance SWEEP_OPTIONS="--seed 16 --steps 5"`` on the
sources of commit 7049555, extracted (the flat extraction of the drawn
top). Seed 16 is the worst tt die that the target's own trim scan of 20
seeds found in an earlier run with the same trim bench (untrimmed -5.84 mV). It
calibrated to code 36 with a threshold of -0.504 mV on the 1 kohm fixture. The sweep was held to five
steps because the wait before the staircase grows with the line, and the
16.4 Mohm step alone took 244 s of CPU time. The sweep ran with the first
staircase, of 55 levels out to 2 mV about the centre. Every flip that it
found lay within 1.1 mV of the centre, inside the present staircase, and
on tt seeds 1 and 2 the two staircases gave the same flip levels
(``signoff sim signoff/chukar.toml calibrate --corner tt --samples 2`` with
each). Its table is given below, in mV.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 14 12 12 8

   * - Ramp line
     - Wait (clocks)
     - Up
     - Down
     - Residual
     - Shift
     - Kick (pp)
     - Met
   * - 64 kohm
     - 0
     - -0.188
     - -0.813
     - 0.813
     - +0.004
     - 9.60
     - yes
   * - 256 kohm
     - 4
     - +0.344
     - -0.500
     - 0.500
     - +0.426
     - 10.82
     - yes
   * - 1.02 Mohm
     - 19
     - +0.094
     - -0.375
     - 0.375
     - +0.363
     - 10.74
     - yes
   * - 4.10 Mohm
     - 80
     - +0.344
     - +0.344
     - 0.344
     - +0.848
     - 10.58
     - yes
   * - 16.4 Mohm
     - 326
     - +0.594
     - +0.594
     - 0.594
     - +1.098
     - 10.59
     - yes

Every step held the residual. The largest ramp-line impedance a column for
which the residual was shown to hold is therefore 16.4 Mohm, the sweep's
last step, and no step failed. Up to about 1 Mohm the line recovers partly
within a clock, and the flips up and down differ by 0.5 to 0.8 mV. From
4 Mohm the line averages many clocks of kicks, the hysteresis vanishes,
and the mean threshold moves with the line's average kick, 1.1 mV from
the 1 kohm threshold at 16.4 Mohm.
