*------------------------------------------------------------------------------
* bias.spice  PTAT plus CTAT current reference with start-up
*------------------------------------------------------------------------------
* ctat is the trim knob. Each output sums 32 fingers of about 1.3 uA, ctat
* of them from the CTAT core and the rest from the PTAT core, so the unit
* current stays near 10 uA while the temperature coefficient moves. One
* finger more moves the DCO drift by about -100 ppm/C.
.subckt bias vdda vssa en pbias nbias ctat=16

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
xinvp   enb   en    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic only
xinvn   enb   en    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic only

*------------------------------------------------------------------------------
* PTAT core, 16 uA a branch
*------------------------------------------------------------------------------
* The pair runs in weak inversion at 2 uA a finger. xrs is xhigh_po for
* its negative coefficient, which steepens the term and bends it upward at
* the hot end. Every multiplied device repeats m as mult, because the
* mismatch model reads only mult.
xp1     ncore pcore vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=8 mult=8       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; low density keeps Vsd margin
xp2     pcore pcore vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=8 mult=8       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; matches xp1
xn1     ncore ncore vssa  vssa  sky130_fd_pr__nfet_01v8 w=4    l=2    m=8 mult=8       ad=1.16  as=1.16  pd=8.58 ps=8.58 ; weak inversion, low Vdsat
xn2     pcore ncore src   vssa  sky130_fd_pr__nfet_01v8 w=4    l=2    m=32 mult=32     ad=1.16  as=1.16  pd=8.58 ps=8.58 ; K = 4 against xn1
xrs     src   vssa  vssa        sky130_fd_pr__res_xhigh_po_1p41 l=2.35                                                    ; PTAT term, +2430 ppm/C, 3.5 kohm

*------------------------------------------------------------------------------
* CTAT core, 16 uA
*------------------------------------------------------------------------------
* xp7 drives the Vgs of xn5 into xrc, and xn5 holds it there against a
* 0.45 uA PTAT bias from xp5. xrc is n diffusion, whose positive coefficient
* makes the term fall faster and bend upward.
xp5     cgate pcore vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=8                     ad=0.58  as=0.58  pd=4.58 ps=4.58 ; 0.45 uA keeps the loop gain low
xn5     cgate vctat vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=1    m=16 mult=16     ad=0.29  as=0.29  pd=2.58 ps=2.58 ; deep weak inversion, about -0.8 mV/C
xn6     pctat cgate vssa  vssa  sky130_fd_pr__nfet_01v8 w=2    l=2    m=2 mult=2       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; saturated at ss and 1.71 V, low loop gain
xp6     pctat pctat vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=8 mult=8       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; same density as xp2
xp7     vctat pctat vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=8 mult=8       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; copy of xp6
xrc     vctat vssa  vssa        sky130_fd_pr__res_generic_nd w=0.5 l=130                                                  ; CTAT term, -3040 ppm/C, 30 kohm
xcc     vssa  cgate vssa  vssa  sky130_fd_pr__nfet_01v8 w=10   l=10                    ad=2.9   as=2.9   pd=20.58 ps=20.58 ; 0.85 pF, phase margin over 50 degrees

*------------------------------------------------------------------------------
* Sum into nbias
*------------------------------------------------------------------------------
xp3     nbias pcore vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=2    m={32-ctat} mult={32-ctat} ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PTAT share
xp8     nbias pctat vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=2    m={ctat} mult={ctat} ad=0.29 as=0.29 pd=2.58 ps=2.58 ; CTAT share
xn4     nbias nbias vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    m=4 mult=4       ad=0.29  as=0.29  pd=2.58 ps=2.58 ; nbias unit, 10 uA each

*------------------------------------------------------------------------------
* Sum into pbias
*------------------------------------------------------------------------------
* pbias sits only 0.12 V above ground at ss, 1.71 V and -40 C, so its sink
* runs at 0.6 uA a finger to stay saturated there, and at l = 4 to keep the
* drain-induced error small against xn8.
xp10    nsum  pcore vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=2    m={32-ctat} mult={32-ctat} ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PTAT share
xp11    nsum  pctat vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=2    m={ctat} mult={ctat} ad=0.29 as=0.29 pd=2.58 ps=2.58 ; CTAT share
xn8     nsum  nsum  vssa  vssa  sky130_fd_pr__nfet_01v8 w=4    l=4    m=64 mult=64     ad=1.16  as=1.16  pd=8.58 ps=8.58 ; weak inversion, low Vdsat
xn3     pbias nsum  vssa  vssa  sky130_fd_pr__nfet_01v8 w=4    l=4    m=64 mult=64     ad=1.16  as=1.16  pd=8.58 ps=8.58 ; copy of xn8
xp4     pbias pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    m=4 mult=4       ad=0.58  as=0.58  pd=4.58 ps=4.58 ; pbias unit, 10 uA each

*------------------------------------------------------------------------------
* Off state
*------------------------------------------------------------------------------
xoffp1  pcore en    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffp2  pbias en    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffp3  pctat en    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffn1  ncore enb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffn2  nbias enb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffn3  cgate enb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xoffn4  nsum  enb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* kick stays high while nbias is low and injects current from pcore into
* ncore. It also lifts cgate near its final level, because xp5 alone
* charges it with only 0.45 uA.
xsup    kick  enb   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=20                    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
xsdn    kick  nbias vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.5                   ad=0.29  as=0.29  pd=2.58 ps=2.58 ; overrides xsup once running
xsrst   kick  enb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds kick low when off
xkick   pcore kick  ncore vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.5                   ad=0.29  as=0.29  pd=2.58 ps=2.58 ; start-up injector
xlift   vdda  kick  cgate vssa  sky130_fd_pr__nfet_01v8     w=2    l=0.5                   ad=0.58  as=0.58  pd=4.58 ps=4.58 ; follower, lifts cgate from kick
.ends bias
