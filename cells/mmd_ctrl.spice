*------------------------------------------------------------------------------
* mmd_ctrl.spice  divider reset, modulus latches and retiming
*------------------------------------------------------------------------------
.subckt mmd_ctrl vdda vssa ckv m0 m1 m2 m3 m4 rst e0 pb0 ab1 ab2 ab3 hold hold2 hold3 fdiv

*==============================================================================
* Clocks
*==============================================================================
* ckb is the second clock of the mo0 latch, ckr clocks the retiming flip-flop two
* gate delays after ckv to centre the mo0 edges between its own edges. 1 um input
* so ckv sees one small gate, 1.5 um second stage for four clock pins.
xpk1   ckb     ckv     vdda    vdda  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnk1   ckb     ckv     vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xpk2   ckr     ckb     vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnk2   ckr     ckb     vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08

*==============================================================================
* Reset synchroniser
*==============================================================================
* Each stage is the back half of a TSPC flip-flop, and rst holds its precharged
* node low. Released, the node precharges while ckv is low and the stage output
* falls at the next ckv edge, so hold1, hold and holdr fall at the first, second
* and third edge. The reset devices are 1 um to beat the precharge, the rest
* near minimum size.
* stage 1
xps1   y1      ckv     vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xns1   y1      rst     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xps2   hold1   y1      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xns2   hold1   y1      s1      vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xns3   s1      ckv     vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
* stage 2, moving rises half a period before hold falls
xps3   s2      hold1   vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xps4   moving  ckv     s2      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xns4   moving  rst     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xps5   hold    moving  vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xns5   hold    moving  s3      vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xns6   s3      ckv     vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
* stage 3, holdr keeps fdiv low over the first chain edge, where mo0 still
* shows the reset state
xps6   s4      hold    vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xps7   y3      ckv     s4      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xns7   y3      rst     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xps8   holdr   y3      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xns8   holdr   y3      s5      vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xns9   s5      ckv     vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

*==============================================================================
* Modulus bits
*==============================================================================
* m0, read by the first cell at the launch edge itself
xpm0   pb0     m0      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnm0   pb0     m0      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* m1 to m4 pass while e0 is high, which is the CKV period before the launch edge,
* and are held for the rest of the cycle, because the later cells read them after
* fdiv has risen. A new bit must reach hold2 and hold3 before the launch ripple
* clocks the cell it enables. The pass gates are transmission gates, because an
* NMOS alone left a rising bit near 0.8 V at ss_cold and hold2 fell only after
* that edge. The inverters have 0.84 um NMOS for a low threshold, and a 0.5 um
* long keeper holds the node while the gate is shut.
* e0b, 0.84/0.42 um for the four pass PMOS
xpeb   e0b     e0      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xneb   e0b     e0      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* bits 1 to 3, pass gate, inverter and keeper
xnl1   a1      e0      m1      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpp1   a1      e0b     m1      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpl1   ab1     a1      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnm1   ab1     a1      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpr1   a1      ab1     vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnl2   a2      e0      m2      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpp2   a2      e0b     m2      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpl2   ab2     a2      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnm2   ab2     a2      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpr2   a2      ab2     vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnl3   a3      e0      m3      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpp3   a3      e0b     m3      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpl3   ab3     a3      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnm3   ab3     a3      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpr3   a3      ab3     vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* bit 4 keeps a4 through hold3, which equals !a4 while moving is high. 1.5 um NMOS
* for the same low threshold.
xnl4   a4      e0      m4      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpp4   a4      e0b     m4      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpr4   a4      hold3   vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpg1   hold3   a4      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpg2   hold3   moving  vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xng1   hold3   a4      g1      vssa  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xng2   g1      moving  vssa    vssa  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
* hold2 = !(moving & (a3 | a4)), 0.84 um for two reset pins
xpg3   hold2   moving  vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpg4   g2      a3      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpg5   hold2   a4      g2      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xng3   hold2   moving  g3      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xng4   g3      a3      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xng5   g3      a4      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*==============================================================================
* Cell chain
*==============================================================================
* A bypassed cell is held in reset, where its mo is asserted, so the cell before it
* ends the chain. Every active cell is in that same state just after a launch edge,
* which is when hold2 and hold3 change, so a cell rejoins or leaves without a
* wrong period.

*==============================================================================
* Retiming
*==============================================================================
* mo0 latch, clocked inverter open while ckv is low, so mo0 moves half a period
* after e0. 1/0.5 um
xpt1   t1      e0      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpt2   mo0     ckv     t1      vdda  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnt1   mo0     ckb     t2      vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xnt2   t2      e0      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
* TSPC flip-flop on ckr, next fq = !(mo0 | holdr), 1.5 um PMOS for the three-high
* pull-up. moving holds yr high and holdr holds fq low during reset.
xpr5   r1      holdr   vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpr6   r2      mo0     r1      vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpr7   xr      ckr     r2      vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnr1   xr      mo0     vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xnr2   xr      holdr   vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xpr8   yr      ckr     vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnr3   yr      xr      r3      vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnr4   r3      ckr     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr9   yr      moving  vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpra   fq      yr      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnr5   fq      yr      r4      vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnr6   r4      ckr     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnr7   fq      holdr   vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* output buffer, 2/1 um for the logic's buffer and the TDC
* The first inverter is 1 um long so that fdiv follows its launch edge by at least
* 0.29 ns, which the m timing of the logic assumes.
xpo1   fqb     fq      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xno1   fqb     fq      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpo2   fdiv    fqb     vdda    vdda  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xno2   fdiv    fqb     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends mmd_ctrl
