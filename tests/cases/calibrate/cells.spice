* signoff's cells of one run
.subckt preamp vdd vss inp inn outp outn
r1 outp vdd 1k
r2 outn vdd 1k
.ends preamp
.subckt latch vdd vss inp inn out
r1 out vss 1k
.ends latch
