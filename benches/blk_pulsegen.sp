* blk_pulsegen: pulse generator with its injection-pair loads
*
* ref: ideal CML stand-in for refbuf (vcc / vcc-0.3 V, 500 MHz, 20-80% edges
* of 12 ps, linear ramps of 20 ps). The wave starts at the middle of a rising
* edge, so the .op point is balanced and the mid output's coupling caps start
* at the square wave's mean.
* Loads: pls_p/pls_n and mid_p/mid_n each drive an npn13G2 pair (Nx=2) with
* an ideal 2 mA tail, collectors to 1.2 V through 50 ohm. vbi = 1.05 V.
* Figures (pulse after the ref edge at 22 ns, trim code 1000, en high):
*   width_ps        pulse width at 50% of its height (pls_p - pls_n)
*   pls_amp_mv      pulse height a side after coupling (the smaller side)
*   mid_amp_mv      mid edge's step a side after coupling (the smaller side)
*   mid_vs_centre_ps  mid rising crossing minus the pulse centre
*   vbc_max_mv      largest base-collector forward bias of the load pairs
*   ve_min_mv       lowest emitter node of the load pairs (tail headroom)
*   power_mw        vcc power of the block
* Trim sweep (codes 0..15, ref edge at 4 ns, same time in every run):
*   trim_step_ps, trim_step_min_ps, trim_step_max_ps, trim_range_ps
*   pls_move_ps     largest move of the pulse centre over the codes
* en low (code 1000): pls_off_mv, largest |pls_p - pls_n| over the cycle
* after the ref edge at 4 ns.

.param code=8 enb=1 tr0=20p
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param vh={vcc} vl={vcc-0.3} vm={vcc-0.15}

Vcc vcc 0 {vcc}
Ivcs 0 vcs dc 0.5m
Xvcs vcs vcs nvcs 0 npn13G2 Nx=1
Xrvcs nvcs 0 0 rppd w=1u l=2.075u
XCvcs vcs 0 cap_cmim w=25.8u l=25.8u
Vbi vbi 0 1.05
Ven en 0 {1.2*enb}
Vt3 trim3 0 {1.2*b3}
Vt2 trim2 0 {1.2*b2}
Vt1 trim1 0 {1.2*b1}
Vt0 trim0 0 {1.2*b0}

Vrp ref_p 0 PWL(0 {vm} {tr0/2} {vh} {1n-tr0/2} {vh} {1n+tr0/2} {vl} {2n-tr0/2} {vl} 2n {vm}) r=0
Vrn ref_n 0 PWL(0 {vm} {tr0/2} {vl} {1n-tr0/2} {vl} {1n+tr0/2} {vh} {2n-tr0/2} {vh} 2n {vm}) r=0

X1 ref_p ref_n en trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vcc 0 pulsegen

* injection-pair loads
Vosc vosc 0 1.2
XQip ipc_p pls_p ipe 0 npn13G2 Nx=2
XQin ipc_n pls_n ipe 0 npn13G2 Nx=2
Iip ipe 0 2m
Ripp vosc ipc_p 50
Ripn vosc ipc_n 50
XQmp mpc_p mid_p mpe 0 npn13G2 Nx=2
XQmn mpc_n mid_n mpe 0 npn13G2 Nx=2
Imp mpe 0 2m
Rmpp vosc mpc_p 50
Rmpn vosc mpc_n 50

.options method=trap

.control
let dmid = vector(16)
let cen = vector(16)
let k = 0
let tk = 0
let tq = 0
let wd = 0
let pa = 0
let ma = 0
let mvc = 0
let vbcm = 0
let vem = 0
let pw = 0
let poff = 0
let tstop = 0

* ---- long run, code 1000: levels and timing in the coupled steady state
alterparam code = 8
alterparam enb = 1
reset
tran 0.5p 23.2n 0 0.5p
let tk = 22e-9
let pd = v(pls_p) - v(pls_n)
let md = v(mid_p) - v(mid_n)
let tq = tk - 0.1e-9
meas tran b0 find pd at=$&tq
meas tran pk max pd from=22n to=22.2n
let hh = 0.5*(b0 + pk)
meas tran tpr when pd=$&hh rise=1 td=21.95n
meas tran tpf when pd=$&hh fall=1 td=21.95n
meas tran tm when md=0 rise=1 td=21.95n
meas tran ppb find v(pls_p) at=$&tq
meas tran ppk max v(pls_p) from=22n to=22.2n
meas tran pnb find v(pls_n) at=$&tq
meas tran pnk min v(pls_n) from=22n to=22.2n
let tq = tm - 60e-12
meas tran mp1 find v(mid_p) at=$&tq
meas tran mn1 find v(mid_n) at=$&tq
let tq = tm + 60e-12
meas tran mp2 find v(mid_p) at=$&tq
meas tran mn2 find v(mid_n) at=$&tq
let vbc1 = v(pls_p) - v(ipc_p)
let vbc2 = v(pls_n) - v(ipc_n)
let vbc3 = v(mid_p) - v(mpc_p)
let vbc4 = v(mid_n) - v(mpc_n)
meas tran vb1 max vbc1 from=21n to=23n
meas tran vb2 max vbc2 from=21n to=23n
meas tran vb3 max vbc3 from=21n to=23n
meas tran vb4 max vbc4 from=21n to=23n
meas tran ve1 min v(ipe) from=21n to=23n
meas tran ve2 min v(mpe) from=21n to=23n
meas tran icc avg i(Vcc) from=21n to=23n
meas tran vccv avg v(vcc) from=21n to=23n
let wd = tpf - tpr
let mvc = tm - 0.5*(tpr + tpf)
let pa = ppk - ppb
if pnb - pnk < pa
  let pa = pnb - pnk
end
let ma = mp2 - mp1
if mn1 - mn2 < ma
  let ma = mn1 - mn2
end
let vbcm = vb1
if vb2 > vbcm
  let vbcm = vb2
end
if vb3 > vbcm
  let vbcm = vb3
end
if vb4 > vbcm
  let vbcm = vb4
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
  meas tran b0 find pd at=3.9n
  meas tran pk max pd from=4n to=4.2n
  let hh = 0.5*(b0 + pk)
  meas tran tpr when pd=$&hh rise=1 td=3.95n
  meas tran tpf when pd=$&hh fall=1 td=3.95n
  meas tran tm when md=0 rise=1 td=3.95n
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
meas tran pdmax max pd from=4n to=6n
meas tran pdmin min pd from=4n to=6n
let poff = pdmax
if -pdmin > poff
  let poff = -pdmin
end
destroy all

let width_ps = wd*1e12
let pls_amp_mv = pa*1e3
let mid_amp_mv = ma*1e3
let mid_vs_centre_ps = mvc*1e12
let vbc_max_mv = vbcm*1e3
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
echo "width_ps = $&width_ps"
echo "pls_amp_mv = $&pls_amp_mv"
echo "mid_amp_mv = $&mid_amp_mv"
echo "mid_vs_centre_ps = $&mid_vs_centre_ps"
echo "vbc_max_mv = $&vbc_max_mv"
echo "ve_min_mv = $&ve_min_mv"
echo "power_mw = $&power_mw"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_range_ps = $&trim_range_ps"
echo "pls_move_ps = $&pls_move_ps"
echo "pls_off_mv = $&pls_off_mv"
.endc
.end
