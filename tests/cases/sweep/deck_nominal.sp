chukar calibrate: case deck on nominal devices
.param MC_MM_SWITCH=0
.option seed=1 
.param vdd=1.8
.param ripple_delay = 9.55n
.end
