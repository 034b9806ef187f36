.. ----------------------------------------------------------------------------
.. model.rst    real-number model, its parameters and its records
.. ----------------------------------------------------------------------------

==================
Real-number model
==================

1 Equations
===========

``model/chukar_model.sv`` is a real-number SystemVerilog model of the
comparator with its input switches and trim DAC. It drives the same
``rtl/chukar_cal.sv`` as the transistor benches. On every rising clock edge
it decides on the differential input against the threshold of the code that
the logic applies:

.. code-block:: text

   Vth(code)  = Vos - (A'/A) * Vaux(code)
   Vaux(code) = 2 R Iu * (code - 31.25 - cal * cal_shift) + deviation(code)
   out        = (vinp - vinn) - Vth(code) - shift + noise > 0,  after
   delay      = t0 + tau * ln(Vsw / (A * |Vod|)), never below t0
   shift      = s_odd or s_even * (vdd - vdd_nominal), by decision parity

While cal is high the differential input is zero, because the input switches
hold both inputs on the calibration level, and the half unit lowers the
threshold by cal_shift codes. The SR latch holds each decision until the next
one. The noise is a seeded Gaussian drawn once a decision. Its seed is the
module parameter ``SEED`` of ``chukar_model`` (and of ``chukar_die``), so
that two columns of an integrator's testbench draw different noise. A test
checks that two instances with different seeds never draw the same value in
20 draws and that two with the same seed draw the same sequence. The model carries
no memory of earlier decisions (section 6).

The ports are those of the chukar cell in its order, so that the model takes
the cell's place in an integrator's testbench. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Port
     - Type
     - Use in the model
   * - vdd, vss
     - real, V
     - the supply is vdd - vss, inside 1.7 to 1.9 V
   * - inp, inn
     - real, V
     - the differential input, read at each rising clock edge
   * - vcal
     - real, V
     - the level that both inputs sit on while cal is high
   * - ibias
     - real, A
     - the bias current drawn by the pin, inside 4.5 to 5.5 uA
   * - clk, cal, trim0 to trim5
     - logic
     - as on the cell, trim5 the most significant bit
   * - out, outb
     - logic
     - the decision and its complement

A decision is unknown (x on out and outb) when a control input is unknown,
when the supply lies outside its range or when ibias lies outside its range,
because the parameters are fitted only there. ``tests/model`` checks that the
port list equals that of ``spice/chukar.spice`` and places the model by
position in a testbench (``tests/cases/model/pins_tb.sv``) that reads both
sides of the threshold, trim0 and trim5 apart, a supply lifted off ground,
each range, and the inputs ignored while cal is high.

2 Parameters
============

``make model-parameters`` (``model/parameters.py``) runs the benches through
``signoff sim`` and writes ``model/params``. Each corner has a file of
nominal-device parameters (``CORNER.txt``) and a file of the 20 trim-bench
seeds (``CORNER_seeds.csv``: line offset, step and the deviation of every
code from the straight line, in volts at the input). The sources are given
below.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Parameter
     - Taken from
     - Bench
   * - Vos, A'/A, 2 R Iu, cal_shift, A
     - End codes, Vaux at both ends, preamp gain at code 32, split with cal
       high and low, clocked latch term
     - calibrate (its parameter sweep), nominal devices
   * - deviation(code), seed spreads
     - Threshold of every code, 20 seeds
     - trim
   * - t0, tau
     - Least-squares fit over the resolved overdrives, Vsw = vdd/2
     - delay at 0.25, 0.5, 1, 4, 16 and 64 mV
   * - noise
     - noise_uv
     - noise
   * - s_odd, s_even
     - Shift of each decision parity over the 25 mV half ripple
     - calibrate, nominal devices

The files in ``model/params`` came from ``make model-parameters`` on the
tree of commit 82c081a, with the preamp and latch extracted and the other
blocks as schematics. The trim seeds were read from the CI run of commit
a65502c (``--trim-spec``), whose circuits are the same. The values follow.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Vos, nominal (mV)
     - -2.61
     - -1.28
     - -5.51
   * - A'/A
     - 0.113
     - 0.101
     - 0.130
   * - 2 R Iu (mV a code)
     - -10.02
     - -10.34
     - -9.51
   * - Step at the input (mV)
     - 1.131
     - 1.044
     - 1.240
   * - cal_shift (codes)
     - 0.486
     - 0.487
     - 0.487
   * - A
     - 8.26
     - 9.33
     - 6.98
   * - t0 (ns)
     - 0.714
     - 0.989
     - 0.573
   * - tau (ns)
     - 0.069
     - 0.104
     - 0.047
   * - Noise (uV rms, .noise estimate)
     - 166
     - 134
     - 213
   * - s_odd (mV/V)
     - 5.44
     - 2.88
     - 9.92
   * - s_even (mV/V)
     - 7.04
     - 4.48
     - -0.64
   * - Offset over 20 seeds, mean and sigma (mV)
     - -2.90, 3.03
     - -1.63, 2.97
     - -5.70, 3.21
   * - Step over 20 seeds, mean and sigma (mV)
     - 1.129, 0.037
     - 1.041, 0.037
     - 1.236, 0.037

The delay bench gave the points below (ns). An output that did not move
within the 20 ns window is marked as such and stays out of the fit.

.. list-table::
   :header-rows: 1

   * - Overdrive (mV)
     - 0.25
     - 0.5
     - 1
     - 4
     - 16
     - 64
   * - tt
     - not resolved
     - 1.142
     - 1.008
     - 0.895
     - 0.828
     - 0.788
   * - ss_cold
     - not resolved
     - not resolved
     - 1.519
     - 1.239
     - 1.141
     - 1.071
   * - ff_hot
     - not resolved
     - 0.856
     - 0.792
     - 0.717
     - 0.662
     - 0.625

3 Agreement
===========

The calibrate bench is one command (``bench/calibrate.py``) that runs, for
signoff's corner and seed, three things on the same die:

- a DC parameter sweep (``bench/calibrate_sweep.sp``) of the end codes and
  the six codes about the code that the search is expected to end on, with
  the clocked latch term at code 32 and the cal half unit;
- the whole-circuit calibration (``bench/calibrate.sp``) with chukar_cal
  under d_cosim;
- the model with its noise off (``model/calibrate_tb.sv``), on the
  parameters of that sweep.

It prints the calibrate figures and ``code_error``, the magnitude of the
model's final code minus the transistors'. Both decks include
``spice/chukar.spice`` and signoff's netlist only, and the command fails if
any other definition of a listed cell, or of a cell that the netlist
defines, reaches ngspice. A deck that includes a leaf file fails before
ngspice runs, and a redefinition warning in the log fails after it.

In the CI run of commit 3539ba0 the agreement row held on all 60 dies (20
seeds at each corner): 58 gave a code error of 0 and two of 1 (tt seed 11,
ss_cold seed 18). On both the transistors' final threshold lay within
0.02 mV of the half-step boundary (0.568 mV against -0.549 mV from the
model at tt), where either code is a correct search result. One calibrate
run took 52 to 79 s of CPU time, of which the parameter sweep took 11 to
20 s, against the 2.5 minute cap.

The nominal runs of ``make model-parameters`` gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor code
     - Model code
     - code_error
     - Residual (mV)
     - CPU (s)
   * - tt
     - 34
     - 34
     - 0
     - 0.504
     - 61.7
   * - ss_cold
     - 32
     - 32
     - 0
     - 0.504
     - 55.4
   * - ff_hot
     - 36
     - 36
     - 0
     - 0.376
     - 55.1

4 Trim-coverage yield
=====================

``make yield`` (``model/records.py yield``, ``model/yield_tb.sv``) runs
1,000 model dies at each corner with the noise on. Each die draws its
untrimmed offset and its step from Gaussians with the mean and sigma of that
corner's 20 seeds, and takes the code deviations of one seed picked at
random. Two copies of the die calibrate side by side, one with the product's
three votes a bit and one with ``chukar_cal #(.VOTES(1))``. The residual is
the noise-free threshold of the final code in operation, and the margin is
min(Vth(63), -Vth(0)). The ideal code is the code that a noise-free search
ends on.

The run used commit 82c081a and the parameters of section 2. Its figures are
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Residual at most 1.5 mV, three votes
     - 1.000
     - 1.000
     - 1.000
   * - Margin at least 5 mV (reach at least offset plus 5 mV)
     - 1.000
     - 1.000
     - 1.000
   * - Residual at most 1.5 mV, one vote
     - 1.000
     - 1.000
     - 1.000
   * - Worst residual, three votes (mV)
     - 0.881
     - 0.720
     - 0.949
   * - Worst residual, one vote (mV)
     - 0.939
     - 0.907
     - 1.322
   * - Ideal code reached, three votes
     - 0.920
     - 0.920
     - 0.898
   * - Ideal code reached, one vote
     - 0.868
     - 0.893
     - 0.866
   * - Smallest margin (mV)
     - 22.8
     - 20.5
     - 21.9

Every die met the residual and the margin in both forms. The vote shows in
the tail rather than in the fraction. With one vote, one die in 1,000 at
ff_hot ended 1.32 mV off, against 0.95 mV with three, and the search reached
the ideal code 3 to 5 percent less often. The remaining misses of the ideal
code with three votes are ties, where the final threshold lies within a noise
sigma of zero and either code is within a step.

5 Ramp record
=============

``make ramp`` (``model/records.py ramp``, ``model/ramp_tb.sv``) calibrates
the model at each corner, then runs 10-bit single-slope conversions with the
noise on. The ramp is on inn, from 0.9 to 1.156 V at 0.25 mV a code and one
step a clock, and the pixel level is on inp. A conversion counts the clocks
until the output falls. The levels are 32 a code, spread evenly over the
whole ramp, and DNL and INL come from the code density over codes 8 to 1015,
which are clear of the calibrated offset at either end. Each conversion
starts 24 codes below its level on a clock of the same parity as the full
ramp's, because the model holds no other state. The transition noise is the
rms over 63 levels, one every 16 codes, of the sigma of 64 repeated
conversions. The record runs once without supply ripple and once with the
calibrate bench's 50 mVpp square, high on odd decisions and low on even ones.

The run used commit 82c081a. Its figures are given below, in LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt, ripple
     - ss_cold, ripple
     - ff_hot, ripple
   * - DNL, largest
     - 0.62
     - 0.44
     - 0.41
     - 1.12
     - 0.94
     - 1.06
   * - DNL, smallest
     - -0.50
     - -0.41
     - -0.50
     - -0.94
     - -0.84
     - -0.78
   * - INL, largest magnitude
     - 0.49
     - 0.46
     - 0.47
     - 1.02
     - 1.03
     - 0.73
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Transition noise (rms)
     - 0.66
     - 0.58
     - 0.81
     - 0.62
     - 0.46
     - 0.82

Without ripple the ramp is ideal, so the DNL and INL are the spread of the
code density under the comparator noise (0.54 to 0.85 LSB rms) with 32
levels a code. A run with the noise off gives a DNL of zero on every inner
code. With ripple, odd and even codes move apart by the difference of the
two parities' shifts (0.31 mV at tt, 1.25 LSB), so the DNL alternates by
about one LSB while the noise keeps every code present.

6 Limits of the model
=====================

The model has no memory of earlier decisions. The delay bench shows one: after
an opposite 300 mV decision, an overdrive of 0.25 mV (tt and ff_hot) or
0.5 mV (ss_cold) was not resolved on the next edge, while 1 mV always was.
In a single-slope conversion the decisions before the crossing have the same
sign as the last, so the record above does not meet that case. The supply
term is static, taken at the worst ripple phase, and the model has no input
common-mode dependence.
