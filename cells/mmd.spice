*------------------------------------------------------------------------------
* mmd.spice  extended 2/3 chain, moduli 4 to 31
*------------------------------------------------------------------------------
* Timing that the logic relies on (benches/mmd.py, schematic):
* 1. Latency 1. The m that is stable 3 ns after fdiv edge k sets the interval
*    from fdiv edge k+1 to edge k+2. m must be settled one CKV period before the
*    ckv rising edge that launches fdiv edge k+1, which fdiv follows by 0.29 ns
*    (ff_cold) to 0.53 ns (ss_hot).
* 2. After rst falls, the first fdiv rising edge follows ckv rising edge m + 3,
*    give or take one edge of synchroniser uncertainty, and the interval after
*    it is m again. rst resets every cell asynchronously, so the divider reaches
*    its reset state (fdiv low) without ckv edges.
*------------------------------------------------------------------------------
.subckt mmd vdda vssa ckv m0 m1 m2 m3 m4 rst fdiv

xctrl  vdda vssa ckv m0 m1 m2 m3 m4 rst e0 pb0 ab1 ab2 ab3 hold hold2 hold3 fdiv mmd_ctrl

* 2/3 chain
xd0  vdda vssa ckv  pb0 eb1  e0  out0 hold  mmd_tspc
xd1  vdda vssa out0 ab1 eb2  eb1 out1 hold  mmd_cell
xd2  vdda vssa out1 ab2 eb3  eb2 out2 hold2 mmd_cell
xd3  vdda vssa out2 ab3 vssa eb3 out3 hold3 mmd_cell
.ends mmd
