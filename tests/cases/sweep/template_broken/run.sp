sweep test: an unknown analysis stops ngspice
.param MC_MM_SWITCH=1
.option seed=1
.param vdd=1.8
vsupply vdd 0 {vdd}
rload vdd 0 1k
.control
nosuchanalysis 1n 10n
quit 1
.endc
.end
