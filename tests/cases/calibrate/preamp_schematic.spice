* a leaf schematic that must not reach the deck
.SUBCKT preamp vdd vss inp inn outp outn
r1 outp vdd 2k
r2 outn vdd 2k
.ENDS preamp
