* ------------------------------------------------------------------------------
* preamp.spice    resistively loaded preamp with auxiliary trim pair
* ------------------------------------------------------------------------------

.subckt preamp vdd vss inp inn auxp auxn outp outn vbn vbc

* ------------------------------------------------------------------------------
* Main pair
* ------------------------------------------------------------------------------

* two halves a side, 2 um fingers, for a common-centroid array
xm1a  outn  inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 8/0.5 a side, gm near 190 uS at 10 uA
xm1b  outn  inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2a  outp  inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2b  outp  inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ------------------------------------------------------------------------------
* Auxiliary pair
* ------------------------------------------------------------------------------

* auxp sums with inp, so a lower auxp raises the threshold
xm3   outn  auxp  srcp  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ wide, keeps Vds above 0.25 V at the end codes
xm4   outp  auxn  srcn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* degeneration sets gm' near gm/8 and keeps the pair linear over +-290 mV
xr3   srcp  srcn  vss   sky130_fd_pr__res_high_po w=0.35 l=57.3

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

xr1   vdd   outn  vss   sky130_fd_pr__res_high_po w=0.35 l=43.8   $ 44.5 kohm, gain near 8.5
xr2   vdd   outp  vss   sky130_fd_pr__res_high_po w=0.35 l=43.8

* matched load to vdd, sets the noise bandwidth and eats kickback
xc1   outn  vdd   sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8   $ 46 fF, noise against 300 mV recovery
xc2   outp  vdd   sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------

xm5   tail  vbc   ntail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=4.35 pd=27.8 ps=34.8   $ 20 uA, four bias units
xm6   ntail vbn   vss   vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=4.35 pd=27.8 ps=34.8
xm7   srcp  vbc   nsrcp vss sky130_fd_pr__nfet_01v8 w=6.6 l=1 nf=1 ad=1.91 as=1.91 pd=14.2 ps=14.2   $ 5.5 uA split tail
xm8   nsrcp vbn   vss   vss sky130_fd_pr__nfet_01v8 w=6.6 l=1 nf=1 ad=1.91 as=1.91 pd=14.2 ps=14.2
xm9   srcn  vbc   nsrcn vss sky130_fd_pr__nfet_01v8 w=6.6 l=1 nf=1 ad=1.91 as=1.91 pd=14.2 ps=14.2
xm10  nsrcn vbn   vss   vss sky130_fd_pr__nfet_01v8 w=6.6 l=1 nf=1 ad=1.91 as=1.91 pd=14.2 ps=14.2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw1   tail  vss 4f
cw2   srcp  vss 2f
cw3   srcn  vss 2f
cw4   outp  vss 3f
cw5   outn  vss 3f
cw6   ntail vss 1f
cw7   nsrcp vss 1f
cw8   nsrcn vss 1f

.ends preamp
