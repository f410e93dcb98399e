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
xrd6n      ref_d6   ref_d5   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; long channel widens the precharge pulse
xrd6p      ref_d6   ref_d5   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* equalise pulse
xeqa       eq_n     ref      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; NAND2
xeqb       eq_n     ref_d2   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xeqc       eq_n     ref      eq_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xeqd       eq_x     ref_d2   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xeqin      eq       eq_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; eight gate loads
xeqip      eq       eq_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* precharge pulse, after the flags are taken
xpza       pz_n     ref_d5   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; NAND2, three precharge gates
xpzb       pz_n     ref_d6   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpzc       pz_n     ref_d5   pz_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpzd       pz_x     ref_d6   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* Phase samplers
*------------------------------------------------------------------------------
* The inputs see the raw ring nodes. The latch is equalised just after ref
* rises and holds its decision until the next equalise pulse.

* sampler 0, ph0 against ph4
xs0t       s0_t     ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 ; tail, on while ref is high
xs0a       s0_a     ph4      s0_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; input, sets the phase load
xs0b       s0_b     ph0      s0_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs0c       phq0     phq4     s0_a     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; cross pair
xs0d       phq4     phq0     s0_b     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs0e       phq0     phq4     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs0f       phq4     phq0     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs0k       phq0     phq4     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak keeper, full swing and hold after ref falls
xs0l       phq4     phq0     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs0g       phq0     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; equalise, holds both low against the tail
xs0h       phq4     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sampler 1, ph1 against ph5
xs1t       s1_t     ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 ; tail, on while ref is high
xs1a       s1_a     ph5      s1_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; input, sets the phase load
xs1b       s1_b     ph1      s1_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs1c       phq1     phq5     s1_a     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; cross pair
xs1d       phq5     phq1     s1_b     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs1e       phq1     phq5     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs1f       phq5     phq1     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs1k       phq1     phq5     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak keeper, full swing and hold after ref falls
xs1l       phq5     phq1     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs1g       phq1     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; equalise, holds both low against the tail
xs1h       phq5     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sampler 2, ph2 against ph6
xs2t       s2_t     ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 ; tail, on while ref is high
xs2a       s2_a     ph6      s2_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; input, sets the phase load
xs2b       s2_b     ph2      s2_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs2c       phq2     phq6     s2_a     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; cross pair
xs2d       phq6     phq2     s2_b     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs2e       phq2     phq6     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs2f       phq6     phq2     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs2k       phq2     phq6     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak keeper, full swing and hold after ref falls
xs2l       phq6     phq2     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs2g       phq2     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; equalise, holds both low against the tail
xs2h       phq6     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sampler 3, ph3 against ph7
xs3t       s3_t     ref_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58 ; tail, on while ref is high
xs3a       s3_a     ph7      s3_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; input, sets the phase load
xs3b       s3_b     ph3      s3_t     vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs3c       phq3     phq7     s3_a     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; cross pair
xs3d       phq7     phq3     s3_b     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs3e       phq3     phq7     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs3f       phq7     phq3     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs3k       phq3     phq7     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak keeper, full swing and hold after ref falls
xs3l       phq7     phq3     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xs3g       phq3     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; equalise, holds both low against the tail
xs3h       phq7     eq       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* Phase clocks
*------------------------------------------------------------------------------
* Only the ph0/ph4 and ph2/ph6 pairs are shifted to full swing. The other
* phases carry a gate of the same size, so every ring node sees one sampler
* input and one level-shifter input.

* ph0/ph4 shifter
xl0a       ls0      ph0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; must win at 0.8 V on the gate
xl0b       ls4      ph4      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl0c       ls0      ls4      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; weak pull-up
xl0d       ls4      ls0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk0n       ck0      ls0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; counter and shadow clocks
xk0p       ck0      ls0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xk4n       ck4      ls4      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk4p       ck4      ls4      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ph2/ph6 shifter, ls2 follows ph6 and ls6 follows ph2
xl2a       ls2      ph2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; as the ph0/ph4 shifter
xl2b       ls6      ph6      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xl2c       ls2      ls6      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xl2d       ls6      ls2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* load on the odd phases
xld1       vssa     ph1      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 ; gate load only
xld3       vssa     ph3      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xld5       vssa     ph5      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xld7       vssa     ph7      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Divider edge and counter clear
*------------------------------------------------------------------------------

* fdiv sampled on ph0
xfaa       fa_u     fdiv     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; TSPC, minimum
xfab       fa_x     ck0      fa_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfac       fa_x     fdiv     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfad       fa_y     ck0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfae       fa_y     fa_x     fa_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfaf       fa_v     ck0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfag       fdv_n    fa_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfah       fdv_n    ck0      fa_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfai       fa_w     fa_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* fdiv a quarter period later
xfba       fb_u     fdv_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; minimum
xfbb       fdv_h    ls2      fb_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfbc       fdv_h    ls6      fb_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfbd       fb_v     fdv_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* clear from ph0 to ph2
xcla       cl_x     fdv_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; NOR2, drives three clear gates
xclb       clr      fdv_h    cl_x     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xclc       clr      fdv_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcld       clr      fdv_h    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclin      clr_n    clr      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; three clear gates
xclip      clr_n    clr      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* Counter
*------------------------------------------------------------------------------
* Ripple counter on falling edges. The first stage's clock stops low at a
* count of seven.

