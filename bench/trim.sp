chukar trim: threshold against the trim code
* ------------------------------------------------------------------------------
* trim.sp    comparator threshold against the forced trim code
* ------------------------------------------------------------------------------

xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include cells.inc
.include fixture.inc
.include digital.inc
.include probe.inc

.param vcm = 0.9
.param every_code = 0
vripple_on ripple_on    0            0
vstep      step         0            0
vintercept intercept    0            0
vslope     slope        0            0
vcode      code         0            32
boffset    offset       0            v = v(step) + v(intercept) + v(slope) * v(code)

* trim pins, mid-scale code
vtrim0     trim0        0            0
vtrim1     trim1        0            0
vtrim2     trim2        0            0
vtrim3     trim3        0            0
vtrim4     trim4        0            0
vtrim5     trim5        0            {vdd}
vcal_pin   cal          0            0


* seeded run and forced full table, for the control section
vseeded    seeded       0            {MC_MM_SWITCH}
vevery     every        0            {every_code}

* engine a only, from the third clock edge
vgo_a      go_a         0            pwl(0 0 55n 0 55.1n {vdd})
vgo_b      go_b         0            0
abridge_go [go_a go_b] [go_a_d go_b_d] to_logic

* ------------------------------------------------------------------------------
* Code table
* ------------------------------------------------------------------------------

* The end codes are swept over +-64 mV. The input then follows the straight
* line between them, and each code is swept +-4 mV about that line, so the
* bench prints the preamp output split at five points a code and the post
* finds each crossing. One clocked bisection at code 32 gives the latch term
* that every code shares. The logic sees no latch output during the DC runs.

* Nominal devices sweep every code. A seeded die sweeps only codes 0, 31, 32
* and 63, which its reach and untrimmed offset need, unless every_code is set
* (model parameters, seed check). Entries keep the numbering of the full table.

* KLU and no plain Newton try before gmin stepping take about 40 percent
* off the DC sweeps of the drawn comparator.
.option klu noopiter

.control
* loop vectors live in the const plot, which every later plot can see
let supply = @vsupply[dc]
let subset = @vseeded[dc] * (1 - @vevery[dc])
let wanted = 1
let code = 0
let entry = 0
let point = 0
let here = 0
let applied = 0
alter vsense_on dc = 0
save xdut.outp xdut.outn vd code_a probe_finished

* end codes
alter vtrim5 dc = 0
dc vstep -0.064 0.064 0.002
let split = v(xdut.outp) - v(xdut.outn)
meas dc end_low when split = 0
alter vtrim0 dc = supply
alter vtrim1 dc = supply
alter vtrim2 dc = supply
alter vtrim3 dc = supply
alter vtrim4 dc = supply
alter vtrim5 dc = supply
dc vstep -0.064 0.064 0.002
let split = v(xdut.outp) - v(xdut.outn)
meas dc end_high when split = 0
alter vintercept dc = dc1.end_low
alter vslope dc = (end_high - dc1.end_low) / 63

* codes about the line
while code < 64
  let wanted = 1
  if subset
    let wanted = (code = 0) | (code = 31) | (code = 32) | (code = 63)
  end
  if wanted
    alter vcode dc = code
    alter vtrim0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
    alter vtrim1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vtrim2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vtrim3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vtrim4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vtrim5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
    dc vstep -0.004 0.004 0.002
    let split = v(xdut.outp) - v(xdut.outn)
    let input = v(vd)
    let entry = code * 5
    let point = 0
    while point < 5
      let here = split[point]
      let applied = input[point]
      echo "split$&entry = $&here"
      echo "input$&entry = $&applied"
      let entry = entry + 1
      let point = point + 1
    end
  end
  let code = code + 1
end

* code 32, in operation and with the half unit steered for calibration
alter vcode dc = 32
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = supply
dc vstep -0.004 0.004 0.001
let split = v(xdut.outp) - v(xdut.outn)
meas dc vth_dc32 find v(vd) when split = 0

* The inputs sit on vcal during calibration, so the cal shift is read as
* the change of the preamp split at zero input.
alter vintercept dc = 0
alter vslope dc = 0
op
let split_run = v(xdut.outp) - v(xdut.outn)
print split_run
alter vcal_pin dc = supply
op
let split_cal = v(xdut.outp) - v(xdut.outn)
print split_cal
alter vcal_pin dc = 0

* clocked threshold, code 32
alter vsense_on dc = 1
option klu
tran 1n 400n
meas tran vth_clk32 find v(code_a) at = 395n
meas tran probe_done find v(probe_finished) at = 395n
.endc

.end
