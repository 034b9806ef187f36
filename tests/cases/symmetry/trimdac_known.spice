* ------------------------------------------------------------------------------
* trimdac_known.spice    mirrored trim bits, a unit drain and a divider node beside auxp
* ------------------------------------------------------------------------------
.subckt latch vdd vss inp inn clk out outb
C1  xp   clk_buf  1.0f
C2  xn   clk_buf  1.0f
C3  xp   vss      9.0f
C4  xn   vss      9.0f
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
C1  outp   tail   0.3f
C2  outn   tail   0.3f
C3  outp   vss    9.7f
C4  outn   vss    9.7f
C5  inp    tail   0.2f
C6  inn    tail   0.2f
C7  inp    vss    9.8f
C8  inn    vss    9.8f
C9  auxp   tail   0.1f
C10 auxn   tail   0.1f
C11 auxp   vss    9.9f
C12 auxn   vss    9.9f
.ends preamp

.subckt trimdac vdd vss ibdac vbn_dac steer trim0 trim1 trim2 trim3 trim4 trim5 cal auxp auxn
X1  net_u  ibdac     net_t  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=4
X2  net_t  vbn_dac   vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=20
X3  auxp   bit5      net_u  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5
X4  net_u  bit5_bar  auxn   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5
X5  auxp   net_d     vss         sky130_fd_pr__res_high_po_0p35 l=1
X6  net_d  vss       vss         sky130_fd_pr__res_high_po_0p35 l=3
C1  auxp   bit5      0.6f
C2  auxn   bit5_bar  0.6f
C3  auxp   bit5_bar  0.2f
C4  auxn   bit5      0.2f
C5  auxp   net_u     0.1f
C6  auxp   net_d     0.5f
C7  auxp   vbn_dac   1.0f
C8  auxn   vbn_dac   1.0f
C9  auxp   vss       7.6f
C10 auxn   vss       8.2f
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
