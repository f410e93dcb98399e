* clk_switch testbench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

*------------------------------------------------------------------------------
* Ring stand-in
*------------------------------------------------------------------------------
* Complementary 0.8 GHz phases at 1.2 V with 125 ps edges, each through
* 1 kohm into its 15 fF of wire and about 3 fF of TDC sampler. The two
* switch copies each get their own pair and their own d2s_buffer.
.param vring  = 1.2
.param period = 1.25n
.param edge   = 125p
.csparam period = {period}
vph0      src0     0        pulse(0 {vring} 0 {edge} {edge} {period/2-edge} {period})
vph4      src4     0        pulse({vring} 0 0 {edge} {edge} {period/2-edge} {period})
vph0b     src0b    0        pulse(0 {vring} 0 {edge} {edge} {period/2-edge} {period})
vph4b     src4b    0        pulse({vring} 0 0 {edge} {edge} {period/2-edge} {period})
rph0      src0     ph0      1k
rph4      src4     ph4      1k
rph0b     src0b    ph0b     1k
rph4b     src4b    ph4b     1k
cph0      ph0      0        18f
cph4      ph4      0        18f
cph0b     ph0b     0        18f
cph4b     ph4b     0        18f

*------------------------------------------------------------------------------
* Reference and select through kit cells
*------------------------------------------------------------------------------
vrefin    refsrc   0        pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rrefin    refsrc   refin    100
xrefbuf   refin    0        0        vdda     vdda     ref      sky130_fd_sc_hd__clkbuf_4
xsel0     0        0        0        vdda     vdda     sel0     sky130_fd_sc_hd__buf_2
xsel1     vdda     0        0        vdda     vdda     sel1     sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vsupply   vdda     0        {vdd}
vsense    vdda     vswitch  0

*------------------------------------------------------------------------------
* DCO selected
*------------------------------------------------------------------------------
xd2s      vdda     0        ph0      ph4      clk_v    d2s_buffer
xdco      vswitch  0        clk_v    ref      sel0     out      clk_switch
cout      out      0        100f

*------------------------------------------------------------------------------
* Reference selected
*------------------------------------------------------------------------------
xd2sb     vdda     0        ph0b     ph4b     clk_vb   d2s_buffer
xref      vdda     0        clk_vb   ref      sel1     outb     clk_switch
coutb     outb     0        100f

.control
tran 1p 45n
linearize
let vhalf = vecmax(v(vdda)) / 2
let count = length(time)
let later = time[1, count - 1]

*------------------------------------------------------------------------------
* Edge flags
*------------------------------------------------------------------------------
let clk_rise = (v(clk_v)[1, count - 1] gt vhalf) * (v(clk_v)[0, count - 2] le vhalf)
let clk_fall = (v(clk_v)[1, count - 1] le vhalf) * (v(clk_v)[0, count - 2] gt vhalf)
let out_rise = (v(out)[1, count - 1] gt vhalf) * (v(out)[0, count - 2] le vhalf)
let out_fall = (v(out)[1, count - 1] le vhalf) * (v(out)[0, count - 2] gt vhalf)
let ref_rise = (v(ref)[1, count - 1] gt vhalf) * (v(ref)[0, count - 2] le vhalf)
let ref_fall = (v(ref)[1, count - 1] le vhalf) * (v(ref)[0, count - 2] gt vhalf)
let outb_rise = (v(outb)[1, count - 1] gt vhalf) * (v(outb)[0, count - 2] le vhalf)
let outb_fall = (v(outb)[1, count - 1] le vhalf) * (v(outb)[0, count - 2] gt vhalf)

*------------------------------------------------------------------------------
* DCO path delays after 15 ns
*------------------------------------------------------------------------------
let clk_rise_at = vecmin(later + 1 - clk_rise * (later gt 15n))
let clk_fall_at = vecmin(later + 1 - clk_fall * (later gt 15n))
let out_rise_at = vecmin(later + 1 - out_rise * (later gt clk_rise_at))
let out_fall_at = vecmin(later + 1 - out_fall * (later gt clk_fall_at))
let dco_rise_ps = (out_rise_at - clk_rise_at) * 1e12
let dco_fall_ps = (out_fall_at - clk_fall_at) * 1e12
let dco_skew_ps = dco_rise_ps - dco_fall_ps

*------------------------------------------------------------------------------
* Reference path delays, second reference cycle
*------------------------------------------------------------------------------
let ref_rise_at = vecmin(later + 1 - ref_rise * (later gt 20n))
let ref_fall_at = vecmin(later + 1 - ref_fall * (later gt 20n))
let outb_rise_at = vecmin(later + 1 - outb_rise * (later gt ref_rise_at))
let outb_fall_at = vecmin(later + 1 - outb_fall * (later gt ref_fall_at))
let ref_rise_ps = (outb_rise_at - ref_rise_at) * 1e12
let ref_fall_ps = (outb_fall_at - ref_fall_at) * 1e12
let ref_skew_ps = ref_rise_ps - ref_fall_ps

*------------------------------------------------------------------------------
* Duty and power over eight DCO periods
*------------------------------------------------------------------------------
let window = (time ge 15n) * (time lt 15n + 8 * period)
let duty_in_pct = 100 * mean((v(clk_v) gt vhalf) * window) / mean(window)
let duty_out_pct = 100 * mean((v(out) gt vhalf) * window) / mean(window)
let duty_shift_pct = duty_out_pct - duty_in_pct
let power_uw = mean(i(vsense) * v(vdda) * window) / mean(window) * 1e6

echo "dco_rise_ps = $&dco_rise_ps"
echo "dco_fall_ps = $&dco_fall_ps"
echo "dco_skew_ps = $&dco_skew_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "ref_skew_ps = $&ref_skew_ps"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_out_pct = $&duty_out_pct"
echo "duty_shift_pct = $&duty_shift_pct"
echo "power_uw = $&power_uw"
.endc
.end
