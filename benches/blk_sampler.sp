* blk_sampler: bang-bang sampler, decision instant against the data crossing
*
* d: a 14 GHz CML sine, 300 mV peak-to-peak a side about vcc-0.15 V
* (differential slope at the crossing 2*pi*14 GHz*0.3 V = 26.4 mV/ps).
* ck: CML square, 20-80% edges of 12 ps. A first rising edge at the data's
* negative (or positive) peak sets q to a full level; the second rising edge
* sits dlt after a rising (or falling) zero crossing of d, and q is read 1 ns
* after it. dlt is the clock crossing minus the data crossing.
* Figures:
*   offset_ps, offset_fall_ps  dlt where the decision flips, for a rising and
*                    a falling data crossing (bisection to 3 fs)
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
* q is loaded by 15 fF a side (a cml2cmos input).
* A measurement that finds nothing turns every figure into nan.

.param dlt=0 tzc2=1.5n s1=1
.param td=71.428571p
.param t1={0.5n - s1*td/4}
.param t2={tzc2 + dlt}
.param vh={vcc} vl={vcc-0.3}

Vcc vcc 0 {vcc}
Ivcs 0 vcs dc 0.5m
Xvcs vcs vcs nvcs 0 npn13G2 Nx=1
Xrvcs nvcs 0 0 rppd w=1u l=2.075u
XCvcs vcs 0 cap_cmim w=25.8u l=25.8u

Vdp d_p 0 SIN({vcc-0.15} 0.15 14G)
Vdn d_n 0 SIN({vcc-0.15} -0.15 14G)
Vckp ck_p 0 PWL(0 {vl} {t1-10p} {vl} {t1+10p} {vh} {t1+490p} {vh} {t1+510p} {vl}
+ {t2-10p} {vl} {t2+10p} {vh} {t2+490p} {vh} {t2+510p} {vl} 4n {vl})
Vckn ck_n 0 PWL(0 {vh} {t1-10p} {vh} {t1+10p} {vl} {t1+490p} {vl} {t1+510p} {vh}
+ {t2-10p} {vh} {t2+10p} {vl} {t2+490p} {vl} {t2+510p} {vh} 4n {vh})

X1 d_p d_n ck_p ck_n q_p q_n vcs vcc 0 sampler
Clqp q_p 0 15f
Clqn q_n 0 15f

.options method=trap

.control
* vectors made before the first run live in the const plot, seen by all runs
let dl = 0
let qv0 = 0
let prev = 0
let nflip = 0
let lo = 0
let hi = 0
let mid = 0
let slo = 0
let shi = 0
let tr = 0
let sgn = 1
let off_r = 0
let off_f = 0
let flipv = 0
let tstop = 0
let ctq = 0
let r50 = 0
let r5 = 0
let qfull = 0
let pw = 0
let k = 0
let bad = 0

* -- coarse sweep, rising data crossing: the decision must flip once
let dl = -3e-12
let k = 0
while k < 13
  alterparam dlt = $&dl
  alterparam tzc2 = 1.5e-9
  alterparam s1 = 1
  reset
  let tstop = 1.5e-9 + dl + 1.05e-9
  tran 0.5p $&tstop 0 0.5p
  let tr = 1.5e-9 + dl + 1e-9
  let qd = v(q_p) - v(q_n)
  let qv = 1e30
  meas tran qv find qd at=$&tr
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

* -- bisection for the flip, rising then falling data crossing
let sgn = 1
while sgn > -2
  if sgn > 0
    alterparam tzc2 = 1.5e-9
    alterparam s1 = 1
  else
    alterparam tzc2 = 1.535714286e-9
    alterparam s1 = -1
  end
  let lo = -6e-12
  let hi = 6e-12
  let k = 0
  while k < 12
    let mid = 0.5*(lo + hi)
    alterparam dlt = $&mid
    reset
    let tstop = 1.55e-9 + mid + 1.05e-9
    tran 0.5p $&tstop 0 0.5p
    let tr = 1.535714286e-9 + mid + 1e-9
    if sgn > 0
      let tr = 1.5e-9 + mid + 1e-9
    end
    let qd = v(q_p) - v(q_n)
    let qv = 1e30
    meas tran qv find qd at=$&tr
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
  if sgn > 0
    let off_r = 0.5*(lo + hi)
  else
    let off_f = 0.5*(lo + hi)
  end
  let sgn = sgn - 2
