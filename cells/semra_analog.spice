*------------------------------------------------------------------------------
* semra_analog.spice  SEMRA analog top with logic boundary buffers
*------------------------------------------------------------------------------
* Logic-side nets carry the logic's names. Each logic output reaches its block
* through one kit buffer on vddd, and each block output that the logic reads
* drives one kit buffer input. vdda feeds the analog blocks alone, so its
* current is the IP's analog power.

.subckt semra_analog vdda vssa vddd ref_in clk_out band0 band1 band2
+ band3 band4 band5 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 m0 m1 m2
+ m3 m4 mmd_rst bias_en dco_en byp_sel ref_q fdiv_q
+ phq0_q phq1_q phq2_q phq3_q phq4_q phq5_q phq6_q phq7_q
+ cnta0_q cnta1_q cnta2_q cntb0_q cntb1_q cntb2_q early_q late_q

*---- reference input
xrefbuf ref_in vssa vssa vddd vddd ref sky130_fd_sc_hd__clkbuf_4
xrefq   ref    vssa vssa vddd vddd ref_q sky130_fd_sc_hd__buf_2

*---- logic outputs into the blocks
xb_band0    band0    vssa vssa vddd vddd band0_a sky130_fd_sc_hd__buf_2
xb_band1    band1    vssa vssa vddd vddd band1_a sky130_fd_sc_hd__buf_2
xb_band2    band2    vssa vssa vddd vddd band2_a sky130_fd_sc_hd__buf_2
xb_band3    band3    vssa vssa vddd vddd band3_a sky130_fd_sc_hd__buf_2
xb_band4    band4    vssa vssa vddd vddd band4_a sky130_fd_sc_hd__buf_2
xb_band5    band5    vssa vssa vddd vddd band5_a sky130_fd_sc_hd__buf_2
xb_fine0    fine0    vssa vssa vddd vddd fine0_a sky130_fd_sc_hd__buf_2
xb_fine1    fine1    vssa vssa vddd vddd fine1_a sky130_fd_sc_hd__buf_2
xb_fine2    fine2    vssa vssa vddd vddd fine2_a sky130_fd_sc_hd__buf_2
xb_fine3    fine3    vssa vssa vddd vddd fine3_a sky130_fd_sc_hd__buf_2
xb_fine4    fine4    vssa vssa vddd vddd fine4_a sky130_fd_sc_hd__buf_2
xb_fine5    fine5    vssa vssa vddd vddd fine5_a sky130_fd_sc_hd__buf_2
xb_fine6    fine6    vssa vssa vddd vddd fine6_a sky130_fd_sc_hd__buf_2
xb_fine7    fine7    vssa vssa vddd vddd fine7_a sky130_fd_sc_hd__buf_2
xb_fine8    fine8    vssa vssa vddd vddd fine8_a sky130_fd_sc_hd__buf_2
xb_fine9    fine9    vssa vssa vddd vddd fine9_a sky130_fd_sc_hd__buf_2
xb_m0       m0       vssa vssa vddd vddd m0_a sky130_fd_sc_hd__buf_2
xb_m1       m1       vssa vssa vddd vddd m1_a sky130_fd_sc_hd__buf_2
xb_m2       m2       vssa vssa vddd vddd m2_a sky130_fd_sc_hd__buf_2
xb_m3       m3       vssa vssa vddd vddd m3_a sky130_fd_sc_hd__buf_2
xb_m4       m4       vssa vssa vddd vddd m4_a sky130_fd_sc_hd__buf_2
xb_mmd_rst  mmd_rst  vssa vssa vddd vddd mmd_rst_a sky130_fd_sc_hd__buf_2
xb_bias_en  bias_en  vssa vssa vddd vddd bias_en_a sky130_fd_sc_hd__buf_2
xb_dco_en   dco_en   vssa vssa vddd vddd dco_en_a sky130_fd_sc_hd__buf_2
xb_byp_sel  byp_sel  vssa vssa vddd vddd byp_sel_a sky130_fd_sc_hd__buf_2

*---- block outputs into the logic
xq_fdiv   fdiv   vssa vssa vddd vddd fdiv_q sky130_fd_sc_hd__buf_2
xq_phq0   phq0   vssa vssa vddd vddd phq0_q sky130_fd_sc_hd__buf_2
xq_phq1   phq1   vssa vssa vddd vddd phq1_q sky130_fd_sc_hd__buf_2
xq_phq2   phq2   vssa vssa vddd vddd phq2_q sky130_fd_sc_hd__buf_2
xq_phq3   phq3   vssa vssa vddd vddd phq3_q sky130_fd_sc_hd__buf_2
xq_phq4   phq4   vssa vssa vddd vddd phq4_q sky130_fd_sc_hd__buf_2
xq_phq5   phq5   vssa vssa vddd vddd phq5_q sky130_fd_sc_hd__buf_2
xq_phq6   phq6   vssa vssa vddd vddd phq6_q sky130_fd_sc_hd__buf_2
xq_phq7   phq7   vssa vssa vddd vddd phq7_q sky130_fd_sc_hd__buf_2
xq_cnta0  cnta0  vssa vssa vddd vddd cnta0_q sky130_fd_sc_hd__buf_2
xq_cnta1  cnta1  vssa vssa vddd vddd cnta1_q sky130_fd_sc_hd__buf_2
xq_cnta2  cnta2  vssa vssa vddd vddd cnta2_q sky130_fd_sc_hd__buf_2
xq_cntb0  cntb0  vssa vssa vddd vddd cntb0_q sky130_fd_sc_hd__buf_2
xq_cntb1  cntb1  vssa vssa vddd vddd cntb1_q sky130_fd_sc_hd__buf_2
xq_cntb2  cntb2  vssa vssa vddd vddd cntb2_q sky130_fd_sc_hd__buf_2
xq_early  early  vssa vssa vddd vddd early_q sky130_fd_sc_hd__buf_2
xq_late   late   vssa vssa vddd vddd late_q sky130_fd_sc_hd__buf_2

*---- blocks
xbias  vdda vssa bias_en_a pbias nbias bias
xdco   vdda vssa pbias dco_en_a band0_a band1_a band2_a band3_a band4_a band5_a
+ fine0_a fine1_a fine2_a fine3_a fine4_a fine5_a fine6_a fine7_a fine8_a fine9_a
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dco
xd2s_out   vdda vssa ph0 ph4 clk_v   d2s_buffer
xd2s_ckv   vdda vssa ph2 ph6 ckv     d2s_buffer
xd2s_dum1  vdda vssa ph1 ph5 dummy1  d2s_buffer
xd2s_dum3  vdda vssa ph3 ph7 dummy3  d2s_buffer
xtdc   vdda vssa ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref fdiv
+ phq0 phq1 phq2 phq3 phq4 phq5 phq6 phq7 cnta0 cnta1 cnta2 cntb0 cntb1 cntb2 early late tdc
xmmd   vdda vssa ckv m0_a m1_a m2_a m3_a m4_a mmd_rst_a fdiv mmd
xswitch vdda vssa clk_v ref byp_sel_a clk_out clk_switch

*---- dummy d2s loads
* The dummies' outputs see the load of the real clk_v net so that their
* inputs, and so every ring phase, are loaded alike.
xdum1_load dummy1 vssa vssa vdda vdda dummy1_x sky130_fd_sc_hd__inv_2
xdum3_load dummy3 vssa vssa vdda vdda dummy3_x sky130_fd_sc_hd__inv_2
.ends semra_analog
