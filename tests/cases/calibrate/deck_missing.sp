deck with an include that does not exist
xdut vdd 0 inp inn out top
.include top.spice
.include cells.spice
.include absent.inc
.end
