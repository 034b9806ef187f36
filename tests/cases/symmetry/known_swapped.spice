* ------------------------------------------------------------------------------
* known_swapped.spice    the known case with the larger charge at the aux pair
* ------------------------------------------------------------------------------
.subckt latch vdd vss inp inn clk out outb
C1  xp   clk_buf  1.0f
C2  xn   clk_buf  0.98f
C3  xp   vss      9.0f
C4  xn   vss      9.02f
C5  dp   clk_buf  0.5f
C6  dn   clk_buf  0.5f
C7  dp   vss      9.5f
C8  dn   vss      9.5f
C9  inp  dp       0.3f
C10 inn  dn       0.3f
C11 inp  vss      9.7f
C12 inn  vss      9.7f
.ends latch

.subckt preamp vdd vss inp inn auxp auxn outp outn vbn vbc
X1  tail   net_a  vss  sky130_fd_pr__res_high_po_0p35 l=1
X2  net_a  vss    vss  sky130_fd_pr__res_high_po_0p35 l=3
C1  outp   tail   0.3f
C2  outn   tail   0.3f
C3  outp   vss    9.7f
C4  outn   vss    9.7f
C5  inp    tail   0.2f
C6  inn    tail   0.2f
C7  inp    vss    9.8f
C8  inn    vss    9.8f
C9  auxp   net_a  5.0f
C10 auxp   tail   0.1f
C11 auxn   tail   0.1f
C12 auxp   vss    4.9f
C13 auxn   vss    9.9f
.ends preamp

.subckt trimdac vdd vss ibdac vbn_dac steer trim0 trim1 trim2 trim3 trim4 trim5 cal auxp auxn
C1  auxp vbn_dac  1.80f
C2  auxn vbn_dac  1.80f
C3  auxp vss      40.0f
C4  auxn vss      40.0f
.ends trimdac

* balanced flat top
.subckt chukar vdd vss inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb
C1  inp_i      xlatch_clk_buf  0.2f
C2  inn_i      xlatch_clk_buf  0.2f
C3  outp       xlatch_clk_buf  0.3f
C4  outn       xlatch_clk_buf  0.3f
C5  auxp       xlatch_clk_buf  0.1f
C6  auxn       xlatch_clk_buf  0.1f
C7  xlatch_xp  xlatch_clk_buf  1.0f
C8  xlatch_xn  xlatch_clk_buf  1.0f
C9  xlatch_dp  xlatch_clk_buf  0.5f
C10 xlatch_dn  xlatch_clk_buf  0.5f
C11 inp_i      vss             9.8f
C12 inn_i      vss             9.8f
C13 outp       vss             9.7f
C14 outn       vss             9.7f
C15 auxp       vss             49.9f
C16 auxn       vss             49.9f
C17 xlatch_xp  vss             9.0f
C18 xlatch_xn  vss             9.0f
C19 xlatch_dp  vss             9.5f
C20 xlatch_dn  vss             9.5f
.ends chukar