* gated clock, low while ck0 is high or the count is seven
xgka       ckc_n    ck0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; drives four clock gates
xgkb       ckc_n    c0       gk_x     vssa  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1 ; three in series
xgkc       gk_x     c1       gk_y     vssa  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xgkd       gk_y     c2       vssa     vssa  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xgke       ckc_n    ck0      gk_z     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1 ; series with the parallel group
xgkf       gk_z     c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xgkg       gk_z     c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xgkh       gk_z     c2       vdda     vdda  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1

* bit 0
xc0a       c0_u     c0       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; TSPC toggle, minimum
xc0b       c0_x     ckc_n    c0_u     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0c       c0_x     c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0d       c0_y     ckc_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0e       c0_y     c0_x     c0_v     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0f       c0_v     ckc_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0g       c0       c0_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0h       c0       ckc_n    c0_w     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0i       c0_w     c0_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc0r       c0_y     clr_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; clear beats the 0.42 um discharge

* bit 1
xc1a       c1_u     c1       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; as bit 0
xc1b       c1_x     c0       c1_u     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1c       c1_x     c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1d       c1_y     c0       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1e       c1_y     c1_x     c1_v     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1f       c1_v     c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1g       c1       c1_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1h       c1       c0       c1_w     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1i       c1_w     c1_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc1r       c1_y     clr_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; clear beats the 0.42 um discharge

* bit 2
xc2a       c2_u     c2       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; as bit 0
xc2b       c2_x     c1       c2_u     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2c       c2_x     c2       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2d       c2_y     c1       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2e       c2_y     c2_x     c2_v     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2f       c2_v     c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2g       c2       c2_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2h       c2       c1       c2_w     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2i       c2_w     c2_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc2r       c2_y     clr_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; clear beats the 0.42 um discharge

*------------------------------------------------------------------------------
* Shadow
*------------------------------------------------------------------------------
* Copies the count while ck4 is high, half a period after each count edge.
xsh0a      sh0_u    c0       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; drives both output loads
xsh0b      sc0      ck0      sh0_u    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh0c      sc0      ck4      sh0_v    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh0d      sh0_v    c0       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh1a      sh1_u    c1       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh1b      sc1      ck0      sh1_u    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh1c      sc1      ck4      sh1_v    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh1d      sh1_v    c1       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh2a      sh2_u    c2       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh2b      sc2      ck0      sh2_u    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh2c      sc2      ck4      sh2_v    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsh2d      sh2_v    c2       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* Retiming and capture window
*------------------------------------------------------------------------------

* ref retimed to ph6 and to ph2
xrba       rb_u     ref_d3   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; TSPC, minimum
xrbb       rb_x     ls2      rb_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbc       rb_x     ref_d3   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbd       rb_y     ls2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbe       rb_y     rb_x     rb_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbf       rb_v     ls2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbg       rtb_n    rb_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbh       rtb_n    ls2      rb_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrbi       rb_w     rb_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xraa       ra_u     ref_d3   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrab       ra_x     ls6      ra_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrac       ra_x     ref_d3   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrad       ra_y     ls6      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrae       ra_y     ra_x     ra_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xraf       ra_v     ls6      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrag       rta_n    ra_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrah       rta_n    ls6      ra_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrai       ra_w     ra_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* capture window
* The window closes on the ph6 copy when phq0 is set and on the ph2 copy
* otherwise, so the shadow is always taken a quarter period from its edges.
xwda       win_n    ref_d3   wd_x     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; three in series
xwdb       wd_x     phq0     wd_y     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwdc       wd_y     rtb_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwdd       wd_x     phq4     wd_z     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwde       wd_z     rta_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwdf       win_n    ref_d3   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwdg       win_n    phq0     wd_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwdh       win_n    rtb_n    wd_u     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwdi       wd_u     phq4     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwdj       wd_u     rta_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwdkn      win      win_n    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 ; six gate loads
xwdkp      win      win_n    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* count outputs
* One clocked inverter per bit drives both outputs while the window is open.
xo0a       o0_u     sc0      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 ; shared by both outputs
xo0b       cntb0    win_n    o0_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo0c       cnta0    win_n    o0_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo0d       cntb0    win      o0_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo0e       cnta0    win      o0_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo0f       o0_v     sc0      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xo1a       o1_u     sc1      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xo1b       cntb1    win_n    o1_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo1c       cnta1    win_n    o1_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo1d       cntb1    win      o1_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo1e       cnta1    win      o1_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo1f       o1_v     sc1      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xo2a       o2_u     sc2      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xo2b       cntb2    win_n    o2_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo2c       cnta2    win_n    o2_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo2d       cntb2    win      o2_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo2e       cnta2    win      o2_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo2f       o2_v     sc2      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* Early and late flags
*------------------------------------------------------------------------------
* Dynamic nodes note the clears since the last reference. They are read
* at the end of the equalise pulse, with the phases, and precharged after.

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
xflb       fl_x     eq_n     fl_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflc       fl_x     z1       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfld       fl_y     eq_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfle       fl_y     fl_x     fl_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflf       fl_v     eq_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflg       late     fl_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xflh       late     eq_n     fl_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfli       fl_w     fl_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfea       fe_u     z2_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfeb       fe_x     eq_n     fe_u     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfec       fe_x     z2_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfed       fe_y     eq_n     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfee       fe_y     fe_x     fe_v     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfef       fe_v     eq_n     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfeg       early    fe_y     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfeh       early    eq_n     fe_w     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xfei       fe_w     fe_y     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends tdc
