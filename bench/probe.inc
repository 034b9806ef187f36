* ------------------------------------------------------------------------------
* probe.inc    bisection engines that drive the differential input
* ------------------------------------------------------------------------------

* Needs digital.inc, go_a_d, go_b_d and an offset node. Engine a bisects the
* threshold over +-65.5 mV in 15 decisions, engine b over +-8.2 mV with odd
* and even decisions apart, both in 2 uV steps. vd is their sum plus offset.
.param lsb = 2u

.model engines d_cosim simulation = "$ROOT/build/cosim/probe_cosim.so" delay = 100p

aprobe        [clk_d decision_d go_a_d go_b_d]
+             [probe_fault_d probe_finished_d ca15_d ca14_d ca13_d ca12_d ca11_d ca10_d ca9_d ca8_d ca7_d ca6_d ca5_d ca4_d ca3_d ca2_d ca1_d ca0_d
+             cb11_d cb10_d cb9_d cb8_d cb7_d cb6_d cb5_d cb4_d cb3_d cb2_d cb1_d cb0_d]  engines
abridge_probe [probe_fault_d probe_finished_d ca15_d ca14_d ca13_d ca12_d ca11_d ca10_d ca9_d ca8_d ca7_d ca6_d ca5_d ca4_d ca3_d ca2_d ca1_d ca0_d
+             cb11_d cb10_d cb9_d cb8_d cb7_d cb6_d cb5_d cb4_d cb3_d cb2_d cb1_d cb0_d]
+             [probe_fault probe_finished ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+             cb11 cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0]  to_unit

bcode_a code_a 0 v = {lsb} * (-32768 * v(ca15) + 16384 * v(ca14) + 8192 * v(ca13) + 4096 * v(ca12)
+   + 2048 * v(ca11) + 1024 * v(ca10) + 512 * v(ca9) + 256 * v(ca8)
+   + 128 * v(ca7) + 64 * v(ca6) + 32 * v(ca5) + 16 * v(ca4)
+   + 8 * v(ca3) + 4 * v(ca2) + 2 * v(ca1) + 1 * v(ca0))
bcode_b code_b 0 v = {lsb} * (-2048 * v(cb11) + 1024 * v(cb10) + 512 * v(cb9) + 256 * v(cb8)
+   + 128 * v(cb7) + 64 * v(cb6) + 32 * v(cb5) + 16 * v(cb4)
+   + 8 * v(cb3) + 4 * v(cb2) + 2 * v(cb1) + 1 * v(cb0))
bvd     vd     0 v = v(code_a) + v(code_b) + v(offset)
