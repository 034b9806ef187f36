* ------------------------------------------------------------------------------
* bias.spice    cascoded NMOS bias from the bench current
* ------------------------------------------------------------------------------

.subckt bias vdd vss ibias vbn vbc ibdac

* ------------------------------------------------------------------------------
* Bench current
* ------------------------------------------------------------------------------

* the bench current lands in a plain diode, so the chain has no zero-current state
xm1   ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=6   l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ sink unit density
xm2   vbp   ibias vss   vss sky130_fd_pr__nfet_01v8 w=6   l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ copies the 5 uA
xm3   vbp   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=4   l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long L for the ibdac ratio

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

xm8   vbc   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=2   l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2.5 uA
xm9   vbc   vbc   vss   vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 nf=1 ad=0.2  as=0.2  pd=1.98 ps=1.98   $ about 6x sink density, cascodes keep 0.1 V over the sinks

* ------------------------------------------------------------------------------
* Sink reference
* ------------------------------------------------------------------------------

* wide-swing replica: vbn is taken at the cascode drain, so the sinks see the same Vds
xm4   vbn   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=4   l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 5 uA
xm5   vbn   vbc   nref  vss sky130_fd_pr__nfet_01v8 w=6   l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ cascode, same density as the sinks
xm6   nref  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=6   l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ sink unit, 5 uA at Vdsat under 0.1 V

* ------------------------------------------------------------------------------
* Trim DAC reference
* ------------------------------------------------------------------------------

xm7   ibdac vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.82 l=2 nf=1 ad=0.24 as=0.24 pd=2.22 ps=2.22   $ 1.5 uA, narrow-width effect taken in

.ends bias
