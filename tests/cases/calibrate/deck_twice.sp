deck with a leaf schematic ahead of the netlist
xdut vdd 0 inp inn out top
.include top.spice
.include "preamp_schematic.spice"
.include cells.spice
.end
