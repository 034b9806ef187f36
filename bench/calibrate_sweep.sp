chukar calibrate sweep: model parameters of one die
* ------------------------------------------------------------------------------
* calibrate_sweep.sp    end codes and the codes near the search code
* ------------------------------------------------------------------------------

* bench/calibrate.py fills in the corner header and the cells. The die is the
* one that calibrate.sp calibrates, because chukar is again the first
* instance.
.include @HEADER@
xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include @NETLIST@
.include @ROOT@/bench/fixture.inc
.include @ROOT@/bench/digital.inc
.include @ROOT@/bench/forced.inc
.include @ROOT@/bench/probe.inc

.param vcm = 0.9
vripple_on ripple_on    0            0
vstep      step         0            0
vintercept intercept    0            0
vslope     slope        0            0
vcode      code         0            32
boffset    offset       0            v = v(step) + v(intercept) + v(slope) * v(code)

* engine a only, from the third clock edge
vgo_a      go_a         0            pwl(0 0 55n 0 55.1n {vdd})
vgo_b      go_b         0            0
abridge_go [go_a go_b] [go_a_d go_b_d] to_logic

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

* The end codes give a straight line, and code 32 about it the DC threshold
* and the gain. The clocked bisection at code 32 then gives the latch term,
* so that the window of codes about the search code can include it. Each
* code in the window is swept +-4 mV about the line.

* KLU and no plain Newton try before gmin stepping take about 40 percent
* off the DC sweeps of the drawn comparator.
.option klu noopiter

.control
let supply = @vsupply[dc]
let code = 0
let entry = 0
let point = 0
let here = 0
let applied = 0
let first = 0
let last = 0
let dc_32 = 0
let clk_32 = 0
let gain_32 = 0
let run_split = 0
let cal_split = 0
let low_end = 0
let high_end = 0
save xdut.outp xdut.outn xdut.auxp xdut.auxn vd code_a probe_finished

* end codes, with the aux split at zero input
alter vsense_on dc = 0
alter vtrim5 dc = 0
dc vstep -0.064 0.064 0.002
let split = v(xdut.outp) - v(xdut.outn)
meas dc end_low when split = 0
let aux_low = v(xdut.auxp)[32] - v(xdut.auxn)[32]
print aux_low
let low_end = end_low
alter vtrim0 dc = supply
alter vtrim1 dc = supply
alter vtrim2 dc = supply
alter vtrim3 dc = supply
alter vtrim4 dc = supply
alter vtrim5 dc = supply
dc vstep -0.064 0.064 0.002
let split = v(xdut.outp) - v(xdut.outn)
meas dc end_high when split = 0
let aux_high = v(xdut.auxp)[32] - v(xdut.auxn)[32]
print aux_high
let high_end = end_high
alter vintercept dc = low_end
alter vslope dc = (high_end - low_end) / 63

* code 32 about the line: DC threshold and preamp gain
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
let gain32 = (split[8] - split[0]) / (v(vd)[8] - v(vd)[0])
print gain32
let dc_32 = vth_dc32
let gain_32 = gain32

* split at zero input, in operation and with the half unit steered for cal
alter vintercept dc = 0
alter vslope dc = 0
op
let split_run = v(xdut.outp) - v(xdut.outn)
print split_run
let run_split = split_run
alter vcal_pin dc = supply
op
let split_cal = v(xdut.outp) - v(xdut.outn)
print split_cal
let cal_split = split_cal
alter vcal_pin dc = 0

* clocked threshold, code 32
alter vsense_on dc = 1
option klu
tran 1n 400n
meas tran vth_clk32 find v(code_a) at = 395n
meas tran probe_done find v(probe_finished) at = 395n
let clk_32 = vth_clk32
alter vsense_on dc = 0
alter vintercept dc = low_end
alter vslope dc = (high_end - low_end) / 63

* window of six codes about the code that a search on the straight line,
* shifted by the latch term and the cal half unit, ends on
* Loop vectors and the figures above live in the const plot, which every
* later plot can see, because plot names move with the analyses run.
let step_line = (high_end - low_end) / 63
let cal_codes = (cal_split - run_split) / gain_32 / step_line
let search = ceil(-(low_end + clk_32 - dc_32) / step_line + cal_codes) - 1
let first = search - 2
let last = search + 3
if first < 0
  let first = 0
end
if last > 63
  let last = 63
end
let code = first
while code <= last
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
  let point = 0
  echo "window$&entry = $&code"
  while point < 5
    let here = split[point]
    let applied = input[point]
    echo "split$&entry$&point = $&here"
    echo "input$&entry$&point = $&applied"
    let point = point + 1
  end
  let entry = entry + 1
  let code = code + 1
end
rusage all
.endc

.end
