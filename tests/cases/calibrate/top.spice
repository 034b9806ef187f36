* top of the cells
.subckt top vdd vss inp inn out
xpre vdd vss inp inn p n preamp
xlat vdd vss p n out latch
.ends top
