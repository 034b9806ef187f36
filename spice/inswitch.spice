* ------------------------------------------------------------------------------
* inswitch.spice    input and calibration-level transmission gates
* ------------------------------------------------------------------------------

.subckt inswitch vdd vss inp inn vcal cal inp_i inn_i

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------

xmc1n  cal_b    cal      vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 120 fF of switch gates in about 0.5 ns
xmc1p  cal_b    cal      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ twice n for equal edges
xmc2n  cal_buf  cal_b    vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ matches xmc1n
xmc2p  cal_buf  cal_b    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matches xmc1p

* ------------------------------------------------------------------------------
* Input switches, on while cal is low
* ------------------------------------------------------------------------------

* Both halves are lvt. At ss, 1.7 V and -20 C the standard-VT pair with the
* same widths gives about 14 kohm at a 0.9 V common mode, because body effect
* leaves either device near threshold at mid-rail.
xmpn   inp_i    cal_b    inp   vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74  $ carries the low end of the CM range
xmpp   inp_i    cal_buf  inp   vdd  sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32  $ 1 kohm at ss, -20 C, from 0.9 to 1.15 V
xmnn   inn_i    cal_b    inn   vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74  $ matches xmpn
xmnp   inn_i    cal_buf  inn   vdd  sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32  $ matches xmpp

* ------------------------------------------------------------------------------
* Calibration switches, on while cal is high
* ------------------------------------------------------------------------------

* Sized as the input switches, so that the channel charge taken by the gates
* turning on is given back by those turning off when cal changes
xmcpn  inp_i    cal_buf  vcal  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74  $ matches xmpn
xmcpp  inp_i    cal_b    vcal  vdd  sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32  $ matches xmpp
xmcnn  inn_i    cal_buf  vcal  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74  $ matches xmpn
xmcnp  inn_i    cal_b    vcal  vdd  sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32  $ matches xmpp

.ends inswitch
