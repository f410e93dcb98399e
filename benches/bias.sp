* bias reference testbench

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* The second reference sits on its own supply, which stays at 0 V until
* 200 ns, so that copy starts with every node at 0 V and en already high.
vsupply   vdda     0        {vdd}
vsense    vdda     vdut     0
vramp     vddramp  0        pwl(0 0 200n 0 300n {vdd})
vsenseb   vddramp  vdutb    0

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
ven       ensource 0        pwl(0 0 100n 0 100.1n {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd})
ren       ensource en       100
renb      vddramp  enb      100

*------------------------------------------------------------------------------
* References under test
*------------------------------------------------------------------------------
xdut      vdut     0        en       pbias    nbias    bias
xdutb     vdutb    0        enb      pbiasb   nbiasb   bias

*------------------------------------------------------------------------------
* Mirror loads
*------------------------------------------------------------------------------
* 400 pbias units stand for the DCO current sources (about 4 mA) and set
* the settling time.
vload     dload    0        0.6
xpload    dload    pbias    vdda     vdda     sky130_fd_pr__pfet_01v8 w=2 l=2 m=400 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload    vdda     nbias    0        0        sky130_fd_pr__nfet_01v8 w=1 l=2 m=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
vloadb    dloadb   0        0.6
xploadb   dloadb   pbiasb   vddramp  vddramp  sky130_fd_pr__pfet_01v8 w=2 l=2 m=400 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnloadb   vddramp  nbiasb   0        0        sky130_fd_pr__nfet_01v8 w=1 l=2 m=16  ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* Unit mirror probes
*------------------------------------------------------------------------------
vp0       dp0      0        0
vp6       dp6      0        0.6
vp12      dp12     0        1.2
xp0       dp0      pbias    vdda     vdda     sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6       dp6      pbias    vdda     vdda     sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp12      dp12     pbias    vdda     vdda     sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vn5       dn5      0        0.5
vn12      dn12     0        1.15
vn18      dn18     0        {vdd}
xn5       dn5      nbias    0        0        sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn12      dn12     nbias    0        0        sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn18      dn18     nbias    0        0        sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpb       dpb      0        0.6
vnb       dnb      0        1.15
xpb       dpb      pbiasb   vddramp  vddramp  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb       dnb      nbiasb   0        0        sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
tran 1n 7u

*------------------------------------------------------------------------------
* Scaled waveforms
*------------------------------------------------------------------------------
let p_0v0 = i(vp0) * 1e6
let p_0v6 = i(vp6) * 1e6
let p_1v2 = i(vp12) * 1e6
let n_0v5 = -i(vn5) * 1e6
let n_1v15 = -i(vn12) * 1e6
let n_1v8 = -i(vn18) * 1e6
let p_ramp = i(vpb) * 1e6
let n_ramp = -i(vnb) * 1e6
let supply_na = i(vsense) * 1e9
let supply_uw = i(vsense) * v(vdda) * 1e6
let mirror_pa = (abs(i(vp6)) + abs(i(vn12))) * 1e12
let kick_mv = v(xdut.kick) * 1e3

*------------------------------------------------------------------------------
* Off since the operating point
*------------------------------------------------------------------------------
meas tran off_current_na avg supply_na from=20n to=90n
meas tran off_mirror_pa avg mirror_pa from=20n to=90n
meas tran off_kick_mv max kick_mv from=0 to=90n

*------------------------------------------------------------------------------
* On
*------------------------------------------------------------------------------
meas tran iref_ua find p_0v6 at=2.9u
meas tran ip_0v_ua find p_0v0 at=2.9u
meas tran ip_1v2_ua find p_1v2 at=2.9u
meas tran in_ua find n_1v15 at=2.9u
meas tran in_0v5_ua find n_0v5 at=2.9u
meas tran in_1v8_ua find n_1v8 at=2.9u
meas tran power_uw avg supply_uw from=2.5u to=2.9u

*------------------------------------------------------------------------------
* Off again
*------------------------------------------------------------------------------
meas tran off_repeat_na avg supply_na from=3.5u to=3.95u

*------------------------------------------------------------------------------
* Settling to 1 percent
*------------------------------------------------------------------------------
* Each figure is the last time that either unit current lies outside the
* band, counted from the enable edge or the end of the supply ramp. A
* reference that never settles reports its whole window.
let tolerance = 0.01
let first = (time gt 100n) * (time lt 2.95u)
let again = (time gt 4u) * (time lt 6.95u)
let powerup = (time gt 300n) * (time lt 6.95u)
let p_ramp_final = p_ramp[length(p_ramp) - 1]
let n_ramp_final = n_ramp[length(n_ramp) - 1]
let outside = (abs(p_0v6 - iref_ua) gt tolerance * iref_ua) + (abs(n_1v15 - in_ua) gt tolerance * in_ua)
let outside_ramp = (abs(p_ramp - p_ramp_final) gt tolerance * p_ramp_final) + (abs(n_ramp - n_ramp_final) gt tolerance * n_ramp_final)
let settle_ns = (vecmax(time * first * (outside gt 0)) - 100n) * 1e9
let settle_repeat_ns = (vecmax(time * again * (outside gt 0)) - 4u) * 1e9
let settle_powerup_ns = (vecmax(time * powerup * (outside_ramp gt 0)) - 300n) * 1e9
echo "settle_ns = $&settle_ns"
echo "settle_repeat_ns = $&settle_repeat_ns"
echo "settle_powerup_ns = $&settle_powerup_ns"
.endc
.end
