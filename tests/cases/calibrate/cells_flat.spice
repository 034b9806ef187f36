* signoff's cells of one run with the drawn top listed
.subckt top vdd vss inp inn out
r1 inp xpre_p 1k
r2 xpre_p out 1k
c1 xpre_p vss 2f
.ends top
.subckt preamp vdd vss inp inn outp outn
r1 outp vdd 1k
r2 outn vdd 1k
.ends preamp
