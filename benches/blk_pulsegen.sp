* blk_pulsegen: pulse generator with its injection-pair loads
*
* ref: ideal CML stand-in for refbuf (vcc / vcc-0.3 V, 500 MHz, 20-80% edges
* of 12 ps, linear ramps of 20 ps, the same at every corner). The wave starts
* at the middle of a rising edge, so the .op point is balanced and the mid
* output's coupling caps start at the square wave's mean.
* vcs: 0.5 mA into an Nx=1 npn13G2 over 600 ohm of rppd (unchanged stand-in;
* CML swings follow the rppd sheet with it).
* vbi: Vbe of an Nx=1 npn13G2 at 0.5 mA plus 0.25 V, buffered: the bias
* block's vbb (= vbi) rule, near 1.09 V at tt.
* Loads, as in osc_array: pls_p/pls_n drive the injection pair (npn13G2 Nx=3,
* ideal 1.6 mA tail) whose collectors are core 0's bases, here held at their
* DC level vbi; mid_p/mid_n drive the replica stage (the same pair into
* 200 ohm loads on vdd).
* Figures (pulse after the ref edge at 22 ns, trim code 1000, en high):
*   width_ps        pulse width at 50% of its height (pls_p - pls_n)
*   rise_ps, fall_ps  20-80% rise and 80-20% fall of pls_p - pls_n between
*                   its rest level and its peak
*   pls_amp_mv      pulse height a side after coupling (the smaller side);
*                   pls_amp_max_mv the larger side
*   mid_amp_mv      mid edge's step a side after coupling (the smaller side);
*                   mid_amp_max_mv the larger side
*   mid_vs_centre_ps  mid rising crossing minus the pulse centre
*   rest_offset_mv  largest |pls_x - vbi| at rest (0.1 ns before the pulse)
*   rest_ripple_mv  largest |pls_p - pls_n - rest level| between pulses
*                   (22.2-23.9 ns)
*   vbc_max_mv      injection pair's largest base-collector forward bias with
*                   core 0's base at its lowest (vbi - 0.35 V): the highest
*                   pls_x minus (vbi - 0.35 V)
*   vbc_rep_mv      replica pair's largest base-collector forward bias
*   ve_min_mv       lowest emitter node of the load pairs (tail headroom)
*   power_mw        vcc power of the block
* Trim sweep (codes 0..15, ref edge at 4 ns, same time in every run):
*   trim_step_ps, trim_step_min_ps, trim_step_max_ps, trim_range_ps
*   pls_move_ps     largest move of the pulse centre over the codes
* en low (code 1000): pls_off_mv, largest |pls_p - pls_n| over the cycle
* after the ref edge at 4 ns.
* A measurement that finds nothing turns every figure into nan.

.param code=8 enb=1 tr0=20p
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param vh={vcc} vl={vcc-0.3} vm={vcc-0.15}

Vcc vcc 0 {vcc}
Ivcs 0 vcs dc 0.5m
Xvcs vcs vcs nvcs 0 npn13G2 Nx=1
Xrvcs nvcs 0 0 rppd w=1u l=2.075u
XCvcs vcs 0 cap_cmim w=25.8u l=25.8u
Ivb 0 nvb dc 0.5m
Xvb nvb nvb 0 0 npn13G2 Nx=1
Evbi vbi xvb nvb 0 1
Vvb xvb 0 0.25
Ecol col0 0 vbi 0 1
Vdd vdd 0 {vdd}
Ven en 0 {1.2*enb}
Vt3 trim3 0 {1.2*b3}
Vt2 trim2 0 {1.2*b2}
Vt1 trim1 0 {1.2*b1}
Vt0 trim0 0 {1.2*b0}

Vrp ref_p 0 PWL(0 {vm} {tr0/2} {vh} {1n-tr0/2} {vh} {1n+tr0/2} {vl} {2n-tr0/2} {vl} 2n {vm}) r=0
Vrn ref_n 0 PWL(0 {vm} {tr0/2} {vl} {1n-tr0/2} {vl} {1n+tr0/2} {vh} {2n-tr0/2} {vh} 2n {vm}) r=0

X1 ref_p ref_n en trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vcc 0 pulsegen

* injection-pair loads (osc_array: Nx=3, 1.6 mA)
XQip col0 pls_p ipe 0 npn13G2 Nx=3
XQin col0 pls_n ipe 0 npn13G2 Nx=3
Iip ipe 0 1.6m
XQmp mpc_p mid_p mpe 0 npn13G2 Nx=3
XQmn mpc_n mid_n mpe 0 npn13G2 Nx=3
Imp mpe 0 1.6m
Rmpp vdd mpc_p 200
Rmpn vdd mpc_n 200

.options method=trap

.control
let dmid = vector(16)
let cen = vector(16)
let k = 0
let tk = 0
let tq = 0
let wd = 0
let rs = 0
let fl = 0
let pa = 0
let pax = 0
let ma = 0
let mxa = 0
let mvc = 0
let rof = 0
let rrp = 0
let vbcm = 0
let vbcr = 0
let vem = 0
let pw = 0
let poff = 0
let bad = 0
let chk = 0

