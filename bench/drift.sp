chukar drift: trimmed threshold from -20 to 85 C
* ------------------------------------------------------------------------------
* drift.sp    threshold drift with the trim code held
* ------------------------------------------------------------------------------

xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include cells.inc
.include fixture.inc
.include forced.inc

.param vcm = 0.9
vripple_on ripple_on    0            0
vstep      vd           0            0

* ------------------------------------------------------------------------------
* Trim search and drift
* ------------------------------------------------------------------------------

* The code is searched at the corner temperature as the logic does it, one
* bit at a time on the sign of the preamp split with the inputs on vcal.
* The threshold is then the DC crossing with the code held, at both ends of
* the temperature range.

* KLU and no plain Newton try before gmin stepping take about 40 percent
* off the DC sweeps of the drawn comparator.
.option klu noopiter

.control
let supply = @vsupply[dc]
let code = 0
let trial = 0
let bit = 32
let split = 0
alter vcal_pin dc = supply
while bit >= 1
  let trial = code + bit
  alter vtrim0 dc = supply * (floor(trial / 1) - 2 * floor(trial / 2))
  alter vtrim1 dc = supply * (floor(trial / 2) - 2 * floor(trial / 4))
  alter vtrim2 dc = supply * (floor(trial / 4) - 2 * floor(trial / 8))
  alter vtrim3 dc = supply * (floor(trial / 8) - 2 * floor(trial / 16))
  alter vtrim4 dc = supply * (floor(trial / 16) - 2 * floor(trial / 32))
  alter vtrim5 dc = supply * (floor(trial / 32) - 2 * floor(trial / 64))
  op
  let split = v(xdut.outp) - v(xdut.outn)
  if split > 0
    let code = trial
  end
  let bit = floor(bit / 2)
end
alter vtrim0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
alter vtrim1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
alter vtrim5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
alter vcal_pin dc = 0
print code

dc vstep -0.016 0.016 0.0005
let split = v(xdut.outp) - v(xdut.outn)
meas dc vth_room when split = 0

option temp = -20
dc vstep -0.016 0.016 0.0005
let split = v(xdut.outp) - v(xdut.outn)
meas dc vth_cold when split = 0

option temp = 85
dc vstep -0.016 0.016 0.0005
let split = v(xdut.outp) - v(xdut.outn)
meas dc vth_hot when split = 0
.endc

.end
