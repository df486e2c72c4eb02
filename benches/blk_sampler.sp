* blk_sampler: bang-bang sampler, decision instant against the data crossing
*
* Stimuli as the sampler sees them in the multiplier: data and clock each
* come from a tapbuf (CML, 0.3 V a side under vcc).
* d: a 14 GHz sine, 300 mV peak-to-peak a side about vcc-0.15 V
* (differential slope at the crossing 2*pi*14 GHz*0.3 V = 26.4 mV/ps).
* ck: a 500 MHz CML square, vcc / vcc-0.3 V, 50% duty, linear edges of
* 20 ps (12 ps 20-80%); its rising edges are centred on 0, 2, 4 ... ns, and
* the deck starts at the middle of one, so the operating point holds the
* sampler's clock coupling (behind its clock stage) at the clock's mean.
* The data starts at a zero crossing at t = 0; from 0.5 ns its phase puts
* the data's opposite peak on every rising clock edge,
* which sets q to a full level; at tj = t2 - 1.5 ns (clock high, master
* holding) the phase steps so that the data crosses zero dlt before the
* clock edge at t2 = 16 ns, 8 clock periods after the start (the clock
* coupling's 2 ns time constant has settled to e^-8). q is read 0.95 ns
* after t2. dlt is the clock crossing minus the data crossing.
* rs: every input is driven through rs; 1 mohm (an ideal source) unless a
* figure says otherwise, 375 ohm for the tapbuf's output resistance.
* Figures:
*   offset_ps, offset_fall_ps  dlt where the decision flips, for a rising and
*                    a falling data crossing (bisection to 3 fs), ideal sources
*   offset_rs_ps     the same for a rising crossing with data and clock
*                    each driven through 375 ohm (the tapbuf's load resistor):
*                    any difference between the data and clock inputs'
*                    loading moves it away from offset_ps
*   flips            sign changes of the decision over dlt = -3..+3 ps in
*                    0.5 ps steps (1 means one clean flip)
*   clk_to_q_ps      clock crossing to q crossing, full-size input
*   resolve50_ps     clock crossing to q at 90% of its level, for the
*                    input 50 mV beyond the flip point (1.9 ps)
*   tau_ps           regeneration time constant, from resolve times at 50 mV
*                    and 5 mV
*   window_log10_ps  metastability window at 1 ns, as log10 of ps: the dlt
*                    span within which q is not resolved 1 ns after the edge,
*                    from tau and resolve50 (a noiseless deck resolves any
*                    input that is not exactly at the flip)
*   qswing_mv        q's differential level after a full-size decision
*   power_mw         vcc power, whole block
*   vbc_fwd_max_mv   largest base-collector forward bias of any of the 15
*                    npn over the last full-size period (14-16.95 ns, a
*                    decision included): the saturation check
*   tail_vce_min_mv  the clock stage's tail's least collector-emitter
*                    voltage, same window (the latches' tails are their
*                    clock pairs, counted in vbc_fwd_max_mv)
* q is loaded by 15 fF a side (a cml2cmos input).
* A measurement that finds nothing turns every figure into nan.

.param dlt=0 s1=1 rs=1m
.param t2=16n fd=14G
.param tq={0.25/fd} tj={t2-1.5n} tc2={t2-dlt} ad={s1*0.15}
.param vh={vcc} vl={vcc-0.3} vm={vcc-0.15}

Vcc vcc 0 {vcc}
Ivcs 0 vcs dc 0.5m
Xvcs vcs vcs nvcs 0 npn13G2 Nx=1
Xrvcs nvcs 0 0 rppd w=1u l=2.075u
XCvcs vcs 0 cap_cmim w=25.8u l=25.8u

* data: phase 0 until 0.5 ns, then the opposite peak on the clock edges,
* then the crossing at t2 - dlt
Bdp sdp 0 V = {vm} + {ad}*sin(2*pi*{fd}*(time - (time < 0.5e-9 ? 0 : (time < {tj} ? {tq} : {tc2}))))
Bdn sdn 0 V = {vm} - {ad}*sin(2*pi*{fd}*(time - (time < 0.5e-9 ? 0 : (time < {tj} ? {tq} : {tc2}))))
Vckp sckp 0 PWL(0 {vm} 10p {vh} 990p {vh} 1010p {vl} 1990p {vl} 2n {vm}) r=0
Vckn sckn 0 PWL(0 {vm} 10p {vl} 990p {vl} 1010p {vh} 1990p {vh} 2n {vm}) r=0
Rdp sdp d_p {rs}
Rdn sdn d_n {rs}
Rckp sckp ck_p {rs}
Rckn sckn ck_n {rs}

X1 d_p d_n ck_p ck_n q_p q_n vcs vcc 0 sampler
Clqp q_p 0 15f
Clqn q_n 0 15f

.options method=trap

.control
let t2v = 16e-9
let dl = 0
let qv0 = 0
let prev = 0
let nflip = 0
let lo = 0
let hi = 0
let mid = 0
let sgn = 1
let off_r = 0
let off_f = 0
let off_rs = 0
let tstop = 0
let tr = 0
let ctq = 0
let r50 = 0
let r5 = 0
let qfull = 0
let pw = 0
let k = 0
let bad = 0
let pass = 0
let vbcmax = 0
let vcemin = 0
* -- coarse sweep, rising data crossing: the decision must flip once
let dl = -3e-12
let k = 0
while k < 13
  alterparam dlt = $&dl
  alterparam s1 = 1
  alterparam rs = 1e-3
  reset
  tran 0.5p 16.96n 0 0.5p
  let qd = v(q_p) - v(q_n)
  let qv = 1e30
  meas tran qv find qd at=16.95e-9
  if qv > 1e29
    let bad = 1
  end
  let qv0 = qv
  if k > 0
    if qv0*prev < 0
      let nflip = nflip + 1
    end
  end
  let prev = qv0
  destroy all
  let dl = dl + 0.5e-12
  let k = k + 1
end

* -- bisections for the flip: rising crossing, falling crossing, rising
*    crossing through rs = 375 ohm
let pass = 0
while pass < 3
  if pass = 0
    alterparam s1 = 1
    alterparam rs = 1e-3
    let sgn = 1
  end
  if pass = 1
    alterparam s1 = -1
    alterparam rs = 1e-3
    let sgn = -1
  end
  if pass = 2
    alterparam s1 = 1
    alterparam rs = 375
    let sgn = 1
  end
  let lo = -6e-12
  let hi = 6e-12
  let k = 0
  while k < 12
    let mid = 0.5*(lo + hi)
    alterparam dlt = $&mid
    reset
    tran 0.5p 16.96n 0 0.5p
    let qd = v(q_p) - v(q_n)
    let qv = 1e30
    meas tran qv find qd at=16.95e-9
    if qv > 1e29
      let bad = 1
    end
    let qv0 = qv*sgn
    if qv0 > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  if pass = 0
    let off_r = 0.5*(lo + hi)
  end
  if pass = 1
    let off_f = 0.5*(lo + hi)
  end
  if pass = 2
    let off_rs = 0.5*(lo + hi)
  end
  let pass = pass + 1
end

* -- full-size input: clk-to-q and power (rising crossing, dlt = +15 ps)
alterparam s1 = 1
alterparam rs = 1e-3
alterparam dlt = 15e-12
reset
tran 0.5p 16.96n 0 0.5p
let qd = v(q_p) - v(q_n)
let tq = 1e30
let qf = 1e30
let icc = 1e30
let vccv = 1e30
meas tran tq when qd=0 rise=1 td=15.99n
meas tran qf find qd at=16.9n
meas tran icc avg i(Vcc) from=14n to=16n
meas tran vccv avg v(vcc) from=14n to=16n
* stress: base minus collector of every npn (block node names)
let b01 = v(ck_p) - v(x1.ckb_n)
let b02 = v(ck_n) - v(x1.ckb_p)
let b03 = v(vcs) - v(x1.ec)
let b04 = v(d_p) - v(x1.mn)
let b05 = v(d_n) - v(x1.mp)
let b06 = v(x1.mp) - v(x1.mn)
let b07 = v(x1.mn) - v(x1.mp)
let b08 = v(x1.bk_n) - v(x1.emt)
let b09 = v(x1.bk_p) - v(x1.emh)
let b10 = v(x1.mp) - v(q_n)
let b11 = v(x1.mn) - v(q_p)
let b12 = v(q_p) - v(q_n)
let b13 = v(q_n) - v(q_p)
let b14 = v(x1.bk_p) - v(x1.est)
let b15 = v(x1.bk_n) - v(x1.esh)
let bmax = b01
let bmax = (b02 gt bmax)*b02 + (b02 le bmax)*bmax
let bmax = (b03 gt bmax)*b03 + (b03 le bmax)*bmax
let bmax = (b04 gt bmax)*b04 + (b04 le bmax)*bmax
let bmax = (b05 gt bmax)*b05 + (b05 le bmax)*bmax
let bmax = (b06 gt bmax)*b06 + (b06 le bmax)*bmax
let bmax = (b07 gt bmax)*b07 + (b07 le bmax)*bmax
let bmax = (b08 gt bmax)*b08 + (b08 le bmax)*bmax
let bmax = (b09 gt bmax)*b09 + (b09 le bmax)*bmax
let bmax = (b10 gt bmax)*b10 + (b10 le bmax)*bmax
let bmax = (b11 gt bmax)*b11 + (b11 le bmax)*bmax
let bmax = (b12 gt bmax)*b12 + (b12 le bmax)*bmax
let bmax = (b13 gt bmax)*b13 + (b13 le bmax)*bmax
let bmax = (b14 gt bmax)*b14 + (b14 le bmax)*bmax
let bmax = (b15 gt bmax)*b15 + (b15 le bmax)*bmax
let cet = v(x1.ec) - v(x1.ecr)
let vbcx = 1e30
let vcex = 1e30
meas tran vbcx max bmax from=14n to=16.95n
meas tran vcex min cet from=14n to=16.95n
if (tq gt 1e29) + (qf gt 1e29) + (icc gt 1e29) + (vccv gt 1e29) + (vbcx gt 1e29) + (vcex gt 1e29) > 0
  let bad = 1
end
let vbcmax = vbcx
let vcemin = vcex
let ctq = tq - t2v
let qfull = qf
let pw = -icc*vccv*1e3
destroy all

* -- resolve times for 50 mV and 5 mV beyond the flip
let mid = off_r + 0.05/26.39e-3*1e-12
alterparam dlt = $&mid
reset
tran 0.5p 16.96n 0 0.5p
let tr = 0.9*qfull
let qd = v(q_p) - v(q_n)
let t50 = 1e30
meas tran t50 when qd=$&tr rise=1 td=15.99n
if t50 > 1e29
  let bad = 1
end
let r50 = t50 - t2v
destroy all
let mid = off_r + 0.005/26.39e-3*1e-12
alterparam dlt = $&mid
reset
tran 0.5p 16.96n 0 0.5p
let tr = 0.9*qfull
let qd = v(q_p) - v(q_n)
let t5 = 1e30
meas tran t5 when qd=$&tr rise=1 td=15.99n
if t5 > 1e29
  let bad = 1
end
let r5 = t5 - t2v
destroy all

let offset_ps = off_r*1e12
let offset_fall_ps = off_f*1e12
let offset_rs_ps = off_rs*1e12
let flips = nflip
let clk_to_q_ps = ctq*1e12
let resolve50_ps = r50*1e12
let tau_ps = (r5 - r50)/ln(10)*1e12
let window_log10_ps = log10(2*(0.05/26.39e-3)) - (1000 - resolve50_ps)/tau_ps/ln(10)
let qswing_mv = qfull*1e3
let power_mw = pw
let vbc_fwd_max_mv = vbcmax*1e3
let tail_vce_min_mv = vcemin*1e3
if bad > 0
  echo "offset_ps = nan"
  echo "offset_fall_ps = nan"
  echo "offset_rs_ps = nan"
  echo "flips = nan"
  echo "clk_to_q_ps = nan"
  echo "resolve50_ps = nan"
  echo "tau_ps = nan"
  echo "window_log10_ps = nan"
  echo "qswing_mv = nan"
  echo "power_mw = nan"
  echo "vbc_fwd_max_mv = nan"
  echo "tail_vce_min_mv = nan"
else
  echo "offset_ps = $&offset_ps"
  echo "offset_fall_ps = $&offset_fall_ps"
  echo "offset_rs_ps = $&offset_rs_ps"
  echo "flips = $&flips"
  echo "clk_to_q_ps = $&clk_to_q_ps"
  echo "resolve50_ps = $&resolve50_ps"
  echo "tau_ps = $&tau_ps"
  echo "window_log10_ps = $&window_log10_ps"
  echo "qswing_mv = $&qswing_mv"
  echo "power_mw = $&power_mw"
  echo "vbc_fwd_max_mv = $&vbc_fwd_max_mv"
  echo "tail_vce_min_mv = $&tail_vce_min_mv"
end
.endc
.end