* ---- long run, code 1000: levels and timing in the coupled steady state
alterparam code = 8
alterparam enb = 1
reset
tran 0.5p 23.95n 0 0.5p
let tk = 22e-9
let b0 = 1e30
let pk = 1e30
let tpr = 1e30
let tpf = 1e30
let t2r = 1e30
let t8r = 1e30
let t8f = 1e30
let t2f = 1e30
let tm = 1e30
let ppb = 1e30
let ppk = 1e30
let pnb = 1e30
let pnk = 1e30
let vbiq = 1e30
let rmx = 1e30
let rmn = 1e30
let mp1 = 1e30
let mn1 = 1e30
let mp2 = 1e30
let mn2 = 1e30
let vpx = 1e30
let vnx = 1e30
let vb3 = 1e30
let vb4 = 1e30
let ve1 = 1e30
let ve2 = 1e30
let icc = 1e30
let vccv = 1e30
let pd = v(pls_p) - v(pls_n)
let md = v(mid_p) - v(mid_n)
let tq = tk - 0.1e-9
meas tran b0 find pd at=$&tq
meas tran pk max pd from=22n to=22.2n
let hh = 0.5*(b0 + pk)
let h2 = b0 + 0.2*(pk - b0)
let h8 = b0 + 0.8*(pk - b0)
meas tran tpr when pd=$&hh rise=1 td=21.95n
meas tran tpf when pd=$&hh fall=1 td=21.95n
meas tran t2r when pd=$&h2 rise=1 td=21.95n
meas tran t8r when pd=$&h8 rise=1 td=21.95n
meas tran t8f when pd=$&h8 fall=1 td=21.95n
meas tran t2f when pd=$&h2 fall=1 td=21.95n
meas tran tm when md=0 rise=1 td=21.95n
meas tran ppb find v(pls_p) at=$&tq
meas tran ppk max v(pls_p) from=22n to=22.2n
meas tran pnb find v(pls_n) at=$&tq
meas tran pnk min v(pls_n) from=22n to=22.2n
meas tran vbiq find v(vbi) at=$&tq
meas tran rmx max pd from=22.2n to=23.9n
meas tran rmn min pd from=22.2n to=23.9n
let tq = tm - 60e-12
meas tran mp1 find v(mid_p) at=$&tq
meas tran mn1 find v(mid_n) at=$&tq
let tq = tm + 60e-12
meas tran mp2 find v(mid_p) at=$&tq
meas tran mn2 find v(mid_n) at=$&tq
let vbc3 = v(mid_p) - v(mpc_p)
let vbc4 = v(mid_n) - v(mpc_n)
meas tran vpx max v(pls_p) from=21n to=23n
meas tran vnx max v(pls_n) from=21n to=23n
meas tran vb3 max vbc3 from=21n to=23n
meas tran vb4 max vbc4 from=21n to=23n
meas tran ve1 min v(ipe) from=21n to=23n
meas tran ve2 min v(mpe) from=21n to=23n
meas tran icc avg i(Vcc) from=21n to=23n
meas tran vccv avg v(vcc) from=21n to=23n
let chk = (b0 gt 1e29) + (pk gt 1e29) + (tpr gt 1e29) + (tpf gt 1e29) + (t2r gt 1e29) + (t8r gt 1e29) + (t8f gt 1e29) + (t2f gt 1e29) + (tm gt 1e29) + (ppb gt 1e29) + (ppk gt 1e29) + (pnb gt 1e29) + (pnk gt 1e29) + (vbiq gt 1e29) + (rmx gt 1e29) + (rmn gt 1e29)
let chk = chk + (mp1 gt 1e29) + (mn1 gt 1e29) + (mp2 gt 1e29) + (mn2 gt 1e29) + (vpx gt 1e29) + (vnx gt 1e29) + (vb3 gt 1e29) + (vb4 gt 1e29) + (ve1 gt 1e29) + (ve2 gt 1e29) + (icc gt 1e29) + (vccv gt 1e29)
if chk > 0
  let bad = 1
end
let wd = tpf - tpr
let rs = t8r - t2r
let fl = t2f - t8f
let mvc = tm - 0.5*(tpr + tpf)
let pa = ppk - ppb
let pax = pnb - pnk
if pnb - pnk < pa
  let pa = pnb - pnk
  let pax = ppk - ppb
end
let ma = mp2 - mp1
let mxa = mn1 - mn2
if mn1 - mn2 < ma
  let ma = mn1 - mn2
  let mxa = mp2 - mp1
end
let rof = abs(ppb - vbiq)
if abs(pnb - vbiq) > rof
  let rof = abs(pnb - vbiq)
end
let rrp = abs(rmx - b0)
if abs(rmn - b0) > rrp
  let rrp = abs(rmn - b0)
end
let vbcm = vpx
if vnx > vbcm
  let vbcm = vnx
