* ------------------------------------------------------------------------------
* trimdac.spice    six-bit trim DAC at the auxiliary gates
* ------------------------------------------------------------------------------

* ==============================================================================
* Cascoded sink
* ==============================================================================

.subckt trimdac_sink vss vbn vbc out

xsink    tail   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=20   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, 1.5 % unit match
xcasc    out    vbc   tail  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for gain, same density as every cascode

cw1      tail   vss   0.5f

.ends trimdac_sink

* ==============================================================================
* Steered unit
* ==============================================================================

.subckt trimdac_unit vss vbn vbc sela selb outa outb

xsink    vss vbn vbc drain trimdac_sink

* steering pair
xswa     outa   sela  drain vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated second cascode, lvt for headroom
xswb     outb   selb  drain vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated second cascode, lvt for headroom

cw1      drain  vss   1f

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

cw1      stack  vss   0.5f
cw2      tail   vss   0.5f
cw3      drain  vss   1f

.ends trimdac_half

* ==============================================================================
* Input buffer
* ==============================================================================

.subckt trimdac_buffer high vss in true bar

xpbar    bar    in    high  high sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise
xnbar    bar    in    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall, low leakage
xptrue   true   bar   high  high sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise
xntrue   true   bar   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall, low leakage

cw1      bar    vss   1f

.ends trimdac_buffer

* ==============================================================================
* Trim DAC
* ==============================================================================

.subckt trimdac vdd vss ibdac trim0 trim1 trim2 trim3 trim4 trim5 cal auxp auxn

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The bench current enters on the cascode gate line (vbc is ibdac itself) and
* drops 0.3 V across rbias, which sets every sink Vds at 0.25 to 0.31 V.
xrbias   ibdac  vbn   vss        sky130_fd_pr__res_high_po  w=0.35 l=199.6 $ 200 kohm

cw1      ibdac  vss   10f
cw2      vbn    vss   10f

* reference, 32 units
* Every ratioed sink is a repeated unit. The PDK scales the corner threshold
* shift with total width, so a wide reference would not track the units.
xref0    vss vbn ibdac vbn  trimdac_sink
xref1    vss vbn ibdac vbn  trimdac_sink
xref2    vss vbn ibdac vbn  trimdac_sink
xref3    vss vbn ibdac vbn  trimdac_sink
xref4    vss vbn ibdac vbn  trimdac_sink
xref5    vss vbn ibdac vbn  trimdac_sink
xref6    vss vbn ibdac vbn  trimdac_sink
xref7    vss vbn ibdac vbn  trimdac_sink
xref8    vss vbn ibdac vbn  trimdac_sink
xref9    vss vbn ibdac vbn  trimdac_sink
xref10   vss vbn ibdac vbn  trimdac_sink
xref11   vss vbn ibdac vbn  trimdac_sink
xref12   vss vbn ibdac vbn  trimdac_sink
xref13   vss vbn ibdac vbn  trimdac_sink
xref14   vss vbn ibdac vbn  trimdac_sink
xref15   vss vbn ibdac vbn  trimdac_sink
xref16   vss vbn ibdac vbn  trimdac_sink
xref17   vss vbn ibdac vbn  trimdac_sink
xref18   vss vbn ibdac vbn  trimdac_sink
xref19   vss vbn ibdac vbn  trimdac_sink
xref20   vss vbn ibdac vbn  trimdac_sink
xref21   vss vbn ibdac vbn  trimdac_sink
xref22   vss vbn ibdac vbn  trimdac_sink
xref23   vss vbn ibdac vbn  trimdac_sink
xref24   vss vbn ibdac vbn  trimdac_sink
xref25   vss vbn ibdac vbn  trimdac_sink
xref26   vss vbn ibdac vbn  trimdac_sink
xref27   vss vbn ibdac vbn  trimdac_sink
xref28   vss vbn ibdac vbn  trimdac_sink
xref29   vss vbn ibdac vbn  trimdac_sink
xref30   vss vbn ibdac vbn  trimdac_sink
xref31   vss vbn ibdac vbn  trimdac_sink

