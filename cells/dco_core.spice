*------------------------------------------------------------------------------
* dco_core.spice  four-stage pseudo-differential ring with band bank
*------------------------------------------------------------------------------
.subckt dco_core vring vssa band0 band1 band2 band3 band4 band5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

*------------------------------------------------------------------------------
* Delay inverters
*------------------------------------------------------------------------------
* Each phase is driven from the phase three places on, so the pairs
* (ph0, ph4) and so on stay complementary and every node has the same load.
* Pull-ups of 6 um and lvt pull-downs of 2 um reach 1.07 GHz with about
* 1.4 V on vring. Minimum length is kept because the top band step fixes
* the node capacitance and leaves no room for larger gates.
xinvp0    ph0    ph3    vring vring sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xinvn0    ph0    ph3    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinvp1    ph1    ph4    vring vring sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xinvn1    ph1    ph4    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinvp2    ph2    ph5    vring vring sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xinvn2    ph2    ph5    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinvp3    ph3    ph6    vring vring sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xinvn3    ph3    ph6    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinvp4    ph4    ph7    vring vring sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xinvn4    ph4    ph7    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinvp5    ph5    ph0    vring vring sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xinvn5    ph5    ph0    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinvp6    ph6    ph1    vring vring sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xinvn6    ph6    ph1    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xinvp7    ph7    ph2    vring vring sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xinvn7    ph7    ph2    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Cross-coupled latches
*------------------------------------------------------------------------------
* Only the latches oppose the common-mode state, in which both sides of the
* stages sit high, low, high, low. At 0.6 times the inverter width they make
* it unstable. At ss_hot 0.4 times leaves it stable, and a longer latch is
* weaker still, so minimum length is kept here too.
xlatp0    ph0    ph4    vring vring sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78
xlatn0    ph0    ph4    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xlatp1    ph1    ph5    vring vring sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78
xlatn1    ph1    ph5    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xlatp2    ph2    ph6    vring vring sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78
xlatn2    ph2    ph6    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xlatp3    ph3    ph7    vring vring sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78
xlatn3    ph3    ph7    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xlatp4    ph4    ph0    vring vring sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78
xlatn4    ph4    ph0    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xlatp5    ph5    ph1    vring vring sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78
xlatn5    ph5    ph1    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xlatp6    ph6    ph2    vring vring sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78
xlatn6    ph6    ph2    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xlatp7    ph7    ph3    vring vring sky130_fd_pr__pfet_01v8     w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78  ps=7.78
xlatn7    ph7    ph3    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98

*------------------------------------------------------------------------------
* Band bank
*------------------------------------------------------------------------------
* Bit k adds 2^k units of 1 x 1 um MIM to every phase. A minimum switch per
* unit would put 63 switch junctions on a node with the bank off, so bits 2
* to 5 share one switch per four units. Their RC stays well under a stage
* delay because those bits only switch in at low frequency.
* The bottom plate of an open capacitor floats. The first cycles pump it up
* until it swings from about -0.4 V to 0.8 V, and its switch then conducts
* only weakly near the low point.
* ph0
xcap0_0   ph0    bot0_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1                 ; unit step, 2.6 fF
xsw0_0    bot0_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                  ; minimum
xcap0_1   ph0    bot0_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsw0_1    bot0_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap0_2   ph0    bot0_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsw0_2    bot0_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap0_3   ph0    bot0_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsw0_3    bot0_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2 mult=2
xcap0_4   ph0    bot0_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsw0_4    bot0_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xcap0_5   ph0    bot0_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsw0_5    bot0_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8      ; one per four units

* ph1
xcap1_0   ph1    bot1_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw1_0    bot1_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap1_1   ph1    bot1_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsw1_1    bot1_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap1_2   ph1    bot1_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsw1_2    bot1_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap1_3   ph1    bot1_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsw1_3    bot1_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2 mult=2
xcap1_4   ph1    bot1_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsw1_4    bot1_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xcap1_5   ph1    bot1_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsw1_5    bot1_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8

* ph2
xcap2_0   ph2    bot2_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw2_0    bot2_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap2_1   ph2    bot2_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsw2_1    bot2_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap2_2   ph2    bot2_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsw2_2    bot2_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap2_3   ph2    bot2_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsw2_3    bot2_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2 mult=2
xcap2_4   ph2    bot2_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsw2_4    bot2_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xcap2_5   ph2    bot2_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsw2_5    bot2_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8

* ph3
xcap3_0   ph3    bot3_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw3_0    bot3_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap3_1   ph3    bot3_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsw3_1    bot3_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap3_2   ph3    bot3_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsw3_2    bot3_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap3_3   ph3    bot3_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsw3_3    bot3_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2 mult=2
xcap3_4   ph3    bot3_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsw3_4    bot3_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xcap3_5   ph3    bot3_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsw3_5    bot3_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8

* ph4
xcap4_0   ph4    bot4_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw4_0    bot4_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap4_1   ph4    bot4_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsw4_1    bot4_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap4_2   ph4    bot4_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsw4_2    bot4_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap4_3   ph4    bot4_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsw4_3    bot4_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2 mult=2
xcap4_4   ph4    bot4_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsw4_4    bot4_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xcap4_5   ph4    bot4_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsw4_5    bot4_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8

* ph5
xcap5_0   ph5    bot5_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw5_0    bot5_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap5_1   ph5    bot5_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsw5_1    bot5_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap5_2   ph5    bot5_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsw5_2    bot5_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap5_3   ph5    bot5_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsw5_3    bot5_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2 mult=2
xcap5_4   ph5    bot5_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsw5_4    bot5_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xcap5_5   ph5    bot5_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsw5_5    bot5_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8

* ph6
xcap6_0   ph6    bot6_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw6_0    bot6_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap6_1   ph6    bot6_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsw6_1    bot6_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap6_2   ph6    bot6_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsw6_2    bot6_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap6_3   ph6    bot6_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsw6_3    bot6_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2 mult=2
xcap6_4   ph6    bot6_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsw6_4    bot6_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xcap6_5   ph6    bot6_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsw6_5    bot6_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8

* ph7
xcap7_0   ph7    bot7_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw7_0    bot7_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap7_1   ph7    bot7_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsw7_1    bot7_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap7_2   ph7    bot7_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsw7_2    bot7_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcap7_3   ph7    bot7_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsw7_3    bot7_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2 mult=2
xcap7_4   ph7    bot7_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsw7_4    bot7_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xcap7_5   ph7    bot7_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsw7_5    bot7_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8

.ends dco_core
