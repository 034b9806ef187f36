chukar calibrate: case deck for the sweep tests
* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.option seed=1 
.temp 27
.param vdd=1.8
.param vcm = 0.9
.param ripple_delay = 9.55n
vsquare    ripple_square 0           pulse(-1 1 {ripple_delay} 1n 1n 19n 40n)
.param vdd=1.8
.param vcm=1.15
.param MC_MM_SWITCH=1
.end