* ------------------------------------------------------------------------------
* Steering supply
* ------------------------------------------------------------------------------

* An on switch is a second cascode whose source follows its gate. Its gate
* level must carry no ripple, and it must sit low enough (0.7 vdd) to keep
* the switch saturated at the lower auxiliary gate. A switch in triode loads
* that gate with its drain node and makes the ripple response code-dependent.
xrsteer1 vdd    steer vss        sky130_fd_pr__res_high_po  w=0.35 l=360   $ 360 kohm
xrsteer2 steer  vss   vss        sky130_fd_pr__res_high_po  w=0.35 l=842   $ 840 kohm, 1.5 uA in the divider
xcsteer  steer  vss              sky130_fd_pr__cap_mim_m3_1 w=31   l=31    $ 1.9 pF, tau 0.5 us

cw3      steer  vss   5f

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

* line loads
cw4      bit0     vss  1f
cw5      bit0_bar vss  1f
cw6      bit1     vss  1f
cw7      bit1_bar vss  1f
cw8      bit2     vss  2f
cw9      bit2_bar vss  2f
cw10     bit3     vss  3f
cw11     bit3_bar vss  3f
cw12     bit4     vss  4f
cw13     bit4_bar vss  4f
cw14     bit5     vss  6f
cw15     bit5_bar vss  6f
cw16     cal_true vss  1f
cw17     cal_bar  vss  1f

* ------------------------------------------------------------------------------
* Binary array
* ------------------------------------------------------------------------------

* bit 0
xunit0_0    vss vbn ibdac bit0 bit0_bar auxp auxn trimdac_unit

* bit 1
xunit1_0    vss vbn ibdac bit1 bit1_bar auxp auxn trimdac_unit
xunit1_1    vss vbn ibdac bit1 bit1_bar auxp auxn trimdac_unit

* bit 2
xunit2_0    vss vbn ibdac bit2 bit2_bar auxp auxn trimdac_unit
xunit2_1    vss vbn ibdac bit2 bit2_bar auxp auxn trimdac_unit
xunit2_2    vss vbn ibdac bit2 bit2_bar auxp auxn trimdac_unit
xunit2_3    vss vbn ibdac bit2 bit2_bar auxp auxn trimdac_unit

* bit 3
xunit3_0    vss vbn ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_1    vss vbn ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_2    vss vbn ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_3    vss vbn ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_4    vss vbn ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_5    vss vbn ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_6    vss vbn ibdac bit3 bit3_bar auxp auxn trimdac_unit
xunit3_7    vss vbn ibdac bit3 bit3_bar auxp auxn trimdac_unit

* bit 4
xunit4_0    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_1    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_2    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_3    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_4    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_5    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_6    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_7    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_8    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_9    vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_10   vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_11   vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_12   vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_13   vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_14   vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit
xunit4_15   vss vbn ibdac bit4 bit4_bar auxp auxn trimdac_unit

* bit 5
xunit5_0    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_1    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_2    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_3    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_4    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_5    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_6    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_7    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_8    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_9    vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_10   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_11   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_12   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_13   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_14   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_15   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_16   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_17   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_18   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_19   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_20   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_21   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_22   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_23   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_24   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_25   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_26   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_27   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_28   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_29   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_30   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit
xunit5_31   vss vbn ibdac bit5 bit5_bar auxp auxn trimdac_unit

* ------------------------------------------------------------------------------
* Half unit
* ------------------------------------------------------------------------------

* cal high steers into auxn
xhalf    vss vbn ibdac cal_true cal_bar auxn auxp trimdac_half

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
xcp      auxp   vdd              sky130_fd_pr__cap_mim_m3_1 w=9.5  l=9.5   $ 250 fF on the node in all
xcn      auxn   vdd              sky130_fd_pr__cap_mim_m3_1 w=9.5  l=9.5   $ 250 fF on the node in all

cw18     auxp   vss   5f
cw19     auxn   vss   5f

.ends trimdac
