template deck
.include @HEADER@
xdut vdd 0 inp inn out top
.include @NETLIST@
.include @ROOT@/bench/digital.inc
.param vcm = 0.9
.model logic d_cosim simulation = "$ROOT/build/cosim/x.so"
.end
