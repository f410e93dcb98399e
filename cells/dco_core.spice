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
* About 45 fF of every node is fixed load (wire, d2s_buffer, TDC shifter and
* the open bank's bottom plates), so the ring is 5.5 times the first cut's
* 6 um pull-ups and 2 um lvt pull-downs, which lifts the top band with
* little loss of tuning ratio. Minimum length, because the top frequency
* at ss_cold has no margin for slower gates.
xinvp0    ph0    ph3    vring vring sky130_fd_pr__pfet_01v8     w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=6 mult=6     ; 33 um, 5.5 times the first cut
xinvn0    ph0    ph3    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=2 mult=2     ; 11 um, a third of the pull-up
xinvp1    ph1    ph4    vring vring sky130_fd_pr__pfet_01v8     w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=6 mult=6
xinvn1    ph1    ph4    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=2 mult=2
xinvp2    ph2    ph5    vring vring sky130_fd_pr__pfet_01v8     w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=6 mult=6
xinvn2    ph2    ph5    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=2 mult=2
xinvp3    ph3    ph6    vring vring sky130_fd_pr__pfet_01v8     w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=6 mult=6
xinvn3    ph3    ph6    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=2 mult=2
xinvp4    ph4    ph7    vring vring sky130_fd_pr__pfet_01v8     w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=6 mult=6
xinvn4    ph4    ph7    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=2 mult=2
xinvp5    ph5    ph0    vring vring sky130_fd_pr__pfet_01v8     w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=6 mult=6
xinvn5    ph5    ph0    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=2 mult=2
xinvp6    ph6    ph1    vring vring sky130_fd_pr__pfet_01v8     w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=6 mult=6
xinvn6    ph6    ph1    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=2 mult=2
xinvp7    ph7    ph2    vring vring sky130_fd_pr__pfet_01v8     w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=6 mult=6
xinvn7    ph7    ph2    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58 m=2 mult=2

*------------------------------------------------------------------------------
* Cross-coupled latches
*------------------------------------------------------------------------------
* Only the latches oppose the common-mode state, in which both sides of the
* stages sit high, low, high, low. At 0.6 times the inverter width they make
* it unstable. At ss_hot 0.4 times leaves it stable, and a longer latch is
* weaker still, so minimum length is kept here too.
xlatp0    ph0    ph4    vring vring sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=6 mult=6     ; 0.6 of the pull-up
xlatn0    ph0    ph4    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=2 mult=2     ; 0.6 of the pull-down
xlatp1    ph1    ph5    vring vring sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=6 mult=6
xlatn1    ph1    ph5    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=2 mult=2
xlatp2    ph2    ph6    vring vring sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=6 mult=6
xlatn2    ph2    ph6    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=2 mult=2
xlatp3    ph3    ph7    vring vring sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=6 mult=6
xlatn3    ph3    ph7    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=2 mult=2
xlatp4    ph4    ph0    vring vring sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=6 mult=6
xlatn4    ph4    ph0    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=2 mult=2
xlatp5    ph5    ph1    vring vring sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=6 mult=6
xlatn5    ph5    ph1    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=2 mult=2
xlatp6    ph6    ph2    vring vring sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=6 mult=6
xlatn6    ph6    ph2    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=2 mult=2
xlatp7    ph7    ph3    vring vring sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=6 mult=6
xlatn7    ph7    ph3    vssa  vssa  sky130_fd_pr__nfet_01v8_lvt w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18  m=2 mult=2

*------------------------------------------------------------------------------
* Band bank
*------------------------------------------------------------------------------
* Bit k adds 2^k steps of four 1.03 x 1.03 um MIM units to every phase. The step is
* four units because the bottom plates and the larger ring leave a bank of
* single units short of the tuning ratio that the corners need.
* Each switch serves one unit on bit 0, two on bit 1 and four from bit 2 up,
* as in the first cut. A closed plate then ripples by at most 0.12 V on its
* switch (bit 0 near 1 GHz at ss_cold), too little for its junction to
* conduct, and wider switches would load the open bank.
* While a bit is open its PMOS ties the bottom plates to the top plates. The
* plate then sits within the phase's own swing, 0 V to vring, so no
* junction conducts and no gate sees more than the supply, and the open
* unit adds only its bottom-plate load, the same in every band. A floating
* plate was pumped below ground and crept for microseconds.
* The cplate capacitors stand for the bottom-plate parasitics, which the MIM
* model leaves out, until the core is drawn and extracted. Each unit has
* 0.27 fF to substrate, from its met3 plate of 1.31 x 1.31 um (1.72 um2 at
* 12.4 aF/um2, 21 aF), its fringe (5.2 um at 41 aF/um, 215 aF) and about 30 aF
* of strap to the switch.
* ph0
xcap0_0   ph0    bot0_0 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=4 mult=4                                                              ; 4 units
xsw0_0    bot0_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4     ; one per unit
xhold0_0  bot0_0 band0  ph0   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 ; minimum, least load
cplate0_0 bot0_0 vssa   1.08f                                                                                                    ; 0.27 fF a unit
xcap0_1   ph0    bot0_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=8 mult=8                                                              ; 8 units
xsw0_1    bot0_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4     ; one per 2 units
xhold0_1  bot0_1 band1  ph0   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 ; minimum, least load
cplate0_1 bot0_1 vssa   2.16f                                                                                                    ; 0.27 fF a unit
xcap0_2   ph0    bot0_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=16 mult=16                                                            ; 16 units
xsw0_2    bot0_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4     ; one per 4 units
xhold0_2  bot0_2 band2  ph0   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 ; minimum, least load
cplate0_2 bot0_2 vssa   4.32f                                                                                                    ; 0.27 fF a unit
xcap0_3   ph0    bot0_3 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=32 mult=32                                                            ; 32 units
xsw0_3    bot0_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8     ; one per 4 units
xhold0_3  bot0_3 band3  ph0   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 ; minimum, least load
cplate0_3 bot0_3 vssa   8.64f                                                                                                    ; 0.27 fF a unit
xcap0_4   ph0    bot0_4 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=64 mult=64                                                            ; 64 units
xsw0_4    bot0_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16 mult=16   ; one per 4 units
xhold0_4  bot0_4 band4  ph0   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 ; minimum, least load
cplate0_4 bot0_4 vssa   17.28f                                                                                                    ; 0.27 fF a unit
xcap0_5   ph0    bot0_5 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=128 mult=128                                                          ; 128 units
xsw0_5    bot0_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32 mult=32   ; one per 4 units
xhold0_5  bot0_5 band5  ph0   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 ; minimum, least load
cplate0_5 bot0_5 vssa   34.56f                                                                                                    ; 0.27 fF a unit

* ph1
xcap1_0   ph1    bot1_0 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=4 mult=4
xsw1_0    bot1_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold1_0  bot1_0 band0  ph1   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate1_0 bot1_0 vssa   1.08f
xcap1_1   ph1    bot1_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=8 mult=8
xsw1_1    bot1_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold1_1  bot1_1 band1  ph1   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate1_1 bot1_1 vssa   2.16f
xcap1_2   ph1    bot1_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=16 mult=16
xsw1_2    bot1_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold1_2  bot1_2 band2  ph1   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate1_2 bot1_2 vssa   4.32f
xcap1_3   ph1    bot1_3 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=32 mult=32
xsw1_3    bot1_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8
xhold1_3  bot1_3 band3  ph1   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate1_3 bot1_3 vssa   8.64f
xcap1_4   ph1    bot1_4 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=64 mult=64
xsw1_4    bot1_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16 mult=16
xhold1_4  bot1_4 band4  ph1   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate1_4 bot1_4 vssa   17.28f
xcap1_5   ph1    bot1_5 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=128 mult=128
xsw1_5    bot1_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32 mult=32
xhold1_5  bot1_5 band5  ph1   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate1_5 bot1_5 vssa   34.56f

* ph2
xcap2_0   ph2    bot2_0 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=4 mult=4
xsw2_0    bot2_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold2_0  bot2_0 band0  ph2   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate2_0 bot2_0 vssa   1.08f
xcap2_1   ph2    bot2_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=8 mult=8
xsw2_1    bot2_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold2_1  bot2_1 band1  ph2   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate2_1 bot2_1 vssa   2.16f
xcap2_2   ph2    bot2_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=16 mult=16
xsw2_2    bot2_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold2_2  bot2_2 band2  ph2   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate2_2 bot2_2 vssa   4.32f
xcap2_3   ph2    bot2_3 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=32 mult=32
xsw2_3    bot2_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8
xhold2_3  bot2_3 band3  ph2   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate2_3 bot2_3 vssa   8.64f
xcap2_4   ph2    bot2_4 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=64 mult=64
xsw2_4    bot2_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16 mult=16
xhold2_4  bot2_4 band4  ph2   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate2_4 bot2_4 vssa   17.28f
xcap2_5   ph2    bot2_5 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=128 mult=128
xsw2_5    bot2_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32 mult=32
xhold2_5  bot2_5 band5  ph2   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate2_5 bot2_5 vssa   34.56f

* ph3
xcap3_0   ph3    bot3_0 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=4 mult=4
xsw3_0    bot3_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold3_0  bot3_0 band0  ph3   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate3_0 bot3_0 vssa   1.08f
xcap3_1   ph3    bot3_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=8 mult=8
xsw3_1    bot3_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold3_1  bot3_1 band1  ph3   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate3_1 bot3_1 vssa   2.16f
xcap3_2   ph3    bot3_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=16 mult=16
xsw3_2    bot3_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold3_2  bot3_2 band2  ph3   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate3_2 bot3_2 vssa   4.32f
xcap3_3   ph3    bot3_3 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=32 mult=32
xsw3_3    bot3_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8
xhold3_3  bot3_3 band3  ph3   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate3_3 bot3_3 vssa   8.64f
xcap3_4   ph3    bot3_4 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=64 mult=64
xsw3_4    bot3_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16 mult=16
xhold3_4  bot3_4 band4  ph3   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate3_4 bot3_4 vssa   17.28f
xcap3_5   ph3    bot3_5 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=128 mult=128
xsw3_5    bot3_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32 mult=32
xhold3_5  bot3_5 band5  ph3   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate3_5 bot3_5 vssa   34.56f

* ph4
xcap4_0   ph4    bot4_0 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=4 mult=4
xsw4_0    bot4_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold4_0  bot4_0 band0  ph4   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate4_0 bot4_0 vssa   1.08f
xcap4_1   ph4    bot4_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=8 mult=8
xsw4_1    bot4_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold4_1  bot4_1 band1  ph4   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate4_1 bot4_1 vssa   2.16f
xcap4_2   ph4    bot4_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=16 mult=16
xsw4_2    bot4_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold4_2  bot4_2 band2  ph4   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate4_2 bot4_2 vssa   4.32f
xcap4_3   ph4    bot4_3 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=32 mult=32
xsw4_3    bot4_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8
xhold4_3  bot4_3 band3  ph4   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate4_3 bot4_3 vssa   8.64f
xcap4_4   ph4    bot4_4 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=64 mult=64
xsw4_4    bot4_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16 mult=16
xhold4_4  bot4_4 band4  ph4   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate4_4 bot4_4 vssa   17.28f
xcap4_5   ph4    bot4_5 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=128 mult=128
xsw4_5    bot4_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32 mult=32
xhold4_5  bot4_5 band5  ph4   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate4_5 bot4_5 vssa   34.56f

* ph5
xcap5_0   ph5    bot5_0 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=4 mult=4
xsw5_0    bot5_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold5_0  bot5_0 band0  ph5   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate5_0 bot5_0 vssa   1.08f
xcap5_1   ph5    bot5_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=8 mult=8
xsw5_1    bot5_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold5_1  bot5_1 band1  ph5   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate5_1 bot5_1 vssa   2.16f
xcap5_2   ph5    bot5_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=16 mult=16
xsw5_2    bot5_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold5_2  bot5_2 band2  ph5   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate5_2 bot5_2 vssa   4.32f
xcap5_3   ph5    bot5_3 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=32 mult=32
xsw5_3    bot5_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8
xhold5_3  bot5_3 band3  ph5   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate5_3 bot5_3 vssa   8.64f
xcap5_4   ph5    bot5_4 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=64 mult=64
xsw5_4    bot5_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16 mult=16
xhold5_4  bot5_4 band4  ph5   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate5_4 bot5_4 vssa   17.28f
xcap5_5   ph5    bot5_5 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=128 mult=128
xsw5_5    bot5_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32 mult=32
xhold5_5  bot5_5 band5  ph5   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate5_5 bot5_5 vssa   34.56f

* ph6
xcap6_0   ph6    bot6_0 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=4 mult=4
xsw6_0    bot6_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold6_0  bot6_0 band0  ph6   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate6_0 bot6_0 vssa   1.08f
xcap6_1   ph6    bot6_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=8 mult=8
xsw6_1    bot6_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold6_1  bot6_1 band1  ph6   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate6_1 bot6_1 vssa   2.16f
xcap6_2   ph6    bot6_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=16 mult=16
xsw6_2    bot6_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold6_2  bot6_2 band2  ph6   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate6_2 bot6_2 vssa   4.32f
xcap6_3   ph6    bot6_3 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=32 mult=32
xsw6_3    bot6_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8
xhold6_3  bot6_3 band3  ph6   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate6_3 bot6_3 vssa   8.64f
xcap6_4   ph6    bot6_4 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=64 mult=64
xsw6_4    bot6_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16 mult=16
xhold6_4  bot6_4 band4  ph6   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate6_4 bot6_4 vssa   17.28f
xcap6_5   ph6    bot6_5 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=128 mult=128
xsw6_5    bot6_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32 mult=32
xhold6_5  bot6_5 band5  ph6   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate6_5 bot6_5 vssa   34.56f

* ph7
xcap7_0   ph7    bot7_0 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=4 mult=4
xsw7_0    bot7_0 band0  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold7_0  bot7_0 band0  ph7   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate7_0 bot7_0 vssa   1.08f
xcap7_1   ph7    bot7_1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=8 mult=8
xsw7_1    bot7_1 band1  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold7_1  bot7_1 band1  ph7   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate7_1 bot7_1 vssa   2.16f
xcap7_2   ph7    bot7_2 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=16 mult=16
xsw7_2    bot7_2 band2  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4 mult=4
xhold7_2  bot7_2 band2  ph7   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate7_2 bot7_2 vssa   4.32f
xcap7_3   ph7    bot7_3 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=32 mult=32
xsw7_3    bot7_3 band3  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8 mult=8
xhold7_3  bot7_3 band3  ph7   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate7_3 bot7_3 vssa   8.64f
xcap7_4   ph7    bot7_4 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=64 mult=64
xsw7_4    bot7_4 band4  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16 mult=16
xhold7_4  bot7_4 band4  ph7   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate7_4 bot7_4 vssa   17.28f
xcap7_5   ph7    bot7_5 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 m=128 mult=128
xsw7_5    bot7_5 band5  vssa  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32 mult=32
xhold7_5  bot7_5 band5  ph7   vring sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
cplate7_5 bot7_5 vssa   34.56f

.ends dco_core
