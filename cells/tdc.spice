*------------------------------------------------------------------------------
* tdc.spice  phase-sampling TDC with CKV counter
*------------------------------------------------------------------------------

.subckt tdc vdda vssa ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref fdiv
+ phq0 phq1 phq2 phq3 phq4 phq5 phq6 phq7 cnta0 cnta1 cnta2 cntb0 cntb1 cntb2
+ early late

*------------------------------------------------------------------------------
* Reference pulses
*------------------------------------------------------------------------------

* sampler tails
xrfin      ref_n    ref      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; four sampler tails
xrfip      ref_n    ref      vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* delay chain
xrd1n      ref_d1   ref_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; minimum, the chain delay sets the pulses
xrd1p      ref_d1   ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrd2n      ref_d2   ref_d1   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd2p      ref_d2   ref_d1   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrd3n      ref_d3   ref_d2   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd3p      ref_d3   ref_d2   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrd4n      ref_d4   ref_d3   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd4p      ref_d4   ref_d3   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrd5n      ref_d5   ref_d4   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrd5p      ref_d5   ref_d4   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrd6n      ref_d6   ref_d5   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; twice minimum, for a sharp flag clock
xrd6p      ref_d6   ref_d5   vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xrd7n      ref_d7   ref_d6   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; flag clocks, precharge and the long stage
xrd7p      ref_d7   ref_d6   vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xrd8n      ref_d8   ref_d7   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=1.2  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; long channel, a precharge pulse that outlasts z1
xrd8p      ref_d8   ref_d7   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=1.2  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* equalise pulse
xeqa       eq_n     ref      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; NAND2
xeqb       eq_n     ref_d2   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xeqc       eq_n     ref      eq_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xeqd       eq_x     ref_d2   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xeqin      eq       eq_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; eight gate loads
xeqip      eq       eq_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xeqln      vssa     eq_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94 ; the flag clocks that eq_n drove, which set the equalise pulse
xeqlp      vdda     eq_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* precharge pulse, after the flags are taken
xpza       pz_n     ref_d7   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; NAND2, three precharge gates
xpzb       pz_n     ref_d8   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpzc       pz_n     ref_d7   pz_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpzd       pz_x     ref_d8   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* Phase shifters and clocks
*------------------------------------------------------------------------------
* One ratioed shifter on each ring pair, so every ring node sees one gate.
* lsN falls fast when phN rises and rises through the weak pull-up half a
* period later, so every ckN has a sharp rising edge and a slow falling one.
* Six shifted nodes drive clock buffers and the other two carry a gate of the
* same area, so all eight are loaded alike.

* ph0/ph4 shifter
xl0a       ls0      ph0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; must win at 0.8 V on the gate
xl0b       ls4      ph4      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl0c       ls0      ls4      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak pull-up
xl0d       ls4      ls0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ph1/ph5 shifter
xl1a       ls1      ph1      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl1b       ls5      ph5      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl1c       ls1      ls5      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xl1d       ls5      ls1      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ph2/ph6 shifter
xl2a       ls2      ph2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl2b       ls6      ph6      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl2c       ls2      ls6      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xl2d       ls6      ls2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ph3/ph7 shifter
xl3a       ls3      ph3      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl3b       ls7      ph7      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl3c       ls3      ls7      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xl3d       ls7      ls3      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* clock buffers
* ck1 clocks the counter, ck2 samples fdiv and strobes capture A, ck6 strobes
* capture B, and ck0, ck4 and ck5 clock the shadow and the fdiv latch.
xk0n       ck0      ls0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk0p       ck0      ls0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xk1n       ck1      ls1      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk1p       ck1      ls1      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xk2n       ck2      ls2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk2p       ck2      ls2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xk4n       ck4      ls4      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk4p       ck4      ls4      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xk5n       ck5      ls5      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk5p       ck5      ls5      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xk6n       ck6      ls6      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk6p       ck6      ls6      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* loads on ls3 and ls7
xld3       vssa     ls3      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1 ; gate area of a clock buffer
xld7       vssa     ls7      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1

*------------------------------------------------------------------------------
* Phase samplers
*------------------------------------------------------------------------------
* The inputs see the shifted nodes, so a phase boundary falls where its
* shifter fires, as do the counter and the strobes. The latch is equalised just
* after ref rises and holds its decision until the next equalise pulse.

