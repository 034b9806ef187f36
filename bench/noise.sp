chukar noise: preamp output noise over its gain
* ------------------------------------------------------------------------------
* noise.sp    .noise estimate at the preamp output, latch in reset
* ------------------------------------------------------------------------------

xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include cells.inc
.include fixture.inc
.include forced.inc

.param vcm = 0.9
vripple_on ripple_on    0            0
vdiff      vd           0            dc 0 ac 1

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

* The clock sits low at the operating point, so the StrongARM loads the
* preamp in reset. ngspice has no periodic noise analysis, so this is an
* estimate from .noise, integrated to 10 GHz.
.control
ac dec 10 1k 10k
let split = mag(v(xdut.outp) - v(xdut.outn))
meas ac gain find split at = 1k
noise v(xdut.outp, xdut.outn) vdiff dec 20 1k 10G
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print onoise_total
.endc

.end
