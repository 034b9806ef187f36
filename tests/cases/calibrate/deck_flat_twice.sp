deck that still includes the top's schematic ahead of the netlist
xdut vdd 0 inp inn out top
.include top.spice
.include cells_flat.spice
.end
