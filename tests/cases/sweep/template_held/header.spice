* corner header of a command bench run
.param MC_MM_SWITCH=1
.option seed=1
.param vdd=1.8