* sampler 0, ls0 against ls4
xs0t       s0_t     ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 ; tail, on while ref is high
xs0a       s0_a     ls0      s0_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; input, shifted node low wins
xs0b       s0_b     ls4      s0_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs0c       phq0     phq4     s0_a     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; cross pair
xs0d       phq4     phq0     s0_b     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs0e       phq0     phq4     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs0f       phq4     phq0     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs0k       phq0     phq4     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak keeper, full swing and hold after ref falls
xs0l       phq4     phq0     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs0g       phq0     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; equalise, holds both low against the tail
xs0h       phq4     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sampler 1, ls1 against ls5
xs1t       s1_t     ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 ; tail, on while ref is high
xs1a       s1_a     ls1      s1_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; input, shifted node low wins
xs1b       s1_b     ls5      s1_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs1c       phq1     phq5     s1_a     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; cross pair
xs1d       phq5     phq1     s1_b     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs1e       phq1     phq5     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs1f       phq5     phq1     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs1k       phq1     phq5     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak keeper, full swing and hold after ref falls
xs1l       phq5     phq1     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs1g       phq1     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; equalise, holds both low against the tail
xs1h       phq5     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sampler 2, ls2 against ls6
xs2t       s2_t     ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 ; tail, on while ref is high
xs2a       s2_a     ls2      s2_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; input, shifted node low wins
xs2b       s2_b     ls6      s2_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs2c       phq2     phq6     s2_a     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; cross pair
xs2d       phq6     phq2     s2_b     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs2e       phq2     phq6     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs2f       phq6     phq2     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs2k       phq2     phq6     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak keeper, full swing and hold after ref falls
xs2l       phq6     phq2     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs2g       phq2     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; equalise, holds both low against the tail
xs2h       phq6     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sampler 3, ls3 against ls7
xs3t       s3_t     ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 ; tail, on while ref is high
xs3a       s3_a     ls3      s3_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; input, shifted node low wins
xs3b       s3_b     ls7      s3_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs3c       phq3     phq7     s3_a     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; cross pair
xs3d       phq7     phq3     s3_b     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs3e       phq3     phq7     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs3f       phq7     phq3     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs3k       phq3     phq7     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak keeper, full swing and hold after ref falls
xs3l       phq7     phq3     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs3g       phq3     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; equalise, holds both low against the tail
xs3h       phq7     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* Divider edge and counter clear
*------------------------------------------------------------------------------

* fdiv sampled on ck2
* fdiv leaves the divider 0.3 to 0.5 ns after a ckv edge, which the d2s_buffer
* takes from ph2, so between 0.4 and 0.8 GHz it arrives in the half period
* before ck0 and never near ck2.
xfaa       fa_u     fdiv     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; TSPC, minimum
xfab       fa_x     ck2      fa_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfac       fa_x     fdiv     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfad       fa_y     ck2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfae       fa_y     fa_x     fa_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfaf       fa_v     ck2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfag       fdv_n    fa_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfah       fdv_n    ck2      fa_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfai       fa_w     fa_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* fdiv a quarter period later, on ck4
xfba       fb_u     fdv_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; wider, ends the clear sooner
xfbb       fdv_h    ck0      fb_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xfbc       fdv_h    ck4      fb_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfbd       fb_v     fdv_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* clear from ck2 to ck4
xcla       cl_x     fdv_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94 ; NOR2, the clear reaches capture B within half a period
xclb       clr      fdv_h    cl_x     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xclc       clr      fdv_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xcld       clr      fdv_h    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xclin      clr_n    clr      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; five clear gates
xclip      clr_n    clr      vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

*------------------------------------------------------------------------------
* Counter
*------------------------------------------------------------------------------
* Ripple counter, counting ck1 edges. The first stage's clock stops low at a
* count of seven.

