*------------------------------------------------------------------------------
* fine_dac.spice  ring supply current and 10-bit fine DAC
*------------------------------------------------------------------------------
.subckt fine_dac vdda vssa pbias vring en fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
* The references run whenever the bias runs, and en only opens the paths
* from the sources to the ring. Holding pmain at vdda while disabled starved
* the ring for several hundred ns after en, because only the 20 uA of xmsnk
* pulls the gate of xmain down. The references draw about 60 uA while en is low.
* en comes from a kit buffer on the logic supply, so everything that couples
* into the source gates is driven from ena, its copy on vdda.
xienp     enb    en     vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5           ; drives the gates of xfeed
xienn     enb    en     vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5           ; drives the gates of xfeed
xenap     ena    enb    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5           ; drives xcomp and xdump
xenan     ena    enb    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5           ; drives xcomp and xdump
xfeed     vring  enb    feed  vdda  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 m=250 mult=250     ; 15 mV drop at 3.9 mA at tt
xdump     dump   ena    vssa  vssa  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 m=5 mult=5           ; stops the off cells while disabled
* When feed drops from vdda to vring, the channel charge of xmain pulls gmain
* about 80 mV low. xcomp returns about the same charge from the en edge, and
* the filter bypass lets the diode remove the rest.
xcomp     gmain  ena    sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                                                    ; 1.5 pF, 2.6 pC on a 1.8 V edge

*------------------------------------------------------------------------------
* Local references
*------------------------------------------------------------------------------
* The main source and the DAC run from their own diodes at lower current
* density than the 10 uA pbias unit. Their devices are at l = 1 with the area
* of the first cut's l = 2 devices, so the gate drive is lower and the
* gate-referred flicker per unit the same. At full scale the sources lose 1.5% from 1.2 V to 1.45 V
* on vring at tt and 3.4% from 1.2 V to 1.5 V at ss_cold, where the ring's
* top code puts vring at 1.45 V.
xrsrc     nref   pbias  vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58                   ; pbias unit, 10 uA, no pass gate
xrdio     nref   nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58                   ; nbias unit geometry
xmsnk     pmain  nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=10 mult=10         ; 100 uA into the main diode
xmdio     pmain  pmain  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58 ps=8.58 m=50 mult=50         ; 2 uA a unit
xfsnk     pfine  nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=5 mult=5           ; 50 uA into the DAC diode
xfdio     pfine  pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=38 mult=38         ; sets the LSB at 1.32 uA

*------------------------------------------------------------------------------
* Settling assist
*------------------------------------------------------------------------------
* When the bias starts, the diodes alone are slow to bring the gates and
* their capacitors down from vdda. Each assist sinks ten times its reference
* until a copy of the diode carries half its final current, so it stops
* short of the operating point and stays off after. With 20 uA in the main
* diode gmain took 2.7 us after bias en to come within 2 mV at tt (en low),
* and with 100 uA 1.5 us, inside the wait before the DCO starts.
xtrip     trip   pmain  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58 ps=8.58 m=50 mult=50         ; copy of xmdio
xtsnk     trip   nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=5 mult=5           ; 50 uA, trips at 1 uA a unit
xtinp     assist trip   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only
xtinn     assist trip   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only
xaswt     pmain  assist asrc  vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=5 mult=5           ; assist switch, 1 mA
xasnk     asrc   nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=100 mult=100       ; 1 mA, ten times xmsnk
xftrip    ftrip  pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=76 mult=76         ; twice xfdio
xftsnk    ftrip  nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=5 mult=5           ; 50 uA, trips at half density
xftinp    fassist ftrip vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only
xftinn    fassist ftrip vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only
xfaswt    pfine  fassist fsrc vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=3 mult=3           ; assist switch, 500 uA
xfasnk    fsrc   nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=50 mult=50         ; 500 uA, ten times xfsnk

