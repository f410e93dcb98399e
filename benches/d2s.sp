* d2s_buffer testbench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

*------------------------------------------------------------------------------
* Ring stand-in
*------------------------------------------------------------------------------
* Complementary 0.8 GHz phases with 125 ps edges, each through 1 kohm into
* its 15 fF of wire and about 3 fF of TDC sampler.
.param vring_mv = 1200
.param vring    = {vring_mv / 1000}
.param period   = 1.25n
.param edge     = 125p
.csparam period = {period}
vph0      src0     0        pulse(0 {vring} 0 {edge} {edge} {period/2-edge} {period})
vph4      src4     0        pulse({vring} 0 0 {edge} {edge} {period/2-edge} {period})
vph2      src2     0        pulse(0 {vring} {period/4} {edge} {edge} {period/2-edge} {period})
vph6      src6     0        pulse({vring} 0 {period/4} {edge} {edge} {period/2-edge} {period})
rph0      src0     ph0      1k
rph4      src4     ph4      1k
rph2      src2     ph2      1k
rph6      src6     ph6      1k
cph0      ph0      0        18f
cph4      ph4      0        18f
cph2      ph2      0        18f
cph6      ph6      0        18f

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vsupply   vdda     0        {vdd}
vsense    vdda     vclkv    0
vsense2   vdda     vckv     0

*------------------------------------------------------------------------------
* Buffer into clk_switch
*------------------------------------------------------------------------------
vpin0     ph0      pin0     0
vpin4     ph4      pin4     0
xclkv     vclkv    0        pin0     pin4     clk_v    d2s_buffer
xswitch   vdda     0        clk_v    0        0        clk_out  clk_switch
cout      clk_out  0        100f

*------------------------------------------------------------------------------
* Buffer into the divider clock
*------------------------------------------------------------------------------
* About 5 fF of TSPC clock gates plus one kit flip-flop clock pin.
xckv      vckv     0        ph2      ph6      ckv      d2s_buffer
cckv      ckv      0        5f
xflop     ckv      0        0        0        vdda     vdda     flop_q   sky130_fd_sc_hd__dfxtp_1

.control
foreach mv 1000 1200 1500
  alterparam vring_mv = $mv
  reset

*------------------------------------------------------------------------------
* Eight periods after 15 ns of settling
*------------------------------------------------------------------------------
  tran 1p 25n 15n
  linearize
  let vhalf = vecmax(v(vdda)) / 2
  let duty_clkv = 100 * mean(v(clk_v) gt vhalf)
  let duty_ckv = 100 * mean(v(ckv) gt vhalf)
  echo "duty_clkv_{$mv}mv_pct = $&duty_clkv"
  echo "duty_ckv_{$mv}mv_pct = $&duty_ckv"

*------------------------------------------------------------------------------
* Delay, power and input load at the nominal swing
*------------------------------------------------------------------------------
  if $mv = 1200
    let count = length(time)
    let later = time[1, count - 1]
    let rising_in = (v(ph2)[1, count - 1] gt 0.6) * (v(ph2)[0, count - 2] le 0.6)
    let rising_out = (v(ckv)[1, count - 1] gt vhalf) * (v(ckv)[0, count - 2] le vhalf)
    let first_in = vecmin(later + 1 - rising_in)
    let first_out = vecmin(later + 1 - rising_out * (later gt first_in))
    let delay_ps = (first_out - first_in) * 1e12
    let power_uw = mean(i(vsense) * v(vdda)) * 1e6
    let phase = (time - 15n) - period * floor((time - 15n) / period)
    let rising_half = phase lt period / 2
    let cin_p_ff = mean(i(vpin0) * rising_half) * period / 1.2 * 1e15
    let cin_n_ff = mean(i(vpin4) * (1 - rising_half)) * period / 1.2 * 1e15
    echo "delay_ps = $&delay_ps"
    echo "power_uw = $&power_uw"
    echo "cin_p_ff = $&cin_p_ff"
    echo "cin_n_ff = $&cin_n_ff"
  end
end
.endc
.end
