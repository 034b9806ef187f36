chukar calibrate: case deck with two seed options
.param MC_MM_SWITCH=1
.option seed=1 
.option seed=2 
.param vdd=1.8
.param ripple_delay = 9.55n
.end
