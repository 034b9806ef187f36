chukar calibrate supply: threshold at both supply ends and in column use, code held
* ------------------------------------------------------------------------------
* calibrate_supply.sp    held-code threshold at 1.7 V, 1.9 V and in column use
* ------------------------------------------------------------------------------

* bench/calibrate.py fills in the corner header, the cells and the code that
* calibrate.sp found. chukar is again the first instance, so this is the same
* die.
.include @HEADER@
xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include @NETLIST@
.include @ROOT@/bench/fixture.inc
.include @ROOT@/bench/digital.inc
.include @ROOT@/bench/forced.inc
.include @ROOT@/bench/probe.inc

.param vcm = 0.9
.param held_code = 32
vheld      held         0            {held_code}
vripple_on ripple_on    0            0
vstep      step         0            0
boffset    offset       0            v = v(step)

* engine a only, from the third clock edge
vgo_a      go_a         0            pwl(0 0 55n 0 55.1n {vdd})
vgo_b      go_b         0            0
abridge_go [go_a go_b] [go_a_d go_b_d] to_logic

* ------------------------------------------------------------------------------
* Column lines
* ------------------------------------------------------------------------------

* In a bank, inn is one ramp line that 64 columns kick together behind the
* 1 kohm ramp source, so each column sees its kick through 64 kohm. inp has
* a pixel line of its own. Both stay open (1e12 ohm, 0 F) until the column
* bisection, so the supply bisections run on the plain fixture.
* column_wait adds clock periods before that bisection, for a ramp line
* whose average kick takes longer to settle.
.param ramp_line = 64k
.param column_wait = 0
vramp_line     ramp_line_value   0  {ramp_line}
vcolumn_wait   column_wait_value 0  {column_wait}
vramp          ramp_source  0            {vcm}
rramp          ramp_source  inn          1e12
bpixel         pixel_source 0            v = {vcm} + v(vd)
rpixel         pixel_source inp          1e12
cpixel         inp          pixel_source 0

* ------------------------------------------------------------------------------
* Bisections
* ------------------------------------------------------------------------------

* The clock, the trim pins and the go line follow the supply, so that no
* logic level sits above the rail of the die at 1.7 V. The held code comes
* in on a source, because a control section cannot read a .param.
.control
let code = @vheld[dc]
let supply_own = @vsupply[dc]
let ramp_line = @vramp_line[dc]
let wait = @vcolumn_wait[dc]
let go = 55n + 20n * wait
let go_high = go + 0.1n
let last_edge = go + 274.9n
let edge_before = last_edge - 20n
let quiet_from = go + 300n
let read_at = go + 340n
let stop = go + 345n
let supply_low = 1.7
let supply_high = 1.9
let level = 0
let vth_low = 0
let vth_high = 0
let done_low = 0
let done_high = 0
let vth_column = 0
let done_column = 0
let kick_column = 0
let inn_column = 0
let inn_previous = 0
let inp_column = 0
save code_a probe_finished inn inp ramp_source pixel_source
option klu

let level = supply_low
alter vsupply dc = level
alter @vclock[pulse] = [ 0 $&level 10n 100p 100p 9.9n 20n ]
alter @vgo_a[pwl] = [ 0 0 55n 0 55.1n $&level ]
alter vtrim0 dc = level * (floor(code / 1) - 2 * floor(code / 2))
alter vtrim1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
alter vtrim5 dc = level * (floor(code / 32) - 2 * floor(code / 64))
tran 1n 400n
meas tran vth_first find v(code_a) at = 395n
meas tran done_first find v(probe_finished) at = 395n
let vth_low = vth_first
let done_low = done_first

let level = supply_high
alter vsupply dc = level
alter @vclock[pulse] = [ 0 $&level 10n 100p 100p 9.9n 20n ]
alter @vgo_a[pwl] = [ 0 0 55n 0 55.1n $&level ]
alter vtrim0 dc = level * (floor(code / 1) - 2 * floor(code / 2))
alter vtrim1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
alter vtrim5 dc = level * (floor(code / 32) - 2 * floor(code / 64))
tran 1n 400n
meas tran vth_second find v(code_a) at = 395n
meas tran done_second find v(probe_finished) at = 395n
let vth_high = vth_second
let done_high = done_second

echo "supply_held_code = $&code"
echo "supply_low_v = $&supply_low"
echo "supply_high_v = $&supply_high"
echo "vth_supply_low = $&vth_low"
echo "vth_supply_high = $&vth_high"
echo "probe_done_low = $&done_low"
echo "probe_done_high = $&done_high"

* Column use at the corner's own supply. The whole bisection step goes on
* the pixel source and the ramp source stays at vcm, so that no step has
* to pass the ramp line. The pixel line's 2 pF returns to the pixel source:
* the kick on inp still sees 10 kohm parallel 2 pF to a quiet node, as in
* use, while a step reaches inp at once.
*
* Settling, checked from waveforms of seed 1 at each corner with 64 kohm:
* inn kicks 2.7 to 5.3 mV at each clock edge, one way on the rising and
* the other on the falling edge (5.4 to 10.7 mV pp), and recovers with
* 1.5 to 2.3 ns. Before each rising edge it lies within 10 uV (ff_hot),
* 45 uV (tt) and 65 uV (ss_cold) of the level that it would settle to, the
* same at every decision, so that rest belongs to the threshold in column
* use. inp takes about 93% of a step at once and the rest with about
* 21 ns, the input capacitance through 10 kohm, so a decision sees a lag of
* a few percent of the last steps. At tt the threshold found (-0.098 mV)
* was 2 uV above the bracket (-0.110 to -0.100 mV) of a staircase of 10 uV
* levels held for three decisions each.
*
* inn is read at the last two rising edges. On a line too slow to recover
* within a clock, inn still carries the kicks of the last decisions and
* moves between them, and the bisection then follows its own decisions
* instead of a threshold.
let level = supply_own
alter vsupply dc = level
alter @vclock[pulse] = [ 0 $&level 10n 100p 100p 9.9n 20n ]
alter @vgo_a[pwl] = [ 0 0 $&go 0 $&go_high $&level ]
alter vtrim0 dc = level * (floor(code / 1) - 2 * floor(code / 2))
alter vtrim1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
alter vtrim5 dc = level * (floor(code / 32) - 2 * floor(code / 64))
alter rinp = 1e12
alter rinn = 1e12
alter rpixel = 10k
alter cpixel = 2p
alter rramp = $&ramp_line
tran 1n $&stop
meas tran vth_third find v(code_a) at = $&read_at
meas tran done_third find v(probe_finished) at = $&read_at
meas tran kick_third pp v(inn) from = $&quiet_from to = $&stop
meas tran inn_third find v(inn) at = $&last_edge
meas tran inn_before find v(inn) at = $&edge_before
meas tran inp_third find v(inp) at = $&last_edge
meas tran ramp_third find v(ramp_source) at = $&last_edge
meas tran pixel_third find v(pixel_source) at = $&last_edge
let vth_column = vth_third
let done_column = done_third
let kick_column = kick_third
let inn_column = inn_third - ramp_third
let inn_previous = inn_before - ramp_third
let inp_column = inp_third - pixel_third

echo "column_supply_v = $&level"
echo "column_ramp_line = $&ramp_line"
echo "vth_column = $&vth_column"
echo "probe_done_column = $&done_column"
echo "column_kick_pp = $&kick_column"
echo "column_inn_settle = $&inn_column"
echo "column_inn_before = $&inn_previous"
echo "column_inp_settle = $&inp_column"
rusage all
.endc

.end
