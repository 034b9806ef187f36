* ------------------------------------------------------------------------------
* preamp.spice    resistively loaded preamp with auxiliary trim pair
* ------------------------------------------------------------------------------

.subckt preamp vdd vss inp inn auxp auxn outp outn vbn vbc

* ------------------------------------------------------------------------------
* Main pair
* ------------------------------------------------------------------------------

* two halves a side, four 2 um fingers each, for a common-centroid array
xm1a  outn  inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 16/0.5 a side, gm near 210 uS at 10 uA, thermal noise
xm1b  outn  inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm2a  outp  inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm2b  outp  inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* ------------------------------------------------------------------------------
* Auxiliary pair
* ------------------------------------------------------------------------------

* auxp sums with inp, so a lower auxp raises the threshold
xm3   outn  auxp  srcp  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ wide, keeps Vds above 0.25 V at the end codes
xm4   outp  auxn  srcn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Degeneration sets gm' near gm/8 and keeps the pair linear over +-310 mV.
* It is split about one shared tail, so the tail noise stays common mode.
* Each half is three interleaved segments. A segment adds its own head
* resistance, so three of l=8.755 match one of l=28.2.
xr3a1 srcp  r3a1    vss sky130_fd_pr__res_high_po w=0.35 l=8.755   $ 28.7 kohm, half of 57 kohm
xr3a2 r3a1  r3a2    vss sky130_fd_pr__res_high_po w=0.35 l=8.755
xr3a3 r3a2  auxtail vss sky130_fd_pr__res_high_po w=0.35 l=8.755
xr3b1 srcn  r3b1    vss sky130_fd_pr__res_high_po w=0.35 l=8.755
xr3b2 r3b1  r3b2    vss sky130_fd_pr__res_high_po w=0.35 l=8.755
xr3b3 r3b2  auxtail vss sky130_fd_pr__res_high_po w=0.35 l=8.755

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* five interleaved segments a side, five of l=7.985 match one of l=43.8
xr1a  vdd   r1a   vss   sky130_fd_pr__res_high_po w=0.35 l=7.985   $ 44.5 kohm, gain near 8.5
xr1b  r1a   r1b   vss   sky130_fd_pr__res_high_po w=0.35 l=7.985
xr1c  r1b   r1c   vss   sky130_fd_pr__res_high_po w=0.35 l=7.985
xr1d  r1c   r1d   vss   sky130_fd_pr__res_high_po w=0.35 l=7.985
xr1e  r1d   outn  vss   sky130_fd_pr__res_high_po w=0.35 l=7.985
xr2a  vdd   r2a   vss   sky130_fd_pr__res_high_po w=0.35 l=7.985
xr2b  r2a   r2b   vss   sky130_fd_pr__res_high_po w=0.35 l=7.985
xr2c  r2b   r2c   vss   sky130_fd_pr__res_high_po w=0.35 l=7.985
xr2d  r2c   r2d   vss   sky130_fd_pr__res_high_po w=0.35 l=7.985
xr2e  r2d   outp  vss   sky130_fd_pr__res_high_po w=0.35 l=7.985

* matched load to vdd, sets the noise bandwidth and eats kickback
xc1   outn  vdd   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5   $ 40 fF, noise against 300 mV recovery
xc2   outp  vdd   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------

xm5   tail  vbc   ntail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=4.35 pd=27.8 ps=34.8   $ 20 uA, four bias units
xm6   ntail vbn   vss   vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=4.35 pd=27.8 ps=34.8
xm7   auxtail  vbc   nauxtail vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=2 ad=1.91 as=3.83 pd=14.2 ps=28.4   $ 11 uA aux tail
xm8   nauxtail vbn   vss      vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=2 ad=1.91 as=3.83 pd=14.2 ps=28.4

.ends preamp
