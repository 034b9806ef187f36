* ------------------------------------------------------------------------------
* chukar.spice    chukar-null comparator top with inter-block wires
* ------------------------------------------------------------------------------

.subckt chukar vdd vss inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias     vdd vss ibias vbn vbc ibdac                                   bias
xinswitch vdd vss inp inn vcal cal inp_i inn_i                          inswitch
xpreamp   vdd vss inp_i inn_i auxp auxn outp outn vbn vbc               preamp
xdacref   vdd vss ibdac vbn_dac steer                                   dacref
xtrimdac  vdd vss ibdac vbn_dac steer trim0 trim1 trim2 trim3 trim4 trim5 cal auxp auxn trimdac
xlatch    vdd vss outp outn clk out outb                                latch

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------

* input routes run as a matched pair
cw1   inp_i  vss 5f
cw2   inn_i  vss 5f
cw3   outp   vss 4f
cw4   outn   vss 4f
cw5   auxp   vss 6f
cw6   auxn   vss 6f
cw7   vbn    vss 4f
cw8   vbc    vss 4f
cw9   ibdac  vss 3f

.ends chukar
