* ------------------------------------------------------------------------------
* trimdac.spice    six-bit trim DAC at the auxiliary gates
* ------------------------------------------------------------------------------

* ==============================================================================
* Cascoded sink
* ==============================================================================

.subckt trimdac_sink vss vbn vbc out

xsink    tail   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=20   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, 1.5 % unit match
xcasc    out    vbc   tail  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for gain, same density as every cascode

.ends trimdac_sink

* ==============================================================================
* Steered unit
* ==============================================================================

.subckt trimdac_unit vss vbn vbc sela selb outa outb

xsink    vss vbn vbc drain trimdac_sink

* steering pair
xswa     outa   sela  drain vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated second cascode, lvt for headroom
xswb     outb   selb  drain vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated second cascode, lvt for headroom

.ends trimdac_unit

* ==============================================================================
* Steered half unit
* ==============================================================================

* Two unit sinks in series act as one sink of twice the length and give half
* the unit current without a narrower, worse-matched device.

.subckt trimdac_half vss vbn vbc sela selb outa outb

* stacked sink
xsinkl   stack  vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=20   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xsinku   tail   vbn   stack vss  sky130_fd_pr__nfet_01v8     w=1    l=20   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xcasc    drain  vbc   tail  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit cascode

* steering pair
xswa     outa   sela  drain vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit switch
xswb     outb   selb  drain vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit switch

.ends trimdac_half

* ==============================================================================
* Dummy column
* ==============================================================================

* Row-end and filler columns of the drawn array. Their gates are part of the
* shared gate sheets, so they load vbn_dac and ibdac, and they carry no current.
.subckt trimdac_dummy vss vbn vbc

xsink    vss    vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=20   nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ unit sink, off
xcasc    vss    vbc   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ drawn as wide as the sink

.ends trimdac_dummy

* ==============================================================================
* Input buffer
* ==============================================================================

.subckt trimdac_buffer high vss in true bar

xpbar    bar    in    high  high sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise
xnbar    bar    in    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall, low leakage
xptrue   true   bar   high  high sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise
xntrue   true   bar   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall, low leakage

.ends trimdac_buffer

* ==============================================================================
* Trim DAC
* ==============================================================================

.subckt trimdac vdd vss ibdac vbn_dac steer trim0 trim1 trim2 trim3 trim4 trim5 cal auxp auxn

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

xbuf0    steer vss trim0 bit0     bit0_bar trimdac_buffer
xbuf1    steer vss trim1 bit1     bit1_bar trimdac_buffer
xbuf2    steer vss trim2 bit2     bit2_bar trimdac_buffer
xbuf3    steer vss trim3 bit3     bit3_bar trimdac_buffer
xbuf4    steer vss trim4 bit4     bit4_bar trimdac_buffer
xbuf5    steer vss trim5 bit5     bit5_bar trimdac_buffer
xbufcal  steer vss cal   cal_true cal_bar  trimdac_buffer

* ------------------------------------------------------------------------------
* Binary array
* ------------------------------------------------------------------------------

* bit 0
xunit0_0    vss vbn_dac ibdac bit0 bit0_bar auxp auxn trimdac_unit

* bit 1
xunit1_0    vss vbn_dac ibdac bit1 bit1_bar auxp auxn trimdac_unit
xunit1_1    vss vbn_dac ibdac bit1 bit1_bar auxp auxn trimdac_unit

* bit 2
xunit2_0    vss vbn_dac ibdac bit2 bit2_bar auxp auxn trimdac_unit
xunit2_1    vss vbn_dac ibdac bit2 bit2_bar auxp auxn trimdac_unit
xunit2_2    vss vbn_dac ibdac bit2 bit2_bar auxp auxn trimdac_unit
xunit2_3    vss vbn_dac ibdac bit2 bit2_bar auxp auxn trimdac_unit

* bit 3
xunit3_0    vss vbn_dac ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_1    vss vbn_dac ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_2    vss vbn_dac ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_3    vss vbn_dac ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_4    vss vbn_dac ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_5    vss vbn_dac ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_6    vss vbn_dac ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_7    vss vbn_dac ibdac bit3 bit3_bar auxp auxn trimdac_unit

