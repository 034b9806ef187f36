* ------------------------------------------------------------------------------
* trimdac_mirrored.spice    trim DAC drawn as mirror images about the aux pair
* ------------------------------------------------------------------------------
.subckt latch vdd vss inp inn clk out outb
C1  xp   clk_buf  1.30f
C2  xn   clk_buf  1.30f
C3  xp   tail     0.20f
C4  xn   tail     0.20f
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

* divider legs
X1  vdd      net_pu   vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=67.25
X2  net_pu   auxp     vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=67.25
X3  auxp     net_p1   vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=156.1
X4  net_p1   net_p2   vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=156.1
X5  net_p2   vss      vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=156.1
X6  vdd      net_nu   vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=67.25
X7  net_nu   auxn     vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=67.25
X8  auxn     net_n1   vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=156.1
X9  net_n1   net_n2   vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=156.1
X10 net_n2   vss      vss    sky130_fd_pr__res_high_po_0p35  w=0.35 l=156.1

* two bit5 units, drains beside opposite sides
X11 net_u1   ibdac    net_t1   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=4
X12 net_t1   vbn_dac  vss      vss  sky130_fd_pr__nfet_01v8      w=1    l=20
X13 auxp     bit5     net_u1   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5
X14 net_u1   bit5_bar auxn     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5
X15 net_u2   ibdac    net_t2   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=4
X16 net_t2   vbn_dac  vss      vss  sky130_fd_pr__nfet_01v8      w=1    l=20
X17 net_u2   bit5     auxp     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5
X18 auxn     bit5_bar net_u2   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5

* bits on their own sides
C1   auxp  bit5         0.99f
C2   auxn  bit5_bar     0.99f
C3   auxp  bit3         0.29f
C4   auxn  bit3_bar     0.29f
C5   auxp  cal_bar      0.16f
C6   auxn  cal_true     0.16f

* shared lines
C7   auxp  vbn_dac      1.82f
C8   auxn  vbn_dac      1.82f
C9   auxp  ibdac        0.59f
C10  auxn  ibdac        0.59f
C11  auxp  vdd          1.77f
C12  auxn  vdd          1.77f
C13  auxp  vss          40.0f
C14  auxn  vss          40.0f

* divider and unit nodes
C15  auxp  net_p1       0.33f
C16  auxn  net_n1       0.33f
C17  auxp  net_p2       0.09f
C18  auxn  net_n2       0.09f
C19  auxp  net_pu       0.004f
C20  auxn  net_nu       0.004f
C21  auxp  net_u1       0.165f
C22  auxn  net_u1       0.105f
C23  auxp  net_u2       0.105f
C24  auxn  net_u2       0.165f
C25  auxp  net_t1       0.003f
C26  auxn  net_t1       0.003f
C27  auxp  xhalf_drain  0.12f
C28  auxn  xhalf_drain  0.12f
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
