sweep test: runs and prints no figure
.param MC_MM_SWITCH=1
.option seed=1
.param vdd=1.8
vsupply vdd 0 {vdd}
rload vdd 0 1k
.control
op
.endc
.end
