* ------------------------------------------------------------------------------
* chukar_array3.spice    three abutted column slices
* ------------------------------------------------------------------------------

* Abutment joins the lines that cross a slice; each column keeps its own
* input, trim code and outputs.
.subckt chukar_array3 vdd vss inn vcal clk cal vbn vbc ibdac vbn_dac steer
+ c0_inp c0_trim0 c0_trim1 c0_trim2 c0_trim3 c0_trim4 c0_trim5 c0_out c0_outb
+ c1_inp c1_trim0 c1_trim1 c1_trim2 c1_trim3 c1_trim4 c1_trim5 c1_out c1_outb
+ c2_inp c2_trim0 c2_trim1 c2_trim2 c2_trim3 c2_trim4 c2_trim5 c2_out c2_outb

xcolumn0 vdd vss c0_inp inn vcal clk c0_trim0 c0_trim1 c0_trim2 c0_trim3 c0_trim4 c0_trim5 cal
+ c0_out c0_outb vbn vbc ibdac vbn_dac steer chukar_slice
xcolumn1 vdd vss c1_inp inn vcal clk c1_trim0 c1_trim1 c1_trim2 c1_trim3 c1_trim4 c1_trim5 cal
+ c1_out c1_outb vbn vbc ibdac vbn_dac steer chukar_slice
xcolumn2 vdd vss c2_inp inn vcal clk c2_trim0 c2_trim1 c2_trim2 c2_trim3 c2_trim4 c2_trim5 cal
+ c2_out c2_outb vbn vbc ibdac vbn_dac steer chukar_slice

.ends chukar_array3
