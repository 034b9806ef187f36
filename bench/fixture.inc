* ------------------------------------------------------------------------------
* fixture.inc    supply, clock, bias and input drive of chukar
* ------------------------------------------------------------------------------

* Supply and bench current start at power_level of their final values and
* reach them together after supply_ramp. The power-up bench starts both at
* zero, and every other bench holds them still from the start. The supply
* ramp rides on the ripple source, so that decks which alter vsupply's dc
* value still set the supply.
.param power_level = 1
.param supply_ramp = 20n

* Supply through 2 ohm, with a gated square ripple (50 mVpp, 25 MHz, 1 ns
* edges). A ripple_delay of 9.55n puts its edges on the rising clock edges.
* The default, 20 ns later, is the worst phase of the recorded sweep on the
* drawn comparator.
.param ripple_delay = 29.55n
vsupply    vdd_source   0            {vdd}
vpower_on  power_on     0            pwl(0 {power_level} {supply_ramp} 1)
bripple    vdd_ripple   vdd_source   v = 0.025 * v(ripple_on) * v(ripple_square) - {vdd} * (1 - v(power_on))
rsupply    vdd_ripple   vdd          2
vsquare    ripple_square 0           pulse(-1 1 {ripple_delay} 1n 1n 19n 40n)

* Bench current, counted at vdd
ibias      vdd          ibias        pwl(0 {power_level * 5u} {supply_ramp} 5u)

* Clock, 50 MHz through 100 ohm, first rising edge at 10.05 ns
vclock     clock_source 0            pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock     clock_source clk          100

* Calibration level through 5 kohm
vcal       vcal_source  0            0.9
rcal       vcal_source  vcal         5k

* Differential input vd about the common mode vcm, through 1 kohm a side.
* The source resistors are noiseless, so a .noise run holds the IP alone.
binp       inp_source   0            v = {vcm} + 0.5 * v(vd)
binn       inn_source   0            v = {vcm} - 0.5 * v(vd)
rinp       inp_source   inp          1k noisy=0
rinn       inn_source   inn          1k noisy=0

* Counter input load
cout       out          0            10f
