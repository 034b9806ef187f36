* ------------------------------------------------------------------------------
* chukar_slice.spice    column slice: switches, preamp, latch and trim DAC
* ------------------------------------------------------------------------------

* The bias and reference lines (vbn, vbc, ibdac, vbn_dac, steer) come in from
* the reference tile, so that a bank places the same slice over one tile.
.subckt chukar_slice vdd vss inp inn vcal clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb
+ vbn vbc ibdac vbn_dac steer

xinswitch vdd vss inp inn vcal cal inp_i inn_i                          inswitch
xpreamp   vdd vss inp_i inn_i auxp auxn outp outn vbn vbc               preamp
xtrimdac  vdd vss ibdac vbn_dac steer trim0 trim1 trim2 trim3 trim4 trim5 cal auxp auxn trimdac
xlatch    vdd vss outp outn clk out outb                                latch

.ends chukar_slice
