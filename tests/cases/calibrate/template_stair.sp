template deck with a column staircase
.include @HEADER@
xdut vdd 0 inp inn out top
.include @NETLIST@
.include @ROOT@/bench/digital.inc
.param vcm = 0.9
.param held_code = 32
.param stair_centre = 0
bstair stair 0 v = {stair_centre} + pwl(time, @STAIR@)
.control
let levels = @LEVELS@
.endc
.end
