chukar calibrate supply: threshold at both supply ends, code held
* ------------------------------------------------------------------------------
* calibrate_supply.sp    held-code threshold at 1.7 and 1.9 V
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
* Bisections
* ------------------------------------------------------------------------------

* The clock, the trim pins and the go line follow the supply, so that no
* logic level sits above the rail of the die at 1.7 V. The held code comes
* in on a source, because a control section cannot read a .param.
.control
let code = @vheld[dc]
let supply_low = 1.7
let supply_high = 1.9
let level = 0
let vth_low = 0
let vth_high = 0
let done_low = 0
let done_high = 0
save code_a probe_finished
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
rusage all
.endc

.end
