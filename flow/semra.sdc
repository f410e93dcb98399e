#-------------------------------------------------------------------------------
# semra.sdc  timing constraints of semra_digital
#-------------------------------------------------------------------------------

#---- Clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name fdiv    -period 10.0 [get_ports fdiv]

# Only static words and a toggle cross from REF to FDIV, and nothing crosses
# back. The divider's reset is released while FDIV is stopped.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fdiv]

#---- Reset
# rst_n enters a synchroniser, so it has no timing of its own.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

#---- TDC word
# The TDC settles within 4 ns of the REF rising edge and is captured on the
# falling edge.
set tdc_inputs [get_ports {ph_q[*] cnt_a[*] cnt_b[*] early late}]
set_input_delay -clock clk_ref -max 4.0 $tdc_inputs
set_input_delay -clock clk_ref -min 0.0 $tdc_inputs

#---- Register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock clk_ref -max 5.0 $register_inputs
set_input_delay  -clock clk_ref -min 0.0 $register_inputs
set_output_delay -clock clk_ref -max 5.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {reg_rdata[*]}]

#---- Analog controls and status
set control_outputs [get_ports {band[*] fine[*] mmd_rst bias_en dco_en byp_sel lock lol cal_fail}]
set_output_delay -clock clk_ref -max 10.0 $control_outputs
set_output_delay -clock clk_ref -min 0.0  $control_outputs

#---- Divider modulus
# m must be stable at the divider 3 ns after the FDIV edge.
set_output_delay -clock fdiv -max 7.0 [get_ports {m[*]}]
set_output_delay -clock fdiv -min 0.0 [get_ports {m[*]}]
