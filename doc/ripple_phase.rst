.. ----------------------------------------------------------------------------
.. ripple_phase.rst    recorded run of make ripple-phase
.. ----------------------------------------------------------------------------

=====================
Ripple phase of VDD
=====================

1 Method
========

The calibrate bench puts a 50 mVpp, 25 MHz square ripple with 1 ns edges on
VDD through 2 ohm after calibration, then bisects the threshold of odd and
even decisions apart and prints the larger shift. With a 50 MHz clock the
ripple has one phase in 40 ns against the clock. ``make ripple-phase`` moves
it over the whole period in 2.5 ns steps at each corner, on the seed with the
largest untrimmed offset of seeds 1 to 20 there (``trim.untrimmed_mv``). The
phase is the time from a rising clock edge to the ripple's rising edge.

The recorded run used commit e7c52a1, with the preamp and latch simulated
from their extracted layouts and the other blocks as schematics. Every run
printed its figures and none failed. One calibrate run took 45 to 71 s.

2 Result
========

The table below gives the seed of each corner and the ripple shift at every
phase, in uV. The bisection step is 8 uV.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Corner (seed, untrimmed)
     - 0
     - 2.5
     - 5
     - 7.5
     - 10
     - 12.5
     - 15
     - 17.5
   * - tt (7, -7.67 mV)
     - 56
     - 152
     - 152
     - 136
     - 136
     - 136
     - 88
     - 56
   * - ss_cold (7, -6.37 mV)
     - 16
     - 112
     - 112
     - 112
     - 88
     - 104
     - 48
     - 40
   * - ff_hot (7, -10.57 mV)
     - 248
     - 456
     - 536
     - 296
     - 208
     - 400
     - 312
     - 48

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Corner
     - 20
     - 22.5
     - 25
     - 27.5
     - 30
     - 32.5
     - 35
     - 37.5
   * - tt
     - 48
     - 176
     - 176
     - 144
     - 136
     - 112
     - 112
     - 48
   * - ss_cold
     - 16
     - 136
     - 136
     - 112
     - 112
     - 112
     - 48
     - 16
   * - ff_hot
     - 80
     - 272
     - 264
     - 304
     - 184
     - 144
     - 80
     - 56

The residual offset stayed between 0.20 and 0.66 mV at every phase. The
worst shift is 536 uV at 5 ns, ff_hot, against the 1 mV row. The calibrate
bench now places its ripple at that phase (``ripple_delay`` = 14.55 ns in
``bench/fixture.inc``). Phases 20 ns apart exchange odd and even decisions.
At tt and ss_cold their larger shifts differ by a few bisection steps, but
at ff_hot by up to 272 uV (536 uV at 5 ns against 264 uV at 25 ns), so there
the two parities do not respond alike. The cause was not traced.

An earlier run of the same sweep on the schematic netlists of commit 09e1911
found at most 88 uV, at 22.5 ns and ff_hot. The drawn core responds to ripple
about six times more than the schematic. The cause was not traced. Its
wiring is not exactly symmetric (for example 0.22 fF from inp to vdd against
0.11 fF from inn in the preamp, and the latch's clock buffer couples
unequally to its two sides). The phase is taken from the extracted run.

3 Drawn comparator
==================

The sweep was run again once all six blocks were drawn, on commit 3c0bfd4
(the circuits and layouts of commit ec571b0) with every block simulated from
its extracted layout. The latch is now drawn as a mirror image about its
axis (design failure note 21). The trim scan of the same run read the seed
with the largest untrimmed offset again, because the new netlist order makes
new silicon. All 48 calibrate runs printed their figures, each in 53 to 75 s.

The table below gives the ripple shift in uV at each phase (ns). The
bisection step is 8 uV.

.. list-table::
   :header-rows: 1
   :widths: 18 5 5 5 5 5 5 5 5

   * - Corner (seed, untrimmed)
     - 0
     - 2.5
     - 5
     - 7.5
     - 10
     - 12.5
     - 15
     - 17.5
   * - tt (14, -5.75 mV)
     - 48
     - 48
     - 48
     - 48
     - 48
     - 48
     - 48
     - 16
   * - ss_cold (9, +5.68 mV)
     - 80
     - 48
     - 48
     - 80
     - 80
     - 80
     - 80
     - 24
   * - ff_hot (14, -6.14 mV)
     - 24
     - 48
     - 48
     - 48
     - 48
     - 48
     - 48
     - 16

.. list-table::
   :header-rows: 1
   :widths: 18 5 5 5 5 5 5 5 5

   * - Corner (seed, untrimmed)
     - 20
     - 22.5
     - 25
     - 27.5
     - 30
     - 32.5
     - 35
     - 37.5
   * - tt (14, -5.75 mV)
     - 40
     - 40
     - 40
     - 56
     - 72
     - 72
     - 56
     - 24
   * - ss_cold (9, +5.68 mV)
     - 88
     - 40
     - 40
     - 72
     - 88
     - 88
     - 72
     - 16
   * - ff_hot (14, -6.14 mV)
     - 24
     - 56
     - 56
     - 48
     - 56
     - 56
     - 56
     - 16

The worst shift is 88 uV at ss_cold seed 9, reached at 20, 30 and 32.5 ns,
against 536 uV on the first latch drawing and inside the 0.1 mV aim. The
calibrate bench now places its ripple at the first of those phases
(``ripple_delay`` = 29.55 ns). The residual offset stayed between
0.04 and 0.25 mV at every phase. Odd and even decisions now
respond alike to a few bisection steps at every corner.