end

* -- full-size input: clk-to-q and power (rising crossing, dlt = +15 ps)
alterparam tzc2 = 1.5e-9
alterparam s1 = 1
alterparam dlt = 15e-12
reset
tran 0.5p 2.6n 0 0.5p
let qd = v(q_p) - v(q_n)
let tq = 1e30
let qf = 1e30
let icc = 1e30
let vccv = 1e30
meas tran tq when qd=0 rise=1 td=1.5n
meas tran qf find qd at=2.4n
meas tran icc avg i(Vcc) from=0.6n to=2.6n
meas tran vccv avg v(vcc) from=0.6n to=2.6n
if (tq gt 1e29) + (qf gt 1e29) + (icc gt 1e29) + (vccv gt 1e29) > 0
  let bad = 1
end
let ctq = tq - 1.515e-9
let qfull = qf
let pw = -icc*vccv*1e3
destroy all

* -- resolve times for 50 mV and 5 mV beyond the flip
let mid = off_r + 0.05/26.39e-3*1e-12
alterparam dlt = $&mid
reset
let tstop = 1.5e-9 + mid + 1.05e-9
tran 0.5p $&tstop 0 0.5p
let tr = 0.9*qfull
let tstop = 1.5e-9 + mid
let qd = v(q_p) - v(q_n)
let t50 = 1e30
meas tran t50 when qd=$&tr rise=1 td=$&tstop
if t50 > 1e29
  let bad = 1
end
let r50 = t50 - tstop
destroy all
let mid = off_r + 0.005/26.39e-3*1e-12
alterparam dlt = $&mid
reset
let tstop = 1.5e-9 + mid + 1.05e-9
tran 0.5p $&tstop 0 0.5p
let tr = 0.9*qfull
let tstop = 1.5e-9 + mid
let qd = v(q_p) - v(q_n)
let t5 = 1e30
meas tran t5 when qd=$&tr rise=1 td=$&tstop
if t5 > 1e29
  let bad = 1
end
let r5 = t5 - tstop
destroy all

let offset_ps = off_r*1e12
let offset_fall_ps = off_f*1e12
let flips = nflip
let clk_to_q_ps = ctq*1e12
let resolve50_ps = r50*1e12
let tau_ps = (r5 - r50)/ln(10)*1e12
* input (in time) that resolves in exactly 1 ns, on either side of the flip;
* printed as its base-10 logarithm (the window itself underflows a double)
let window_log10_ps = log10(2*(0.05/26.39e-3)) - (1000 - resolve50_ps)/tau_ps/ln(10)
let qswing_mv = qfull*1e3
let power_mw = pw
if bad > 0
  echo "offset_ps = nan"
  echo "offset_fall_ps = nan"
  echo "flips = nan"
  echo "clk_to_q_ps = nan"
  echo "resolve50_ps = nan"
  echo "tau_ps = nan"
  echo "window_log10_ps = nan"
  echo "qswing_mv = nan"
  echo "power_mw = nan"
else
  echo "offset_ps = $&offset_ps"
  echo "offset_fall_ps = $&offset_fall_ps"
  echo "flips = $&flips"
  echo "clk_to_q_ps = $&clk_to_q_ps"
  echo "resolve50_ps = $&resolve50_ps"
  echo "tau_ps = $&tau_ps"
  echo "window_log10_ps = $&window_log10_ps"
  echo "qswing_mv = $&qswing_mv"
  echo "power_mw = $&power_mw"
end
.endc
.end
