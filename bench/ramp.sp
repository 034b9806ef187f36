chukar ramp: flip levels of a slow staircase after calibration
* ------------------------------------------------------------------------------
* ramp.sp    staircase through the bisected threshold, up and down
* ------------------------------------------------------------------------------

xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include cells.inc
.include fixture.inc
.include digital.inc

.param vcm  = 0.9
.param lsb  = 8u
.param unit = 31.25u
vripple_on ripple_on    0            0

* ------------------------------------------------------------------------------
* Logic and measurement engines
* ------------------------------------------------------------------------------

* One model holds chukar_cal, the bisection engine and the staircase. Engine a
* bisects the threshold over +-32.8 mV from 4 cycles after done. The staircase
* then runs from 639 units below it to 639 above and back, 8 units a clock and
* 2 within 63 units of the threshold (0.25 and 0.0625 mV). ramp_on is high
* from its first level to its end.
.model ramp_logic d_cosim simulation = "$ROOT/build/cosim/ramp_cosim.so" delay = 100p

vreset     reset_n      0            pwl(0 0 40n 0 40.1n {vdd})
abridge_reset  [reset_n]  [reset_n_d]  to_logic

alogic     [clk_d reset_n_d decision_d]
+          [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d ramp_on_d
+          ca12_d ca11_d ca10_d ca9_d ca8_d ca7_d ca6_d ca5_d ca4_d ca3_d ca2_d ca1_d ca0_d
+          st10_d st9_d st8_d st7_d st6_d st5_d st4_d st3_d st2_d st1_d st0_d]  ramp_logic

abridge_logic [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d]
+             [trim5 trim4 trim3 trim2 trim1 trim0 cal]  from_logic
abridge_probe [ramp_on_d ca12_d ca11_d ca10_d ca9_d ca8_d ca7_d ca6_d ca5_d ca4_d ca3_d ca2_d ca1_d ca0_d
+             st10_d st9_d st8_d st7_d st6_d st5_d st4_d st3_d st2_d st1_d st0_d]
+             [ramp_on ca12 ca11 ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+             st10 st9 st8 st7 st6 st5 st4 st3 st2 st1 st0]  to_unit

bcode_a    code_a       0  v = {lsb} * (-4096 * v(ca12) + 2048 * v(ca11) + 1024 * v(ca10) + 512 * v(ca9)
+   + 256 * v(ca8) + 128 * v(ca7) + 64 * v(ca6) + 32 * v(ca5)
+   + 16 * v(ca4) + 8 * v(ca3) + 4 * v(ca2) + 2 * v(ca1)
+   + 1 * v(ca0))
bstair     stair        0  v = {unit} * (-1024 * v(st10) + 512 * v(st9) + 256 * v(st8) + 128 * v(st7)
+   + 64 * v(st6) + 32 * v(st5) + 16 * v(st4) + 8 * v(st3)
+   + 4 * v(st2) + 2 * v(st1) + 1 * v(st0))
bvd        vd           0  v = v(code_a) + v(stair)

* ------------------------------------------------------------------------------
* Staircase record
* ------------------------------------------------------------------------------

* Each level is applied on a falling edge and decided on the next rising
* edge. The record takes every level 9 ns after the edge that applied it and
* the decision 10 ns later, both on the 1 ns grid of the linearized plot.

* KLU halves the run time of the whole circuit
.option klu

.control
let levels = 415
let first = 0
let step = 0
let here = 0
let decided = 0
save vd code_a out ramp_on

tran 1n 10360n
rusage all

meas tran vth        find v(code_a)  at = 10350n
meas tran t_ramp     when v(ramp_on) = 0.5 rise = 1
meas tran t_ramp_end when v(ramp_on) = 0.5 fall = 1
let first = floor(t_ramp / 1e-9)

linearize vd out
while step < levels
  let here = vd[first + 20 * step + 9]
  let decided = out[first + 20 * step + 19]
  echo "level$&step = $&here"
  echo "decision$&step = $&decided"
  let step = step + 1
end
.endc

.end
