*------------------------------------------------------------------------------
* mmd_cell.spice  later 2/3 divider cell in TSPC logic
*------------------------------------------------------------------------------
.subckt mmd_cell vdda vssa ckin p mi mo out rst

* p, mi and mo are active low. rst sets fb and e high, the state every cell is in
* just after a launch edge.

*==============================================================================
* F flip-flop, next fb = f | (e & !p)
*==============================================================================
* clocked OAI21, small, the cell runs at half the rate of the one before or less
xpf1   fa      fb      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpf2   fc      mo      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpf3   fa      p       fc      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpf4   xf      ckin    fa      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnf1   xf      fb      fd      vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xnf2   fd      mo      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xnf3   fd      p       vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
* precharged stage, 0.84 um stack against a 0.5 um precharge
xpf5   yf      ckin    vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xnf4   yf      xf      fe      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnf5   fe      ckin    vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* reset, 1 um to hold yf low against the precharge
xnf6   yf      rst     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* output stage, 0.84 um, local load only
xpf6   fb      yf      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnf7   fb      yf      fg      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnf8   fg      ckin    vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* out driver, 1.5/0.75 um for the clock pins of the next cell
xpf7   out     fb      vdda    vdda  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnf9   out     fb      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08

*==============================================================================
* E flip-flop, next e = f & !mi
*==============================================================================
* clocked NOR, small, as in F
xpe1   ea      mi      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpe2   eh      fb      ea      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpe3   xe      ckin    eh      vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xne1   xe      fb      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xne2   xe      mi      vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
* precharged stage, as in F
xpe4   ye      ckin    vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xne3   ye      xe      ef      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xne4   ef      ckin    vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* reset, as in F
xne5   ye      rst     vssa    vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* output stage, as in F
xpe5   e       ye      vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xne6   e       ye      eg      vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xne7   eg      ckin    vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* mo driver, 0.84/0.42 um for the cell before and the F gate
xpe6   mo      e       vdda    vdda  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xne8   mo      e       vssa    vssa  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends mmd_cell
