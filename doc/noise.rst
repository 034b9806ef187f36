.. ----------------------------------------------------------------------------
.. noise.rst    input-referred noise by generator at ff_hot
.. ----------------------------------------------------------------------------

=====================
Noise by contribution
=====================

1 Method
========

The noise row is a .noise estimate at the preamp output, integrated from
1 kHz to 10 GHz with the latch in reset and divided by the low-frequency
gain. ``make noise-parts`` runs the noise bench at ff_hot through
``signoff sim``, then runs the same deck again with one summary point, so
that ngspice lists the integrated output noise of every generator.
``bench/noise_parts.py`` adds the generators of each device in power, keeps
thermal (channel, junction and resistor noise) and flicker apart, and divides
by the gain. The summary run integrates on its own frequency grid, so its
total reads 1 to 2 % away from the bench's own figure. The bench figure is
the one the row holds.

2 Before and after
==================

The table below groups the devices of the two breakdowns. Both are schematic
runs at ff_hot. The first is the circuit of commit d4b6974 (bench figure
289 uV), the second the circuit of commit 2839c0a (bench figure 213 uV).
Figures are in uV rms at the input, thermal and flicker added in power.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Devices
     - Before, thermal
     - Before, flicker
     - After, thermal
     - After, flicker
   * - main pair (xm1a, xm1b, xm2a, xm2b)
     - 201.3
     - 10.0
     - 179.5
     - 6.2
   * - DAC common-mode sinks, now dividers
     - 122.1
     - 6.4
     - 12.6
     - 0.0
   * - auxiliary tail sinks and cascodes
     - 117.6
     - 30.3
     - 0.0
     - 0.0
   * - DAC steered units and half unit
     - 66.0
     - 3.4
     - 62.3
     - 3.2
   * - preamp loads (xr1, xr2)
     - 61.4
     - 0.0
     - 53.2
     - 0.0
   * - auxiliary degeneration
     - 54.8
     - 0.0
     - 47.8
     - 0.0
   * - auxiliary pair (xm3, xm4)
     - 54.8
     - 2.1
     - 44.5
     - 1.8
   * - DAC upper resistors (xrp, xrn)
     - 29.1
     - 0.0
     - 23.5
     - 0.0
   * - input switches
     - 23.7
     - 0.0
     - 23.2
     - 0.0
   * - total of the summary run
     - 293.0
     -
     - 210.9
     -

Flicker noise is small everywhere, because the band starts at 1 kHz and the
pair's gate area is large. The noise is thermal, and half of it came from
parts other than the main pair.

3 Changes
=========

The two largest contributions after the main pair were current sinks in weak
inversion, whose noise current is close to 2qI for the current they carry.

* The DAC common-mode sinks (4.1 uA each) set the auxiliary gate level near
  vdd - 0.55 V. Each gate now sits on a res_high_po divider (135 kohm to vdd,
  468 kohm to vss) with the same Thevenin level and 105 kohm of Thevenin
  resistance. A resistor of the same current gives about a thirtieth of the
  noise power.
* The two auxiliary tail sinks each reached the output through their own
  auxiliary device. The degeneration resistor is now split into two halves
  about one shared 11 uA tail, which is the same circuit for a differential
  signal, and the tail's noise is common mode.
* The main pair is twice as wide (16/0.5 um a side, four 2 um fingers per
  half). Its gm at 10 uA rose by about 9 %, and so did the gain. The trim
  reach falls with the main gm, so the DAC's Thevenin resistance went from 98
  to 105 kohm to restore it.

4 Attempts
==========

The table lists the recorded runs on the way, each a ``signoff sim`` run of
the named bench, on the schematic up to step 4. Step 6 is ``signoff run`` of
``signoff/preamp.toml`` at commit 88d9e55, which is the noise row on the
extracted preamp and latch.

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 32

   * - Step
     - Change
     - Noise, ff_hot
     - Other rows
   * - 0
     - circuit of commit d4b6974
     - 289.4 uV
     - delay 0.97 ns at ss_cold
   * - 1
     - DAC dividers and shared auxiliary tail
     - 239.6 uV
     - delay 0.97 ns, trim reach 33.8 mV at ss_cold, no wrong decision at
       ss_cold
   * - 2
     - output capacitors 62, 54 and 50 fF (from 46 fF)
     - 216, 227 uV
     - delay bench missed the 1 mV decision after -300 mV at ss_cold with
       62 and 54 fF, passed at 50 fF (1.06 ns). Kept at 46 fF
   * - 3
     - main pair 16/0.5 um a side
     - 212.8 uV
     - delay 0.99 ns, trim reach 30.2 mV at ss_cold
   * - 4
     - DAC Thevenin resistance 105 kohm
     - 213.4 uV
     - trim reach 32.3 mV at ss_cold, 39.0 mV at ff_hot
   * - 5
     - preamp drawn and extracted, 46 fF
     - 207.3 uV
     - delay passed with 1 fF more on each output, failed with 1.5 fF more
   * - 6
     - output capacitors 40 fF, preamp and latch extracted
     - 213.2 uV
     - delay 0.80 ns at ss_cold with the preamp extracted, 0.92 ns with 6 fF
       more on each output

The output capacitance is bound by recovery: after a -300 mV decision the
preamp outputs sit about 0.9 V apart, and at ss_cold they must cross back to
a 1 mV decision within 18 ns. About 8 fF more per output broke it on the
schematic, and the first extracted preamp had almost no margin left, so the
capacitors went down to 40 fF. The extracted figure, 213 uV at ff_hot, stays
under the 240 uV aim with that margin restored.