* gated clock, low while ck1 is high or the count is seven
xgka       ckc_n    ck1      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; drives four clock gates
xgkb       ckc_n    c0       gk_x     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; three in series
xgkc       gk_x     c1       gk_y     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgkd       gk_y     c2       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgke       ckc_n    ck1      gk_z     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; series with the parallel group
xgkf       gk_z     c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgkg       gk_z     c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgkh       gk_z     c2       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* bit 0
xc0a       c0_u     c0       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; TSPC toggle, 0.84 um output stage
xc0b       c0_x     ckc_n    c0_u     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0c       c0_x     c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0d       c0_y     ckc_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0e       c0_y     c0_x     c0_v     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc0f       c0_v     ckc_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc0g       c0       c0_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc0h       c0       ckc_n    c0_w     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xc0i       c0_w     c0_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xc0r       c0_y     clr_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; clear beats the 0.42 um discharge

* bit 1
xc1a       c1_u     c1       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; as bit 0
xc1b       c1_x     c0       c1_u     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1c       c1_x     c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1d       c1_y     c0       c1_z     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1s       c1_z     clr_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; off while clearing, so bit 1 clears with bit 0
xc1e       c1_y     c1_x     c1_v     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc1f       c1_v     c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc1g       c1       c1_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc1h       c1       c0       c1_w     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xc1i       c1_w     c1_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xc1r       c1_y     clr_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; clear beats the 0.42 um discharge

* bit 2
xc2a       c2_u     c2       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; as bit 0
xc2b       c2_x     c1       c2_u     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2c       c2_x     c2       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2d       c2_y     c1       c2_z     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2s       c2_z     clr_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; as bit 1
xc2e       c2_y     c2_x     c2_v     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc2f       c2_v     c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc2g       c2       c2_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xc2h       c2       c1       c2_w     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xc2i       c2_w     c2_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xc2r       c2_y     clr_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; clear beats the 0.42 um discharge

*------------------------------------------------------------------------------
* Shadow
*------------------------------------------------------------------------------
* Copies the count from ck5 to ck0, after the ripple from ck1 has settled,
* and holds it over the next ck1 edge until capture A has closed.
xsh0a      sh0_u    c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsh0b      sh0_w    ck1      sh0_u    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsh0c      sc0      ck0      sh0_w    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; closes on the sharp ck0 edge
xsh0d      sc0      ck4      sh0_v    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh0e      sh0_v    ck5      sh0_x    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; opens on the sharp ck5 edge
xsh0f      sh0_x    c0       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh1a      sh1_u    c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsh1b      sh1_w    ck1      sh1_u    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsh1c      sc1      ck0      sh1_w    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsh1d      sc1      ck4      sh1_v    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh1e      sh1_v    ck5      sh1_x    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh1f      sh1_x    c1       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh2a      sh2_u    c2       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsh2b      sh2_w    ck1      sh2_u    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsh2c      sc2      ck0      sh2_w    vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsh2d      sc2      ck4      sh2_v    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh2e      sh2_v    ck5      sh2_x    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh2f      sh2_x    c2       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* Captures
*------------------------------------------------------------------------------
* Capture B takes the counter at the first ck6 edge after ref_d5 and capture
* A takes the shadow at the first ck2 edge. The logic reads B for phases 0 to
* 3 and A for phases 4 to 7, where each strobe lies a quarter period or more
* from ref_d5 and from the edges of its source. Each capture is a static
* latch, open from ref_d3 to its strobe.

