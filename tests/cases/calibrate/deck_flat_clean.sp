deck of the listed top: the netlist alone
xdut vdd 0 inp inn out top
.include cells_flat.spice
.end
