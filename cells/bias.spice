*------------------------------------------------------------------------------
* bias.spice  constant-gm current reference with start-up
*------------------------------------------------------------------------------
.subckt bias vdda vssa en pbias nbias

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
xinvp   enb   en    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic only
xinvn   enb   en    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic only

*------------------------------------------------------------------------------
* Constant-gm core, 20 uA a branch
*------------------------------------------------------------------------------
* The pair runs in weak inversion at 2.5 uA a finger, so xn3 below still
* sinks its share with only pbias (about 0.25 V) across it. Every multiplied
* device repeats m as mult, because the mismatch model reads only mult.
xp1     ncore pcore vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=8 mult=8       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; low density keeps Vsd margin
xp2     pcore pcore vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=8 mult=8       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; matches xp1
xn1     ncore ncore vssa  vssa  sky130_fd_pr__nfet_01v8 w=4    l=2    m=8 mult=8       ad=1.16  as=1.16  pd=8.58 ps=8.58 ; weak inversion, low Vdsat
xn2     pcore ncore src   vssa  sky130_fd_pr__nfet_01v8 w=4    l=2    m=32 mult=32     ad=1.16  as=1.16  pd=8.58 ps=8.58 ; K = 4 against xn1
xrs     src   vssa  vssa        sky130_fd_pr__res_high_po_1p41 l=10.8                                                     ; sets 10 uA a unit at tt

*------------------------------------------------------------------------------
* nbias output, 40 uA into four units
*------------------------------------------------------------------------------
* xp3 has 15 fingers rather than 16 to cancel the channel-length error of
* the output chain, which puts the nbias unit at 10 uA with 1.15 V drain.
xp3     nbias pcore vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=15 mult=15     ad=0.58  as=0.58  pd=4.58 ps=4.58 ; trimmed ratio
xn4     nbias nbias vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    m=4 mult=4       ad=0.29  as=0.29  pd=2.58 ps=2.58 ; nbias unit, 10 uA each

*------------------------------------------------------------------------------
* pbias output, 40 uA from four units
*------------------------------------------------------------------------------
xn3     pbias ncore vssa  vssa  sky130_fd_pr__nfet_01v8 w=4    l=2    m=16 mult=16     ad=1.16  as=1.16  pd=8.58 ps=8.58 ; twice xn1
xp4     pbias pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=4 mult=4       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; pbias unit, 10 uA each

*------------------------------------------------------------------------------
* Off state
*------------------------------------------------------------------------------
xoffp1  pcore en    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffp2  pbias en    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffn1  ncore enb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffn2  nbias enb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* kick stays high while nbias is low and injects current from pcore into
* ncore. Sensing nbias (about 1 V) rather than ncore (about 0.65 V) gives
* the release a clear margin over the threshold of xsdn.
xsup    kick  enb   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=20                    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
xsdn    kick  nbias vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.5                   ad=0.29  as=0.29  pd=2.58 ps=2.58 ; overrides xsup once running
xsrst   kick  enb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds kick low when off
xkick   pcore kick  ncore vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.5                   ad=0.29  as=0.29  pd=2.58 ps=2.58 ; start-up injector
.ends bias
