*------------------------------------------------------------------------------
* clk_switch.spice  output clock select, DCO or reference
*------------------------------------------------------------------------------
.subckt clk_switch vdda vssa clk_v ref sel out

*------------------------------------------------------------------------------
* Path enables
*------------------------------------------------------------------------------
* Each path has its own enable net so that a synchronizer can later drive
* enable_dco and enable_ref separately for a glitch-free handover.
xdco_en_p   enable_dco   sel        vdda         vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; static control
xdco_en_n   enable_dco   sel        vssa         vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; static control
xref_en_p   enable_ref   enable_dco vdda         vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; static control
xref_en_n   enable_ref   enable_dco vssa         vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; static control

*------------------------------------------------------------------------------
* DCO gate
*------------------------------------------------------------------------------
xdco_pc     gated_dco    clk_v      vdda         vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15                ad=0.29   as=0.29   pd=2.58  ps=2.58  ; light load on the d2s_buffer
xdco_pe     gated_dco    enable_dco vdda         vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15                ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matches xdco_pc
xdco_nc     gated_dco    clk_v      stack_dco    vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15                ad=0.29   as=0.29   pd=2.58  ps=2.58  ; clock on top of the stack
xdco_ne     stack_dco    enable_dco vssa         vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15                ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matches xdco_nc

*------------------------------------------------------------------------------
* Reference gate
*------------------------------------------------------------------------------
xref_pc     gated_ref    ref        vdda         vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15                ad=0.29   as=0.29   pd=2.58  ps=2.58  ; same as the DCO gate
xref_pe     gated_ref    enable_ref vdda         vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15                ad=0.29   as=0.29   pd=2.58  ps=2.58  ; same as the DCO gate
xref_nc     gated_ref    ref        stack_ref    vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15                ad=0.29   as=0.29   pd=2.58  ps=2.58  ; same as the DCO gate
xref_ne     stack_ref    enable_ref vssa         vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15                ad=0.29   as=0.29   pd=2.58  ps=2.58  ; same as the DCO gate

*------------------------------------------------------------------------------
* Merge
*------------------------------------------------------------------------------
xmerge_pd   merged       gated_dco  vdda         vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58  ; drives the 3.5/1.3 inverter
xmerge_pr   merged       gated_ref  vdda         vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58  ; drives the 3.5/1.3 inverter
xmerge_nd   merged       gated_dco  stack_merge  vssa  sky130_fd_pr__nfet_01v8 w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58  ; DCO on top, the faster input
xmerge_nr   stack_merge  gated_ref  vssa         vssa  sky130_fd_pr__nfet_01v8 w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58  ; series pair

*------------------------------------------------------------------------------
* Output driver
*------------------------------------------------------------------------------
* The P/N ratios of the two inverters were set so that rise and fall delays
* from clk_v agree within a few picoseconds into 100 fF at every corner.
xdrive1_p   merged_b     merged     vdda         vdda  sky130_fd_pr__pfet_01v8 w=3.5  l=0.15                ad=1.015  as=1.015  pd=7.58  ps=7.58  ; taper, ratio trimmed
xdrive1_n   merged_b     merged     vssa         vssa  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15                ad=0.377  as=0.377  pd=3.18  ps=3.18  ; taper, ratio trimmed
xdrive2_p   out          merged_b   vdda         vdda  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 m=4 mult=4     ad=0.725  as=0.725  pd=5.58  ps=5.58  ; 100 fF load, 10 um total
xdrive2_n   out          merged_b   vssa         vssa  sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=2 mult=2     ad=0.58   as=0.58   pd=4.58  ps=4.58  ; 100 fF load, 4 um total
.ends clk_switch
