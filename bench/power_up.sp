chukar power_up: calibration from a supply ramp, no operating point
* ------------------------------------------------------------------------------
* power_up.sp    calibration released a wait after the supply ramp
* ------------------------------------------------------------------------------

xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include cells.inc
.include fixture.inc
.include digital.inc
.include calibrate_logic.inc

.param vcm = 0.9

* Supply and bench current ramp up from zero together, every node starts
* at 0 V (uic), and the clock runs from its first edge at 10 ns. rst_n
* rises release_wait after the end of the ramp, a whole number of clocks.
.param power_level  = 0
.param release_wait = 0.3u
.param release      = {release_wait + supply_ramp}

.meas tran t_powered       when v(power_on) = 0.999 rise = 1

* KLU halves the run time of the whole circuit
.option klu

.control
tran 1n $&stop uic
rusage all
.endc

.end
