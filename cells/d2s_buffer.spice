*------------------------------------------------------------------------------
* d2s_buffer.spice  ring phase pair to full-swing CMOS clock
*------------------------------------------------------------------------------
.subckt d2s_buffer vdda vssa inp inn out

*------------------------------------------------------------------------------
* Level shifter
*------------------------------------------------------------------------------
* Only the rising input edges act here (the pull-downs), so the rise of inp
* sets one output edge and the rise of inn the other. The series pull-up on
* the same input keeps only vdda less the ring swing of gate drive while its
* pull-down acts, which weakens the contention. Two minimum pull-ups in series
* could not lift a level node within a period at ss_cold above 1.0 GHz, so
* each is 1 um wide, and the ring swing must be at least 1.0 V.
xpull_p   level_p  inp      vssa  vssa  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; beats the pull-up at a 1.0 V swing, ss_cold
xpull_n   level_n  inn      vssa  vssa  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; matches xpull_p
xgate_p   tap_p    inp      vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; lifts level_p within a period at 1.25 GHz
xgate_n   tap_n    inn      vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matches xgate_p
xcross_p  level_p  level_n  tap_p vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; same as xgate_p, in series with it
xcross_n  level_n  level_p  tap_n vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; same as xgate_n, in series with it

*------------------------------------------------------------------------------
* Restoring inverters and latch
*------------------------------------------------------------------------------
xfull_pp  full_p   level_p  vdda  vdda  sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68  ps=2.68  ; no stronger than the latch pull-down
xfull_pn  full_p   level_p  vssa  vssa  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; doubled, its mismatch led the duty spread
xfull_np  full_n   level_n  vdda  vdda  sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68  ps=2.68  ; matches xfull_pp
xfull_nn  full_n   level_n  vssa  vssa  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; matches xfull_pn
* The latch pull-downs must beat xfull_pp and xfull_np, so that full_p and
* full_n switch together instead of waiting for the slow level shifter edge.
* The latch is 1.5 times the minimum size and the restoring NMOS three
* times the minimum width, because these ratioed contests set much of the
* mismatch spread of the duty cycle.
xlatch_pp full_p   full_n   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  ; keeper
xlatch_pn full_p   full_n   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38  ; overrides xfull_pp
xlatch_np full_n   full_p   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  ; keeper
xlatch_nn full_n   full_p   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38  ; overrides xfull_np

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
* Two drivers share out: one inverter from full_n and two from full_p. Each
* edge is then the mean of an early and a late path, which cancels the latch
* skew between the set and reset directions over corners.
xrelay_p  relay    full_p   vdda  vdda  sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78  ; same load on full_p as xdrive_np
xrelay_n  relay    full_p   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48  ps=1.48  ; same load on full_p as xdrive_nn
xdrive_np out      full_n   vdda  vdda  sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78  ; P/N ratio sets the duty balance
xdrive_nn out      full_n   vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48  ps=1.48  ; P/N ratio sets the duty balance
xdrive_pp out      relay    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78  ; matches xdrive_np
xdrive_pn out      relay    vssa  vssa  sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48  ps=1.48  ; matches xdrive_nn
.ends d2s_buffer
