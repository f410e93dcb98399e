*------------------------------------------------------------------------------
* mmd_behavioural.spice  counter model of the multi-modulus divider
*------------------------------------------------------------------------------
* build: iverilog -g2012 -o build/cosim/mmd_behavioural.vvp model/mmd_behavioural.sv
*
* The m that is stable 3 ns after fdiv edge k sets the interval from edge k+1
* to edge k+2 with latency=1, or from edge k to edge k+1 with latency=0. After
* rst falls, the first fdiv edge comes m + start_edges ckv edges later. The
* defaults are those of the transistor divider, whose synchroniser can add or
* take one edge at start. fdiv stays high for two ckv periods and moves tdelay
* after a ckv rising edge.
*
* The counter runs in Icarus through d_cosim. Icarus allows one simulation in
* a process, so a deck holds one instance and no other Icarus model. libvvp
* opens the .vvp path relative to where ngspice was started, so a run folder
* elsewhere needs a link named build to the project's build folder. A missing
* .vvp does not stop ngspice. The run completes with fdiv held low, and the
* log only says "Unable to open input file".
*
* libvvp also runs only once a process. A second transient in the same
* ngspice, which a resume after the end of a run starts, leaves the model
* with no ports and fdiv low, and the log says "This VVP simulation has
* already run and can not be reused". That restart can also hang ngspice
* with every thread waiting on a lock.
*
* Each d_cosim instance in a deck needs its own irreversible value, because
* ngspice 45 crashes on a duplicate. cosim_order defaults to 2 and leaves 1 to
* the logic. A Verilator build cannot replace Icarus here, because every
* vlnggen library exports the same Vlng classes and two of them collide in
* one process.

.subckt mmd_behavioural vdda vssa ckv m0 m1 m2 m3 m4 rst fdiv
+ params: latency=1 start_edges=3 tdelay=0.2n rout=500 cosim_order=2

*------------------------------------------------------------------------------
* Input levels
*------------------------------------------------------------------------------
* Inputs are scaled by the supply so the bridges switch at half of it.
bckv     ckv_level  0 v = v(ckv, vssa) / max(v(vdda, vssa), 0.1)
brst     rst_level  0 v = v(rst, vssa) / max(v(vdda, vssa), 0.1)
bm0      m0_level   0 v = v(m0,  vssa) / max(v(vdda, vssa), 0.1)
bm1      m1_level   0 v = v(m1,  vssa) / max(v(vdda, vssa), 0.1)
bm2      m2_level   0 v = v(m2,  vssa) / max(v(vdda, vssa), 0.1)
bm3      m3_level   0 v = v(m3,  vssa) / max(v(vdda, vssa), 0.1)
bm4      m4_level   0 v = v(m4,  vssa) / max(v(vdda, vssa), 0.1)

blatency latency_level 0 v = {latency}
bstart0  start0_level  0 v = {start_edges - 2 * floor(start_edges / 2)}
bstart1  start1_level  0 v = {floor(start_edges / 2) - 2 * floor(start_edges / 4)}
bstart2  start2_level  0 v = {floor(start_edges / 4) - 2 * floor(start_edges / 8)}

cckv     ckv vssa 5f         ; TSPC clock gates and retiming flop
crst     rst vssa 2f         ; one kit flip-flop reset pin
cm0      m0  vssa 2f         ; one kit gate input per bit
cm1      m1  vssa 2f
cm2      m2  vssa 2f
cm3      m3  vssa 2f
cm4      m4  vssa 2f

*------------------------------------------------------------------------------
* Counter
*------------------------------------------------------------------------------
aadc [ckv_level rst_level m0_level m1_level m2_level m3_level m4_level
+     latency_level start0_level start1_level start2_level]
+    [ckv_d rst_d m0_d m1_d m2_d m3_d m4_d latency_d start0_d start1_d start2_d] mmd_adc
.model mmd_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

acount [ckv_d rst_d m0_d m1_d m2_d m3_d m4_d latency_d start0_d start1_d start2_d]
+      [fdiv_d] null mmd_count
* The delay leaves out half of the 50 ps output edge and the bridge sampling.
.model mmd_count d_cosim (simulation="ivlng" sim_args=["build/cosim/mmd_behavioural.vvp"]
+                        delay={tdelay - 30e-12} irreversible={cosim_order})

adac [fdiv_d] [fdiv_level] mmd_dac
.model mmd_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
bfdiv    fdiv_drive vssa v = v(fdiv_level) * v(vdda, vssa)
rfdiv    fdiv_drive fdiv {rout}   ; kit flip-flop output resistance

.ends mmd_behavioural
