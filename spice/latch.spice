* ------------------------------------------------------------------------------
* latch.spice    StrongARM latch with clock buffer and SR latch
* ------------------------------------------------------------------------------

.subckt latch vdd vss inp inn clk out outb

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

xmc1n  clk_b     clk      vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ small load on the bench clock
xmc1p  clk_b     clk      vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice n for equal edges
xmc2n  clk_buf   clk_b    vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives tail and four resets
xmc2p  clk_buf   clk_b    vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sharp tail turn-on

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* tail and input pair
xmt    tail      clk_buf  vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ strong tail for regeneration speed
xm1    dp        inp      tail      vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ about 7 mV pair sigma, lvt for the 0.93 V CM
xm2    dn        inn      tail      vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ matches xm1

* cross-coupled pair
xm3    xp        xn       dp        vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ at 0.15 um the kit mismatch adds about 9 mV
xm4    xn        xp       dn        vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ matches xm3
xm5    xp        xn       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the losing side
xm6    xn        xp       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xm5

* reset to vdd while clk is low
xmr1   xp        clk_buf  vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 10 ns of reset
xmr2   xn        clk_buf  vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 10 ns of reset
xmr3   dp        clk_buf  vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the memory of the last decision
xmr4   dn        clk_buf  vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the memory of the last decision

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* Buffer xp and xn before the NAND gates. A NAND input loads its driver by an
* amount that depends on the held state, and driven directly it gave the
* StrongARM about 2 mV of hysteresis.
xmi1n  xp_b      xp       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum load on xp
xmi1p  xp_b      xp       vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum load on xp
xmi2n  xn_b      xn       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches xmi1n
xmi2p  xn_b      xn       vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches xmi1p
xmi3n  set_n     xp_b     vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast falling set
xmi3p  set_n     xp_b     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ rises during reset only
xmi4n  reset_n   xn_b     vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matches xmi3n
xmi4p  reset_n   xn_b     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matches xmi3p

* set_n falls when inp is above inn, which sets q
xms1n  q         qb       q_stack   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series
xms2n  q_stack   set_n    vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series
xms1p  q         set_n    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ sets q fast
xms2p  q         qb       vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holding only

xmb1n  qb        q        qb_stack  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matches xms1n
xmb2n  qb_stack  reset_n  vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matches xms2n
xmb1p  qb        reset_n  vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matches xms1p
xmb2p  qb        q        vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches xms2p

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

* q and qb each see one inverter whatever the loads on out and outb
xmo1n  out       qb       vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the 10 fF load
xmo1p  out       qb       vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ twice n for equal edges
xmo2n  outb      q        vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matches xmo1n
xmo2p  outb      q        vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ matches xmo1p

.ends latch
