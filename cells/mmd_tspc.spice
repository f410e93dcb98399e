*------------------------------------------------------------------------------
* mmd_tspc.spice  first 2/3 divider cell in TSPC logic
*------------------------------------------------------------------------------
.subckt mmd_tspc vdda vssa ckin p mi mo out rst

* p and mi are active low and mo is e itself. rst sets fb and mo high, the state
* every cell is in just after a launch edge.

*==============================================================================
* F flip-flop, next fb = f | (e & !p)
*==============================================================================
* clocked OAI21, 1.5/0.84 um for the three-high pull-up at 1.1 GHz
xpf1   fa      fb      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpf2   fc      eb      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpf3   fa      p       fc      vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpf4   xf      ckin    fa      vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnf1   xf      fb      fd      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnf2   fd      eb      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnf3   fd      p       vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* precharged stage, 1 um stack so yf falls before the new fb reaches xf
xpf5   yf      ckin    vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnf4   yf      xf      fe      vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnf5   fe      ckin    vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* reset, 1 um to hold yf low against the precharge
xnf6   yf      rst     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* output stage, 1.5/1 um for the out driver and both clocked gates
xpf6   fb      yf      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnf7   fb      yf      fg      vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnf8   fg      ckin    vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* out driver, 2/1 um for the clock pins of the second cell
xpf7   out     fb      vdda    vdda  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xnf9   out     fb      vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

*==============================================================================
* E flip-flop, next e = f & !mi
*==============================================================================
* clocked NOR, 1.5/0.84 um for the three-high pull-up at 1.1 GHz
xpe1   ea      mi      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpe2   eh      fb      ea      vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpe3   xe      ckin    eh      vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xne1   xe      fb      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xne2   xe      mi      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* precharged stage, as in F
xpe4   ye      ckin    vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xne3   ye      xe      ef      vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xne4   ef      ckin    vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* reset, as in F
xne5   ye      rst     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* output stage, as in F
xpe5   mo      ye      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xne6   mo      ye      eg      vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xne7   eg      ckin    vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* eb, 1.5/0.75 um for the F gate
xpe6   eb      mo      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xne8   eb      mo      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08

.ends mmd_tspc
