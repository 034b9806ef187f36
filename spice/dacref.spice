* ------------------------------------------------------------------------------
* dacref.spice    trim DAC reference and steering supply
* ------------------------------------------------------------------------------

* ==============================================================================
* Reference unit
* ==============================================================================

* Drawn as the trim DAC's unit sink, so that the 32:1 ratio holds over corners
.subckt dacref_unit vss vbn vbc out

xsink    tail   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=20   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim DAC unit sink
xcasc    out    vbc   tail  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trim DAC unit cascode

.ends dacref_unit

* ==============================================================================
* Dummy column
* ==============================================================================

* Row-end and filler columns of the drawn reference. Their gates are part of
* the shared gate sheets, so they load vbn_dac and ibdac, and they carry no
* current.
.subckt dacref_dummy vss vbn vbc

xsink    vss    vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=20   nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ unit sink, off
xcasc    vss    vbc   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72 $ drawn as wide as the sink

.ends dacref_dummy

* ==============================================================================
* Reference
* ==============================================================================

.subckt dacref vdd vss ibdac vbn_dac steer

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The bench current enters on the cascode gate line (vbc is ibdac itself) and
* drops 0.3 V across rbias, which sets every sink Vds at 0.25 to 0.31 V.
xrbias   ibdac  vbn_dac vss      sky130_fd_pr__res_high_po  w=0.35 l=199.6 $ 200 kohm

* reference, 32 units
* Every ratioed sink is a repeated unit. The PDK scales the corner threshold
* shift with total width, so a wide reference would not track the units.
xref0     vss vbn_dac ibdac vbn_dac dacref_unit
xref1     vss vbn_dac ibdac vbn_dac dacref_unit
xref2     vss vbn_dac ibdac vbn_dac dacref_unit
xref3     vss vbn_dac ibdac vbn_dac dacref_unit
xref4     vss vbn_dac ibdac vbn_dac dacref_unit
xref5     vss vbn_dac ibdac vbn_dac dacref_unit
xref6     vss vbn_dac ibdac vbn_dac dacref_unit
xref7     vss vbn_dac ibdac vbn_dac dacref_unit
xref8     vss vbn_dac ibdac vbn_dac dacref_unit
xref9     vss vbn_dac ibdac vbn_dac dacref_unit
xref10    vss vbn_dac ibdac vbn_dac dacref_unit
xref11    vss vbn_dac ibdac vbn_dac dacref_unit
xref12    vss vbn_dac ibdac vbn_dac dacref_unit
xref13    vss vbn_dac ibdac vbn_dac dacref_unit
xref14    vss vbn_dac ibdac vbn_dac dacref_unit
xref15    vss vbn_dac ibdac vbn_dac dacref_unit
xref16    vss vbn_dac ibdac vbn_dac dacref_unit
xref17    vss vbn_dac ibdac vbn_dac dacref_unit
xref18    vss vbn_dac ibdac vbn_dac dacref_unit
xref19    vss vbn_dac ibdac vbn_dac dacref_unit
xref20    vss vbn_dac ibdac vbn_dac dacref_unit
xref21    vss vbn_dac ibdac vbn_dac dacref_unit
xref22    vss vbn_dac ibdac vbn_dac dacref_unit
xref23    vss vbn_dac ibdac vbn_dac dacref_unit
xref24    vss vbn_dac ibdac vbn_dac dacref_unit
xref25    vss vbn_dac ibdac vbn_dac dacref_unit
xref26    vss vbn_dac ibdac vbn_dac dacref_unit
xref27    vss vbn_dac ibdac vbn_dac dacref_unit
xref28    vss vbn_dac ibdac vbn_dac dacref_unit
xref29    vss vbn_dac ibdac vbn_dac dacref_unit
xref30    vss vbn_dac ibdac vbn_dac dacref_unit
xref31    vss vbn_dac ibdac vbn_dac dacref_unit

* dummies, two at the ends of each row of eleven and one filler
xdummy0   vss vbn_dac ibdac dacref_dummy
xdummy1   vss vbn_dac ibdac dacref_dummy
xdummy2   vss vbn_dac ibdac dacref_dummy
xdummy3   vss vbn_dac ibdac dacref_dummy
xdummy4   vss vbn_dac ibdac dacref_dummy
xdummy5   vss vbn_dac ibdac dacref_dummy
xdummy6   vss vbn_dac ibdac dacref_dummy

* ------------------------------------------------------------------------------
* Steering supply
* ------------------------------------------------------------------------------

* An on switch is a second cascode whose source follows its gate. Its gate
* level must carry no ripple, and it must sit low enough (0.7 vdd) to keep
* the switch saturated at the lower auxiliary gate. A switch in triode loads
* that gate with its drain node and makes the ripple response code-dependent.
xrsteer1 vdd    steer vss        sky130_fd_pr__res_high_po  w=0.35 l=360   $ 360 kohm
xrsteer2 steer  vss   vss        sky130_fd_pr__res_high_po  w=0.35 l=842   $ 840 kohm, 1.5 uA in the divider
xcsteer  steer  vss              sky130_fd_pr__cap_mim_m3_1 w=18   l=53    $ 1.93 pF, tau 0.5 us, drawn tall to fit 20 um

.ends dacref
