* ------------------------------------------------------------------------------
* calibrate_logic.inc    chukar_cal and residual engines with their measures
* ------------------------------------------------------------------------------

* The deck sets release, the time at which rst_n rises. It must lie 40 ns
* plus whole clocks from the start, so that done and the engines keep their
* times from it.

* One model holds chukar_cal and the engines. After done, engine a bisects
* the threshold over +-32.8 mV in 12 decisions, then the ripple is switched
* on and engine b bisects odd and even decisions apart over +-2 mV about it.
.model calibrate_logic d_cosim simulation = "$ROOT/build/cosim/calibrate_cosim.so" delay = 100p

.param lsb = 8u

vreset     reset_n      0            pwl(0 0 {release} 0 {release + 0.1n} {vdd})
abridge_reset  [reset_n]  [reset_n_d]  to_logic

alogic     [clk_d reset_n_d decision_d]
+          [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d ripple_on_d finished_d
+          ca12_d ca11_d ca10_d ca9_d ca8_d ca7_d ca6_d ca5_d ca4_d ca3_d ca2_d ca1_d ca0_d
+          cb8_d cb7_d cb6_d cb5_d cb4_d cb3_d cb2_d cb1_d cb0_d]  calibrate_logic

abridge_logic [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d]
+             [trim5 trim4 trim3 trim2 trim1 trim0 cal done]  from_logic
abridge_probe [ripple_on_d finished_d ca12_d ca11_d ca10_d ca9_d ca8_d ca7_d ca6_d ca5_d ca4_d ca3_d ca2_d ca1_d ca0_d
+             cb8_d cb7_d cb6_d cb5_d cb4_d cb3_d cb2_d cb1_d cb0_d]
+             [ripple_on finished ca12 ca11 ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+             cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0]  to_unit

bcode_a code_a 0 v = {lsb} * (-4096 * v(ca12) + 2048 * v(ca11) + 1024 * v(ca10) + 512 * v(ca9)
+   + 256 * v(ca8) + 128 * v(ca7) + 64 * v(ca6) + 32 * v(ca5)
+   + 16 * v(ca4) + 8 * v(ca3) + 4 * v(ca2) + 2 * v(ca1)
+   + 1 * v(ca0))
bcode_b code_b 0 v = {lsb} * (-256 * v(cb8) + 128 * v(cb7) + 64 * v(cb6) + 32 * v(cb5)
+   + 16 * v(cb4) + 8 * v(cb3) + 4 * v(cb2) + 2 * v(cb1)
+   + 1 * v(cb0))
bvd        vd           0            v = v(code_a) + v(code_b)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Engine b ends 35 cycles after done, then shows its even and odd estimates
* on alternate cycles. The run ends 2380 ns after release.
.meas tran t_release       when v(reset_n) = {0.5 * vdd} rise = 1
.meas tran t_done          when v(done)    = {0.5 * vdd} rise = 1

.meas tran vth_a           find v(code_a)   at = {release + 2375n}
.meas tran shift_first     find v(code_b)   at = {release + 2355n}
.meas tran shift_second    find v(code_b)   at = {release + 2375n}
.meas tran probe_done      find v(finished) at = {release + 2375n}
.meas tran ripple_pp       pp v(vdd_ripple) from = {release + 2060n} to = {release + 2340n}

.meas tran trim0_v         find v(trim0)    at = {release + 2375n}
.meas tran trim1_v         find v(trim1)    at = {release + 2375n}
.meas tran trim2_v         find v(trim2)    at = {release + 2375n}
.meas tran trim3_v         find v(trim3)    at = {release + 2375n}
.meas tran trim4_v         find v(trim4)    at = {release + 2375n}
.meas tran trim5_v         find v(trim5)    at = {release + 2375n}

.csparam stop = {release + 2380n}
