* ------------------------------------------------------------------------------
* first_drawing_mirrored.spice    the first drawing with clk_buf and tail on the other sides
* ------------------------------------------------------------------------------
.subckt latch vdd vss inp inn clk out outb
C1  xp   clk_buf  1.50f
C2  xn   clk_buf  1.09f
C3  xp   tail     0.01f
C4  xn   tail     0.40f
C5  xp   vss      1.41f
C6  xn   vss      1.41f
C7  xp   vdd      1.08f
C8  xn   vdd      1.08f
C9  xp   xn       1.44f
C10 xp   dp       0.85f
C11 xn   dn       0.85f
C12 xp   dn       0.51f
C13 xn   dp       0.51f
C14 xp   xp_b     0.34f
C15 xn   xn_b     0.34f
C16 dp   tail     1.05f
C17 dn   tail     1.05f
C18 dp   clk_buf  0.16f
C19 dn   clk_buf  0.16f
C20 inp  dp       0.23f
C21 inn  dn       0.23f
C22 inp  tail     0.25f
C23 inn  tail     0.25f
C24 inp  vss      0.50f
C25 inn  vss      0.50f
.ends latch

.subckt preamp vdd vss inp inn auxp auxn outp outn vbn vbc
C1  outp tail     0.30f
C2  outn tail     0.30f
C3  inp  tail     0.20f
C4  inn  tail     0.20f
C5  auxp srcp     0.12f
C6  auxn srcn     0.12f
C7  outp vdd      2.00f
C8  outn vdd      2.00f
C9  auxp vss      0.44f
C10 auxn vss      0.44f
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