*------------------------------------------------------------------------------
* Gate filters
*------------------------------------------------------------------------------
* Each source gate sits behind a resistor into its gate capacitance, so the
* noise of the reference chain reaches the ring only at low offsets. The
* bypasses short the resistors while en is low and for about 1.5 us after it,
* so the bias start-up assists and the diodes set the gates at full speed, and
* the diodes take back the charge that the en edge pulls out of the gates.
* The gates sit near 0.6 V, where only an NMOS switch conducts.
* A change of vring, as at every band change, couples into the gates through
* the sources' drain-gate capacitance, and the filter holds the error. With
* the gate capacitance alone that left 350 ppm of drift over 2 us after a
* band change at ss_cold, so xcmain and xcfine add 2.5 and 3.5 times the
* gate area they load, which cuts the step and slows its decay.
xrmain    pmain  gmain  vssa  sky130_fd_pr__res_xhigh_po_0p35 l=14                                                                ; 103 kohm, about 15 us with xcmain
xrfine    pfine  gfine  vssa  sky130_fd_pr__res_xhigh_po_0p35 l=100                                                               ; 740 kohm, about 30 us with xcfine
xcmain    vdda   gmain  vdda  vdda  sky130_fd_pr__pfet_01v8 w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 m=126 mult=126      ; 108 pF, 2.5 times the gate of xmain
xcfine    vdda   gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 m=35 mult=35        ; 30 pF, 3.5 times the cells' gates
xbmain    gmain  bypass pmain vssa  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58                   ; filter bypass
xbfine    gfine  bypass pfine vssa  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58                   ; filter bypass
* Half-width dummies on the gate side take back the channel charge that the
* bypasses leave there when they open.
xdmain    gmain  rampb  gmain vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58                   ; dummy
xdfine    gfine  rampb  gfine vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58                   ; dummy
* ramp sits at vdda while en is low and falls at about 0.5 uA into 0.8 pF once
* en is high. bypass stays fully on until ramp crosses the threshold of the
* long-gate inverter, which keeps its crowbar current small on the slow edge.
xbyon     ramp   ena    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only
xbyoff    ramp   ena    bysrc vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only
xbysnk    bysrc  nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; about 0.5 uA
xbycap    ramp   vssa   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                                    ; 0.8 pF
xbyip     rampb  ramp   vdda  vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=1    ad=0.4872 as=0.4872 pd=3.94 ps=3.94                   ; long gate
xbyin     rampb  ramp   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; long gate
xbybp     bypass rampb  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                   ; logic only
xbybn     bypass rampb  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only

*------------------------------------------------------------------------------
* Main current
*------------------------------------------------------------------------------
xmain     feed   gmain  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58 ps=8.58 m=1300 mult=1300     ; 2.6 mA, fine 0 at 66% of full scale

*------------------------------------------------------------------------------
* Decode
*------------------------------------------------------------------------------
* A cell steers its current to feed while its on-gate is low and to dump
* while its off-gate is low. Bits 0 to 7 are binary, and fine8 and fine9
* select one to three equal unary cells of 256 LSB.
xbit0p    on0    fine0  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                   ; logic only
xbit0n    on0    fine0  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only
xbit1p    on1    fine1  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit1n    on1    fine1  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2p    on2    fine2  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit2n    on2    fine2  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3p    on3    fine3  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit3n    on3    fine3  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4p    on4    fine4  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit4n    on4    fine4  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit5p    on5    fine5  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit5n    on5    fine5  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit6p    on6    fine6  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit6n    on6    fine6  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit7p    on7    fine7  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit7n    on7    fine7  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorp1    norm   fine8  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                   ; logic only
xnorp2    onu1   fine9  norm  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnorn1    onu1   fine8  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorn2    onu1   fine9  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1p      offu1  onu1   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1n      offu1  onu1   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2p      onu2   fine9  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2n      onu2   fine9  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp1   onu3   fine8  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandp2   onu3   fine9  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandn1   onu3   fine8  nandm vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn2   nandm  fine9  vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3p      offu3  onu3   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3n      offu3  onu3   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Binary cells
*------------------------------------------------------------------------------
* Every source is the same l=2 device as the DAC diode, so the weights are
* exact multiples. Switches grow with the current to keep the drop small.
xb0       b0d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26                      ; LSB, the area of the first cut's l = 2 cell
xb0on     feed   on0    b0d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; minimum
xb0off    dump   fine0  b0d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; minimum
xb1       b1d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2
xb1on     feed   on1    b1d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1off    dump   fine1  b1d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2       b2d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4
xb2on     feed   on2    b2d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2off    dump   fine2  b2d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3       b3d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8
xb3on     feed   on3    b3d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3off    dump   fine3  b3d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4       b4d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16
xb4on     feed   on4    b4d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4off    dump   fine4  b4d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5       b5d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32
xb5on     feed   on5    b5d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10         ; one finger per 3.2 LSB
xb5off    dump   fine5  b5d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10         ; one finger per 3.2 LSB
xb6       b6d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64 mult=64
xb6on     feed   on6    b6d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20 mult=20
xb6off    dump   fine6  b6d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20 mult=20
xb7       b7d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=128 mult=128
xb7on     feed   on7    b7d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 mult=40
xb7off    dump   fine7  b7d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 mult=40

*------------------------------------------------------------------------------
* Unary cells
*------------------------------------------------------------------------------
xu1       u1d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=256 mult=256       ; 256 LSB
xu1on     feed   onu1   u1d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 mult=80         ; one finger per 3.2 LSB
xu1off    dump   offu1  u1d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 mult=80         ; one finger per 3.2 LSB
xu2       u2d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=256 mult=256
xu2on     feed   onu2   u2d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 mult=80
xu2off    dump   fine9  u2d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 mult=80
xu3       u3d    gfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=256 mult=256
xu3on     feed   onu3   u3d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 mult=80
xu3off    dump   offu3  u3d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=80 mult=80

.ends fine_dac
