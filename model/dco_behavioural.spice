*------------------------------------------------------------------------------
* dco_behavioural.spice  phase-integrating DCO fitted to the ring
*------------------------------------------------------------------------------
* The deck must also include the table that model/fit_dco.py writes, which
* defines dco_table_a, dco_table_b and dco_table_c. The model draws no current
* from vdda or pbias, so pbias needs a driver in the deck.
*
* The phase is one integrator in cycles rather than a quadrature pair. Under
* trap at 50 steps a cycle a quadrature pair runs about 1300 ppm slow, and the
* error moves with the time step. A constant frequency makes the phase a
* straight line, which trap integrates exactly at any step.

.subckt dco_behavioural vdda vssa pbias en
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ params: vswing=1.2 edge=0.15 rout=1k cwire=15f

.param soft      = 0.02
.param steepness = {1.0986 / sin(3.14159265358979 * edge)}
.param amplitude = {0.5 / tanh(steepness)}

*------------------------------------------------------------------------------
* Logic inputs
*------------------------------------------------------------------------------
* Every bit is thresholded at half the supply through a 20 mV tanh, so the
* codes stay smooth for Newton and settle within a few ps of a 50 ps edge.
benable  enable    0 v = 0.5 + 0.5 * tanh((v(en, vssa)    - 0.5 * v(vdda, vssa)) / {soft})
bband    band_code 0 v =
+    0.5 +   0.5 * tanh((v(band0, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+    1.0 +   1.0 * tanh((v(band1, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+    2.0 +   2.0 * tanh((v(band2, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+    4.0 +   4.0 * tanh((v(band3, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+    8.0 +   8.0 * tanh((v(band4, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+   16.0 +  16.0 * tanh((v(band5, vssa) - 0.5 * v(vdda, vssa)) / {soft})
bfine    fine_code 0 v =
+    0.5 +   0.5 * tanh((v(fine0, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+    1.0 +   1.0 * tanh((v(fine1, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+    2.0 +   2.0 * tanh((v(fine2, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+    4.0 +   4.0 * tanh((v(fine3, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+    8.0 +   8.0 * tanh((v(fine4, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+   16.0 +  16.0 * tanh((v(fine5, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+   32.0 +  32.0 * tanh((v(fine6, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+   64.0 +  64.0 * tanh((v(fine7, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+  128.0 + 128.0 * tanh((v(fine8, vssa) - 0.5 * v(vdda, vssa)) / {soft}) +
+  256.0 + 256.0 * tanh((v(fine9, vssa) - 0.5 * v(vdda, vssa)) / {soft})

*------------------------------------------------------------------------------
* Frequency and phase
*------------------------------------------------------------------------------
* The node phase counts cycles (1 V a cycle). Its current is held at zero
* through the operating point, so the run always starts at phase 0, and the
* 1 Tohm path only gives the operating point a reference.
bphase   0     phase i = time > 0 ? 1n * v(enable) * (dco_table_a(v(band_code))
+    + v(fine_code) * (dco_table_b(v(band_code)) + v(fine_code) * dco_table_c(v(band_code)))) : 0
cphase   phase 0       1n
rphase   phase 0       1e12

*------------------------------------------------------------------------------
* Phase outputs
*------------------------------------------------------------------------------
* tanh(k sin) gives 10-90% edges of `edge` periods. ph[i+4] is taken as the
* complement of ph[i], which is exact and saves half of the sine evaluations.
bph0 drive0 vssa v = {vswing} * v(enable) * (0.5 + {amplitude} * tanh({steepness} * sin(2 * pi * (v(phase) - 0.000))))
bph1 drive1 vssa v = {vswing} * v(enable) * (0.5 + {amplitude} * tanh({steepness} * sin(2 * pi * (v(phase) - 0.125))))
bph2 drive2 vssa v = {vswing} * v(enable) * (0.5 + {amplitude} * tanh({steepness} * sin(2 * pi * (v(phase) - 0.250))))
bph3 drive3 vssa v = {vswing} * v(enable) * (0.5 + {amplitude} * tanh({steepness} * sin(2 * pi * (v(phase) - 0.375))))
bph4 drive4 vssa v = {vswing} * v(enable) - v(drive0, vssa)
bph5 drive5 vssa v = {vswing} * v(enable) - v(drive1, vssa)
bph6 drive6 vssa v = {vswing} * v(enable) - v(drive2, vssa)
bph7 drive7 vssa v = {vswing} * v(enable) - v(drive3, vssa)

rph0 drive0 ph0  {rout}      ; ring inverter output resistance
rph1 drive1 ph1  {rout}
rph2 drive2 ph2  {rout}
rph3 drive3 ph3  {rout}
rph4 drive4 ph4  {rout}
rph5 drive5 ph5  {rout}
rph6 drive6 ph6  {rout}
rph7 drive7 ph7  {rout}

cph0 ph0    vssa {cwire}     ; wire load of the dco parent
cph1 ph1    vssa {cwire}
cph2 ph2    vssa {cwire}
cph3 ph3    vssa {cwire}
cph4 ph4    vssa {cwire}
cph5 ph5    vssa {cwire}
cph6 ph6    vssa {cwire}
cph7 ph7    vssa {cwire}

.ends dco_behavioural
