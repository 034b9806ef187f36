clean deck: each cell once, from the netlist
xdut vdd 0 inp inn out top
.include top.spice
.include cells.spice
.end
