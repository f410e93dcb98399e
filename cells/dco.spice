*------------------------------------------------------------------------------
* dco.spice  DCO parent, fine DAC and ring core
*------------------------------------------------------------------------------
.subckt dco vdda vssa pbias en band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

xdac  vdda vssa pbias vring en fine0 fine1 fine2 fine3 fine4 fine5 fine6
+     fine7 fine8 fine9 fine_dac
xcore vring vssa band0 band1 band2 band3 band4 band5 ph0 ph1 ph2 ph3 ph4
+     ph5 ph6 ph7 dco_core

*------------------------------------------------------------------------------
* Wire load
*------------------------------------------------------------------------------
* Plain capacitors stand for the ring routing. They go once the core is
* drawn and its extracted netlist carries the wiring.
cwire0 ph0 vssa 15f
cwire1 ph1 vssa 15f
cwire2 ph2 vssa 15f
cwire3 ph3 vssa 15f
cwire4 ph4 vssa 15f
cwire5 ph5 vssa 15f
cwire6 ph6 vssa 15f
cwire7 ph7 vssa 15f
.ends dco
