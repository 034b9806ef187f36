chukar calibrate: power-up calibration, residual offset and ripple shift
* ------------------------------------------------------------------------------
* calibrate.sp    whole circuit with logic, one die per seed
* ------------------------------------------------------------------------------

* bench/calibrate.py fills in the corner header and the cells, so that the
* flat extraction of the drawn top is the only chukar that reaches ngspice.
.include @HEADER@
xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include @NETLIST@
.include @ROOT@/bench/fixture.inc
.include @ROOT@/bench/digital.inc
.include @ROOT@/bench/calibrate_logic.inc

.param vcm = 0.9
* reset released at 40 ns
.param release = 40n

* KLU halves the run time of the whole circuit
.option klu

.control
tran 1n $&stop
rusage all
.endc

.end