* ref retimed to ck6 and to ck2
xrba       rb_u     ref_d5   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; TSPC, minimum
xrbb       rb_x     ck6      rb_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbc       rb_x     ref_d5   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbd       rb_y     ck6      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbe       rb_y     rb_x     rb_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbf       rb_v     ck6      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbg       rtb_n    rb_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbh       rtb_n    ck6      rb_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbi       rb_w     rb_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xraa       ra_u     ref_d5   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrab       ra_x     ck2      ra_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrac       ra_x     ref_d5   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrad       ra_y     ck2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrae       ra_y     ra_x     ra_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xraf       ra_v     ck2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrag       rta_n    ra_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrah       rta_n    ck2      ra_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrai       ra_w     ra_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* windows
xwba       winb_n   ref_d3   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; NAND2, three clock gates
xwbb       winb_n   rtb_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; closing edge
xwbc       winb_n   ref_d3   wb_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwbd       wb_x     rtb_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwbe       winb     winb_n   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwbf       winb     winb_n   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwaa       wina_n   ref_d3   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; as window B
xwab       wina_n   rta_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwac       wina_n   ref_d3   wa_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwad       wa_x     rta_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwae       wina     wina_n   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwaf       wina     wina_n   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* capture B, storing the inverted count, the forward inverter drives cntb
xb0a       b0_u     c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb0b       mb0      winb_n   b0_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb0c       mb0      winb     b0_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb0d       b0_v     c0       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb0e       cntb0    mb0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb0f       cntb0    mb0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb0g       b0_p     cntb0    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; feedback, on while the window is shut
xb0h       mb0      winb     b0_p     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb0i       mb0      winb_n   b0_n     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb0j       b0_n     cntb0    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1a       b1_u     c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb1b       mb1      winb_n   b1_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb1c       mb1      winb     b1_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1d       b1_v     c1       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1e       cntb1    mb1      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1f       cntb1    mb1      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb1g       b1_p     cntb1    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1h       mb1      winb     b1_p     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1i       mb1      winb_n   b1_n     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb1j       b1_n     cntb1    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2a       b2_u     c2       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb2b       mb2      winb_n   b2_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb2c       mb2      winb     b2_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2d       b2_v     c2       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2e       cntb2    mb2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2f       cntb2    mb2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb2g       b2_p     cntb2    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2h       mb2      winb     b2_p     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2i       mb2      winb_n   b2_n     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xb2j       b2_n     cntb2    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* capture A, cnta is the storage node
xa0a       a0_u     sc0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa0b       cnta0    wina_n   a0_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa0c       cnta0    wina     a0_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa0d       a0_v     sc0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa0e       ka0      cnta0    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa0f       ka0      cnta0    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa0g       a0_p     ka0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa0h       cnta0    wina     a0_p     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa0i       cnta0    wina_n   a0_n     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa0j       a0_n     ka0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa1a       a1_u     sc1      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa1b       cnta1    wina_n   a1_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa1c       cnta1    wina     a1_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa1d       a1_v     sc1      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa1e       ka1      cnta1    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa1f       ka1      cnta1    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa1g       a1_p     ka1      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa1h       cnta1    wina     a1_p     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa1i       cnta1    wina_n   a1_n     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa1j       a1_n     ka1      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa2a       a2_u     sc2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa2b       cnta2    wina_n   a2_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa2c       cnta2    wina     a2_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa2d       a2_v     sc2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa2e       ka2      cnta2    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa2f       ka2      cnta2    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xa2g       a2_p     ka2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa2h       cnta2    wina     a2_p     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa2i       cnta2    wina_n   a2_n     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xa2j       a2_n     ka2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* Early and late flags
*------------------------------------------------------------------------------
* Dynamic nodes note the clears since the last reference. They are read
* on ref_d7 and precharged from ref_d7 to ref_d8, once the TSPC stages
* have taken them. Read later than the phases, they see a clear from
* about three codes after code zero instead of four or five.

* first clear
xz1a       z1_n     pz_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; precharge
xz1b       z1_n     clr      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xz1in      z1       z1_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xz1ip      z1       z1_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* first clear over
xzda       zd_n     pz_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; as the first clear
xzdb       zd_n     z1       zd_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; series with the parallel pair
xzdc       zd_x     fdv_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xzdd       zd_x     fdv_h    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xzdin      zd       zd_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; slow, lets clr fall first
xzdip      zd       zd_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* second clear
xz2a       z2_n     pz_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; as the first clear
xz2b       z2_n     clr      z2_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; series pair
xz2c       z2_x     zd       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* flag outputs
xfla       fl_u     z1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; TSPC, minimum
xflb       fl_x     ref_d7   fl_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflc       fl_x     z1       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfld       fl_y     ref_d7   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfle       fl_y     fl_x     fl_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflf       fl_v     ref_d7   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflg       late     fl_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflh       late     ref_d7   fl_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfli       fl_w     fl_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfea       fe_u     z2_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfeb       fe_x     ref_d7   fe_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfec       fe_x     z2_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfed       fe_y     ref_d7   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfee       fe_y     fe_x     fe_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfef       fe_v     ref_d7   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfeg       early    fe_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfeh       early    ref_d7   fe_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfei       fe_w     fe_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends tdc