end
let vbcm = vbcm - (vbiq - 0.35)
let vbcr = vb3
if vb4 > vbcr
  let vbcr = vb4
end
let vem = ve1
if ve2 < vem
  let vem = ve2
end
let pw = -icc*vccv*1e3
destroy all

* ---- trim sweep: the pulse after the ref edge at 4 ns, every code
let k = 0
while k < 16
  alterparam code = $&k
  reset
  tran 0.5p 4.3n 0 0.5p
  let pd = v(pls_p) - v(pls_n)
  let md = v(mid_p) - v(mid_n)
  let b0 = 1e30
  let pk = 1e30
  let tpr = 1e30
  let tpf = 1e30
  let tm = 1e30
  meas tran b0 find pd at=3.9n
  meas tran pk max pd from=4n to=4.2n
  let hh = 0.5*(b0 + pk)
  meas tran tpr when pd=$&hh rise=1 td=3.95n
  meas tran tpf when pd=$&hh fall=1 td=3.95n
  meas tran tm when md=0 rise=1 td=3.95n
  let chk = (b0 gt 1e29) + (pk gt 1e29) + (tpr gt 1e29) + (tpf gt 1e29) + (tm gt 1e29)
  if chk > 0
    let bad = 1
  end
  let cen[k] = 0.5*(tpr + tpf)
  let dmid[k] = tm - cen[k]
  destroy all
  let k = k + 1
end

* ---- en low: no pulses
alterparam code = 8
alterparam enb = 0
reset
tran 0.5p 6n 0 0.5p
let pd = v(pls_p) - v(pls_n)
let pdmax = 1e30
let pdmin = 1e30
meas tran pdmax max pd from=4n to=6n
meas tran pdmin min pd from=4n to=6n
if (pdmax gt 1e29) + (pdmin gt 1e29) > 0
  let bad = 1
end
let poff = pdmax
if -pdmin > poff
  let poff = -pdmin
end
destroy all

let width_ps = wd*1e12
let rise_ps = rs*1e12
let fall_ps = fl*1e12
let pls_amp_mv = pa*1e3
let pls_amp_max_mv = pax*1e3
let mid_amp_mv = ma*1e3
let mid_amp_max_mv = mxa*1e3
let mid_vs_centre_ps = mvc*1e12
let rest_offset_mv = rof*1e3
let rest_ripple_mv = rrp*1e3
let vbc_max_mv = vbcm*1e3
let vbc_rep_mv = vbcr*1e3
let ve_min_mv = vem*1e3
let power_mw = pw
let steps = dmid[1,15] - dmid[0,14]
let trim_step_ps = (dmid[15] - dmid[0])/15*1e12
let trim_step_min_ps = vecmin(steps)*1e12
let trim_step_max_ps = vecmax(steps)*1e12
let trim_range_ps = (dmid[15] - dmid[0])*1e12
let cmv = cen - cen[8]
let pls_move_ps = vecmax(abs(cmv))*1e12
let pls_off_mv = poff*1e3
let dmid_ps = dmid*1e12
print dmid_ps
if bad > 0
  echo "width_ps = nan"
  echo "rise_ps = nan"
  echo "fall_ps = nan"
  echo "pls_amp_mv = nan"
  echo "pls_amp_max_mv = nan"
  echo "mid_amp_mv = nan"
  echo "mid_amp_max_mv = nan"
  echo "mid_vs_centre_ps = nan"
  echo "rest_offset_mv = nan"
  echo "rest_ripple_mv = nan"
  echo "vbc_max_mv = nan"
  echo "vbc_rep_mv = nan"
  echo "ve_min_mv = nan"
  echo "power_mw = nan"
  echo "trim_step_ps = nan"
  echo "trim_step_min_ps = nan"
  echo "trim_step_max_ps = nan"
  echo "trim_range_ps = nan"
  echo "pls_move_ps = nan"
  echo "pls_off_mv = nan"
else
  echo "width_ps = $&width_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "pls_amp_mv = $&pls_amp_mv"
  echo "pls_amp_max_mv = $&pls_amp_max_mv"
  echo "mid_amp_mv = $&mid_amp_mv"
  echo "mid_amp_max_mv = $&mid_amp_max_mv"
  echo "mid_vs_centre_ps = $&mid_vs_centre_ps"
  echo "rest_offset_mv = $&rest_offset_mv"
  echo "rest_ripple_mv = $&rest_ripple_mv"
  echo "vbc_max_mv = $&vbc_max_mv"
  echo "vbc_rep_mv = $&vbc_rep_mv"
  echo "ve_min_mv = $&ve_min_mv"
  echo "power_mw = $&power_mw"
  echo "trim_step_ps = $&trim_step_ps"
  echo "trim_step_min_ps = $&trim_step_min_ps"
  echo "trim_step_max_ps = $&trim_step_max_ps"
  echo "trim_range_ps = $&trim_range_ps"
  echo "pls_move_ps = $&pls_move_ps"
  echo "pls_off_mv = $&pls_off_mv"
end
.endc
.end
