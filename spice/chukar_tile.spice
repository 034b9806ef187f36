* ------------------------------------------------------------------------------
* chukar_tile.spice    reference tile: bias and trim DAC reference
* ------------------------------------------------------------------------------

.subckt chukar_tile vdd vss ibias vbn vbc ibdac vbn_dac steer

xbias     vdd vss ibias vbn vbc ibdac                                   bias
xdacref   vdd vss ibdac vbn_dac steer                                   dacref

.ends chukar_tile
