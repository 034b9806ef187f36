* ------------------------------------------------------------------------------
* flat_known_swapped.spice    the flat case with the larger charges at other pairs
* ------------------------------------------------------------------------------

* balanced leaves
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
C1  auxp vbn_dac  1.80f
C2  auxn vbn_dac  1.80f
C3  auxp vss      40.0f
C4  auxn vss      40.0f
.ends trimdac

* flat top
.subckt chukar vdd vss inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb
X1  xpreamp_tail  net_b              vss                       sky130_fd_pr__res_high_po_0p35 l=1
X2  net_b         vss                vss                       sky130_fd_pr__res_high_po_0p35 l=1
X3  net_u         ibdac              net_t              vss    sky130_fd_pr__nfet_01v8      w=0.42 l=4
X4  net_t         vbn_dac            vss                vss    sky130_fd_pr__nfet_01v8      w=1    l=20
X5  auxp          xtrimdac_bit5      net_u              vss    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5
X6  net_u         xtrimdac_bit5_bar  auxn               vss    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5
C1  inp_i         net_b              0.2f
C2  inp_i         xlatch_clk_buf     0.2f
C3  inn_i         xlatch_clk_buf     0.2f
C4  outp          xlatch_clk_buf     0.3f
C5  outn          xlatch_clk_buf     0.35f
C6  auxp          xpreamp_tail       0.1f
C7  auxn          xpreamp_tail       0.1f
C8  auxn          xlatch_q           0.4f
C9  auxp          net_u              0.1f
C10 xlatch_xp     xlatch_clk_buf     0.7f
C11 xlatch_xn     xlatch_clk_buf     0.4f
C12 xlatch_dp     xlatch_clk_buf     0.5f
C13 xlatch_dn     xlatch_clk_buf     0.5f
C14 xlatch_dp     xtrimdac_bit5      0.05f
C15 xlatch_dn     xtrimdac_bit5_bar  0.05f
C16 inp_i         vss                9.6f
C17 inn_i         vss                9.8f
C18 outp          vss                9.7f
C19 outn          vss                9.65f
C20 auxp          vss                49.8f
C21 auxn          vss                49.5f
C22 xlatch_xp     vss                9.3f
C23 xlatch_xn     vss                9.6f
C24 xlatch_dp     vss                9.45f
C25 xlatch_dn     vss                9.45f
.ends chukar
