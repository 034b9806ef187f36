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
boffset    offset       0            v = v(step) + v(stair)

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
* run, so the supply bisections run on the plain fixture.
.param ramp_line = 64k
.param column_wait = 0
vramp_line     ramp_line_value   0  {ramp_line}
vcolumn_wait   column_wait_value 0  {column_wait}
vramp          ramp_source  0            {vcm}
rramp          ramp_source  inn          1e12
bpixel         pixel_source 0            v = {vcm} + v(vd)
rpixel         pixel_source inp          1e12
cpixel         inp          pixel_source 0

* Column staircase on the pixel source, about the die's threshold on the
* 1 kohm fixture rounded to an even number of 31.25 uV units, one level a
* clock, each applied on a falling edge. bench/calibrate.py writes the
* levels on one line, because ngspice does not parse this expression over
* continuation lines. column_wait delays the staircase by whole clocks, for
* a ramp line whose average kick takes longer to settle.
.param stair_centre = 0
.param stair_start = {60n + 20n * column_wait}
vstair_on      stair_on     0            0
bstair         stair        0            v = v(stair_on) * ({stair_centre} + pwl(time - {stair_start}, @STAIR@))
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
let levels = @LEVELS@
let first = floor((60n + 20n * wait) / 1n + 0.5)
let stop = 60n + 20n * wait + 20n * levels + 1n
let supply_low = 1.7
let supply_high = 1.9
let level = 0
let vth_low = 0
let vth_high = 0
let done_low = 0
let done_high = 0
let kick_column = 0
let kick_from = 0
let step = 0
let here = 0
let decided = 0
save code_a probe_finished inn vd out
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

* Column use at the corner's own supply, with engine a idle so that vd is
* the staircase alone. The pixel line's 2 pF returns to the pixel source, so
* that the kick on inp still sees 10 kohm parallel 2 pF to a quiet node, as
* in use, while a level reaches inp at once (about 93%, the rest with 21 ns).
* A bisection cannot find this threshold: inn does not recover within a
* clock behind 64 kohm, so it moves with each decision and the bisection
* follows its own decisions. A staircase approaches the threshold after a
* run of equal decisions, as a ramp does. Each level is read 9 ns after
* the edge that applied it and its decision 10 ns later, on the 1 ns grid
* of the linearized plot.
let level = supply_own
alter vsupply dc = level
alter @vclock[pulse] = [ 0 $&level 10n 100p 100p 9.9n 20n ]
alter @vgo_a[pwl] = [ 0 0 1 0 ]
alter vtrim0 dc = level * (floor(code / 1) - 2 * floor(code / 2))
alter vtrim1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
alter vtrim5 dc = level * (floor(code / 32) - 2 * floor(code / 64))
alter vstair_on dc = 1
alter rinp = 1e12
alter rinn = 1e12
alter rpixel = 10k
alter cpixel = 2p
alter rramp = $&ramp_line
tran 1n $&stop
let kick_from = first * 1n
meas tran kick_third pp v(inn) from = $&kick_from to = $&stop
let kick_column = kick_third

echo "column_supply_v = $&level"
echo "column_ramp_line = $&ramp_line"
echo "column_kick_pp = $&kick_column"
echo "column_levels = $&levels"
linearize vd out
while step < levels
  let here = vd[first + 20 * step + 9]
  let decided = out[first + 20 * step + 19]
  echo "column_level$&step = $&here"
  echo "column_decision$&step = $&decided"
  let step = step + 1
end
rusage all
.endc

.end
