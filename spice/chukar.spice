* ------------------------------------------------------------------------------
* chukar.spice    chukar-null comparator top
* ------------------------------------------------------------------------------

.subckt chukar vdd vss inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb

* The leaves are instantiated here directly, not
* through chukar_slice and chukar_tile: the benches probe nets of this level
* (xdut.outp, xdut.xpreamp.tail), and a seed draws the same devices in every
* deck that instantiates chukar. The drawn top holds the slice over the tile,
* and LVS compares the flattened layout with this netlist.

xbias     vdd vss ibias vbn vbc ibdac                                   bias
xinswitch vdd vss inp inn vcal cal inp_i inn_i                          inswitch
xpreamp   vdd vss inp_i inn_i auxp auxn outp outn vbn vbc               preamp
xdacref   vdd vss ibdac vbn_dac steer                                   dacref
xtrimdac  vdd vss ibdac vbn_dac steer trim0 trim1 trim2 trim3 trim4 trim5 cal auxp auxn trimdac
xlatch    vdd vss outp outn clk out outb                                latch

.ends chukar
