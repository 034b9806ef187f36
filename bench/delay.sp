chukar delay: clock edge to output at 1 mV overdrive
* ------------------------------------------------------------------------------
* delay.sp    decision delay beyond the bisected threshold
* ------------------------------------------------------------------------------

xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include cells.inc
.include fixture.inc
.include forced.inc
.include digital.inc
.include probe.inc

.param vcm = 0.9
.param overdrive = 1m
vripple_on ripple_on    0            0

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------

* Engine a bisects the threshold on the edges from 50 to 330 ns. The offset
* then steps 2 ns after each edge: -300 mV decided at 370 ns, +overdrive at
* 390 ns, +300 mV at 410 ns and -overdrive at 430 ns.
vgo_a      go_a         0            pwl(0 0 55n 0 55.1n {vdd})
vgo_b      go_b         0            0
abridge_go [go_a go_b] [go_a_d go_b_d] to_logic

voffset    offset       0            pwl(0 0 352n 0 352.1n -0.3 372n -0.3 372.1n {overdrive}
+                                        392n {overdrive} 392.1n 0.3 412n 0.3 412.1n {-overdrive})

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.meas tran vth           find v(code_a)         at = 345n
.meas tran probe_done    find v(probe_finished) at = 345n
.meas tran t_clk_rise    when v(clk) = {0.5 * vdd} rise = 1 td = 385n
.meas tran t_out_rise    when v(out) = {0.5 * vdd} rise = 1 td = 388n
.meas tran t_clk_fall    when v(clk) = {0.5 * vdd} rise = 1 td = 425n
.meas tran t_out_fall    when v(out) = {0.5 * vdd} fall = 1 td = 428n

.option klu
.tran 1n 450n

.end
