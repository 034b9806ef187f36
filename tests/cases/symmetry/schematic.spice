* ------------------------------------------------------------------------------
* schematic.spice    pair nets loaded to the supplies only, as a schematic would be
* ------------------------------------------------------------------------------
.subckt latch vdd vss inp inn clk out outb
C1  xp   vss  2f
C2  xn   vss  2f
C3  dp   vss  2f
C4  dn   vss  2f
C5  inp  vss  2f
C6  inn  vss  2f
.ends latch

.subckt preamp vdd vss inp inn auxp auxn outp outn vbn vbc
C1  outp vss  4f
C2  outn vss  4f
C3  inp  vss  4f
C4  inn  vss  4f
C5  auxp vss  6f
C6  auxn vss  6f
.ends preamp

.subckt trimdac vdd vss ibdac vbn_dac steer trim0 trim1 trim2 trim3 trim4 trim5 cal auxp auxn
C1  auxp vss  40f
C2  auxn vss  40f
.ends trimdac
