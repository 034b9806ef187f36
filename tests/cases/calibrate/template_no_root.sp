template deck without the root marker
.include @HEADER@
.include @NETLIST@
.end
