*------------------------------------------------------------------------------
* fine_dac.spice  ring supply current and 10-bit fine DAC
*------------------------------------------------------------------------------
.subckt fine_dac vdda vssa pbias vring en fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
xienp     enb    en     vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                   ; logic only
xienn     enb    en     vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; logic only
xpassp    pgate  enb    pbias vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; no DC current, minimum
xpassn    pgate  en     pbias vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; no DC current, minimum
xoffg     pgate  en     vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; switch
xoffm     pmain  en     vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; switch
xofff     pfine  en     vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; switch

*------------------------------------------------------------------------------
* Local references
*------------------------------------------------------------------------------
* The main source and the DAC run from their own diodes at lower current
* density than the 10 uA pbias unit. At tt the main source then loses about
* 1% from 1.2 V to 1.45 V on vring, where a pbias mirror loses 6% by 1.4 V.
xrsrc     nref   pgate  vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58                   ; pbias unit, 10 uA
xrdio     nref   nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58                   ; nbias unit geometry
xmsnk     pmain  nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58 m=2 mult=2        ; 20 uA into the main diode
xmdio     pmain  pmain  vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58 m=10 mult=10      ; 2 uA a unit
xfsnk     pfine  nref   vssa  vssa  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58 ps=2.58                   ; 10 uA into the DAC diode
xfdio     pfine  pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=66 mult=66      ; sets the LSB at 0.15 uA

*------------------------------------------------------------------------------
* Main current
*------------------------------------------------------------------------------
xmain     vring  pmain  vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58 m=285 mult=285    ; 545 uA, fine 0 at 79% of full scale

*------------------------------------------------------------------------------
* Decode
*------------------------------------------------------------------------------
* A cell steers its current to vring while its on-gate is low and to vssa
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
xb0       b0d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; LSB, long for low flicker
xb0on     vring  on0    b0d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; minimum
xb0off    vssa   fine0  b0d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; minimum
xb1       b1d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xb1on     vring  on1    b1d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1off    vssa   fine1  b1d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2       b2d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xb2on     vring  on2    b2d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2off    vssa   fine2  b2d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3       b3d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xb3on     vring  on3    b3d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3off    vssa   fine3  b3d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4       b4d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xb4on     vring  on4    b4d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4off    vssa   fine4  b4d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5       b5d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xb5on     vring  on5    b5d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2        ; one finger per 16 LSB
xb5off    vssa   fine5  b5d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2        ; one finger per 16 LSB
xb6       b6d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xb6on     vring  on6    b6d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xb6off    vssa   fine6  b6d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xb7       b7d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128
xb7on     vring  on7    b7d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xb7off    vssa   fine7  b7d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

*------------------------------------------------------------------------------
* Unary cells
*------------------------------------------------------------------------------
xu1       u1d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256 mult=256    ; 256 LSB
xu1on     vring  onu1   u1d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16      ; one finger per 16 LSB
xu1off    vssa   offu1  u1d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16      ; one finger per 16 LSB
xu2       u2d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256 mult=256
xu2on     vring  onu2   u2d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xu2off    vssa   fine9  u2d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xu3       u3d    pfine  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256 mult=256
xu3on     vring  onu3   u3d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xu3off    vssa   offu3  u3d   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

.ends fine_dac