* bit 4
xunit4_0    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_1    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_2    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_3    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_4    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_5    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_6    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_7    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_8    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_9    vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_10   vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_11   vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_12   vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_13   vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_14   vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_15   vss vbn_dac ibdac bit4 bit4_bar auxp auxn trimdac_unit

* bit 5
xunit5_0    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_1    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_2    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_3    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_4    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_5    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_6    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_7    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_8    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_9    vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_10   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_11   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_12   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_13   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_14   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_15   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_16   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_17   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_18   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_19   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_20   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_21   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_22   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_23   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_24   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_25   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_26   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_27   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_28   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_29   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_30   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_31   vss vbn_dac ibdac bit5 bit5_bar auxp auxn trimdac_unit

* ------------------------------------------------------------------------------
* Half unit
* ------------------------------------------------------------------------------

* cal high steers into auxn
xhalf    vss vbn_dac ibdac cal_true cal_bar auxn auxp trimdac_half

* ------------------------------------------------------------------------------
* Loads and filter
* ------------------------------------------------------------------------------

* Each auxiliary gate sits on a res_high_po divider whose Thevenin
* resistance is 105 kohm, 4.9 mV a unit. The lower leg sets the common mode
* near vdd - 0.55 V in place of a current sink, because a sink in weak
* inversion made most of the DAC noise. The filter capacitors return to vdd,
* as the upper legs do, so that supply ripple moves both gates together.
xrp      vdd    auxp  vss        sky130_fd_pr__res_high_po  w=0.35 l=134.5 $ 135 kohm
xrn      vdd    auxn  vss        sky130_fd_pr__res_high_po  w=0.35 l=134.5 $ 135 kohm
xrcmp    auxp   vss   vss        sky130_fd_pr__res_high_po  w=0.35 l=468.3 $ 468 kohm
xrcmn    auxn   vss   vss        sky130_fd_pr__res_high_po  w=0.35 l=468.3 $ 468 kohm
xcp      auxp   vdd              sky130_fd_pr__cap_mim_m3_1 w=8.6  l=10.5  $ 250 fF on the node in all, narrowed from a square to fit the slice
xcn      auxn   vdd              sky130_fd_pr__cap_mim_m3_1 w=8.6  l=10.5  $ 250 fF on the node in all, narrowed from a square to fit the slice

* ------------------------------------------------------------------------------
* Dummy columns
* ------------------------------------------------------------------------------

* two at the ends of every row and twelve fillers, 26 in all
xdummy0   vss vbn_dac ibdac trimdac_dummy
xdummy1   vss vbn_dac ibdac trimdac_dummy
xdummy2   vss vbn_dac ibdac trimdac_dummy
xdummy3   vss vbn_dac ibdac trimdac_dummy
xdummy4   vss vbn_dac ibdac trimdac_dummy
xdummy5   vss vbn_dac ibdac trimdac_dummy
xdummy6   vss vbn_dac ibdac trimdac_dummy
xdummy7   vss vbn_dac ibdac trimdac_dummy
xdummy8   vss vbn_dac ibdac trimdac_dummy
xdummy9   vss vbn_dac ibdac trimdac_dummy
xdummy10  vss vbn_dac ibdac trimdac_dummy
xdummy11  vss vbn_dac ibdac trimdac_dummy
xdummy12  vss vbn_dac ibdac trimdac_dummy
xdummy13  vss vbn_dac ibdac trimdac_dummy
xdummy14  vss vbn_dac ibdac trimdac_dummy
xdummy15  vss vbn_dac ibdac trimdac_dummy
xdummy16  vss vbn_dac ibdac trimdac_dummy
xdummy17  vss vbn_dac ibdac trimdac_dummy
xdummy18  vss vbn_dac ibdac trimdac_dummy
xdummy19  vss vbn_dac ibdac trimdac_dummy
xdummy20  vss vbn_dac ibdac trimdac_dummy
xdummy21  vss vbn_dac ibdac trimdac_dummy
xdummy22  vss vbn_dac ibdac trimdac_dummy
xdummy23  vss vbn_dac ibdac trimdac_dummy
xdummy24  vss vbn_dac ibdac trimdac_dummy
xdummy25  vss vbn_dac ibdac trimdac_dummy

.ends trimdac
