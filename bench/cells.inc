* ------------------------------------------------------------------------------
* cells.inc    every leaf schematic and the chukar top
* ------------------------------------------------------------------------------

.include ../spice/bias.spice
.include ../spice/inswitch.spice
.include ../spice/preamp.spice
.include ../spice/dacref.spice
.include ../spice/trimdac.spice
.include ../spice/latch.spice
.include ../spice/chukar.spice
