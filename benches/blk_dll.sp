blk_dll: the pulse generator's delay-locked bias from power-up, at 500, 490 and 510 MHz
* Development bench of dll (design review F21; architecture, section Blocks,
* row pulsegen).
*
* Rails: vcc and vdd ramp from 0 V to their corner values in 20 ns (t = 0 is
* the rails' start). vcs: an ideal stand-in for the bias block, Vbe of an
* npn13G2 Nx=1 at 0.5 mA (a first operating point) plus 0.3 V, ramped with
* the rails.
* ref: ideal CML stand-in for refbuf, vcc / vcc-0.3 V (the swing ramps with
* the rails), a tanh-shaped square wave (about 12 ps 20-80% at 500 MHz),
* rising crossings where the phase is a whole number of periods. The
* frequency steps at whole periods: 500 MHz for 150 periods (0-300 ns), then
* 490 MHz for 75 periods (to 453.06 ns), then 510 MHz for 75 periods (to
* 600.12 ns). No reset and no initial condition: the run starts from 0 V.
* The replica's delay of period k is the rising crossing of s13 (the 14th
* stage) after ref's k-th rising crossing, less that crossing: 14 stages.
* Figures (the 490 and 510 MHz ones carry the suffix _490 and _510):
*   lock_ns          time from the rails' start to the last period of the
*                    500 MHz part whose stage delay lies more than 1% from
*                    its settled value, plus one period
*   settle_ns_490    the same from the frequency step (490 and 510)
*   stage_ps         settled delay a stage (line delay / 14), the mean of the
*                    part's last 10 periods
*   stage_err_ps     stage_ps less T_ref/56 (T0/2: 35.714 ps at 500 MHz)
*   stage_mid_ps     a middle stage's delay, s5 to s9 over four stages, the
*                    same periods: the delay the pulse generator's stages
*                    get from the same controls (s13 carries the detector)
*   stage_mid_err_ps stage_mid_ps less T_ref/56 (500 MHz only)
*   vctl_v           the control's mean over the last 10 periods
*   vctl_ripple_mv   its peak-to-peak over the last 10 periods
*   vo_ripple_mv     the integrator's node (C_L), the same
*   power_mw         the block from vcc and vdd, last 10 periods at 500 MHz
* A measure that finds nothing makes the bench print nan for the figures and
* exit with status 1.
* Step: at most 3 ps (crossings are interpolated; a six-stage chain's delay
* read 33.70 ps at 3 ps and at 0.5 ps, slow_hot, scratch). Cost, measured
* with rusage: a 30 ns window of the first form at tt took 61 s for 15,012
* steps at 2 ps (4 ms a step); the whole run 1185-1220 s of analysis at tt
* and slow_hot (2026-12-22).

.param t1=300n t2=453.0612n t3=600.1200n tr=20n
.param f1=500e6 f2=490e6 f3=510e6 kk=40

Vcc vcc 0 PWL(0 0 {tr} {vcc})
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Ib 0 bd 0.5m
XQbd bd bd 0 0 npn13G2 Nx=1
Bvcs vcs 0 V = (v(bd) + 0.3) * min(time/{tr}, 1)
* reference phase (periods), piecewise in frequency
Bph ph 0 V = time < {t1} ? {f1}*time : (time < {t2} ? {f1*t1} + {f2}*(time - {t1}) : {f1*t1 + f2*(t2-t1)} + {f3}*(time - {t2}))
Brp ref_p 0 V = v(vcc) - 0.15*min(time/{tr}, 1)*(1 - tanh({kk}*sin(6.283185307*v(ph))))
Brn ref_n 0 V = v(vcc) - 0.15*min(time/{tr}, 1)*(1 + tanh({kk}*sin(6.283185307*v(ph))))

X1 ref_p ref_n vctl vgd vcs vdd vcc 0 dll

.options method=trap klu
.save v(ref_p) v(ref_n) v(x1.s13p) v(x1.s13n) v(x1.s5p) v(x1.s5n) v(x1.s9p) v(x1.s9n) v(vctl) v(x1.vo)
+ v(vcc) v(vdd) i(vcc) i(vdd)

.control
let bad = 0
tran 1p 600.12n 0 3p
rusage time
let r = v(ref_p) - v(ref_n)
let d13 = v(x1.s13p) - v(x1.s13n)
let d5 = v(x1.s5p) - v(x1.s5n)
let d9 = v(x1.s9p) - v(x1.s9n)
let pwr = -(v(vcc)*i(vcc) + v(vdd)*i(vdd))
* ---- per period: the ref's rising crossing and the line's delay
let np = 300
let tref = vector(300)*0
let dly = vector(300)*0
let dmid = vector(300)*0
let k = 1
while k < np
  let tw = 0
  if k < 150
    let tw = k*2e-9 - 0.3e-9
  else
    if k < 225
      let tw = 300e-9 + (k - 150)/490e6 - 0.3e-9
    else
      let tw = 453.0612e-9 + (k - 225)/510e6 - 0.3e-9
    end
  end
  let ta = 1e30
  let tb = 1e30
  let tc = 1e30
  let te = 1e30
  meas tran ta when r=0 rise=1 td=$&tw
  if ta < 1e29
    meas tran tb when d13=0 rise=1 td=$&ta
    meas tran tc when d5=0 rise=1 td=$&ta
  end
  if tc < 1e29
    meas tran te when d9=0 rise=1 td=$&tc
  end
  if (ta > 1e29) + (tb > 1e29) + (tc > 1e29) + (te > 1e29) > 0
    let bad = 1
  else
    let tref[k] = ta
    let dly[k] = tb - ta
    let dmid[k] = te - tc
  end
  let k = k + 1
end
* ---- the three parts: k in [ka, kb), the last 10 periods settled
let fq = vector(3)
let fq[0] = 500e6
let fq[1] = 490e6
let fq[2] = 510e6
let kst = vector(3)
let kst[0] = 1
let kst[1] = 150
let kst[2] = 225
let ken = vector(3)
let ken[0] = 150
let ken[1] = 225
let ken[2] = 300
let p = 0
while p < 3
  let ka = kst[p]
  let kb = ken[p]
  let sm = 0
  let smm = 0
  let k = kb - 10
  while k < kb
    let sm = sm + dly[k]
    let smm = smm + dmid[k]
    let k = k + 1
  end
  let dfin = sm/10
  let stg = dfin/14
  let serr = stg - 1/(56*fq[p])
  let smid = smm/40
  let merr = smid - 1/(56*fq[p])
  let klast = ka - 1
  let k = ka
  while k < kb
    if abs(dly[k] - dfin) > 0.01*dfin
      let klast = k
    end
    let k = k + 1
  end
  let ts = tref[klast + 1]
  if p > 0
    let ts = tref[klast + 1] - tref[ka]
  end
  let t9 = tref[kb - 10]
  let t0e = tref[kb - 1] + 1/fq[p]
  let vc = 1e30
  let vmx = 1e30
  let vmn = 1e30
  let omx = 1e30
  let omn = 1e30
  meas tran vc avg v(vctl) from=$&t9 to=$&t0e
  meas tran vmx max v(vctl) from=$&t9 to=$&t0e
  meas tran vmn min v(vctl) from=$&t9 to=$&t0e
  meas tran omx max v(x1.vo) from=$&t9 to=$&t0e
  meas tran omn min v(x1.vo) from=$&t9 to=$&t0e
  if (vc > 1e29) + (vmx > 1e29) + (vmn > 1e29) + (omx > 1e29) + (omn > 1e29) > 0
    let bad = 1
  end
  if p = 0
    let pw = 1e30
    meas tran pw avg pwr from=$&t9 to=$&t0e
    if pw > 1e29
      let bad = 1
    end
    let lock_ns = ts*1e9
    let stage_ps = stg*1e12
    let stage_err_ps = serr*1e12
    let stage_mid_ps = smid*1e12
    let stage_mid_err_ps = merr*1e12
    let vctl_v = vc
    let vctl_ripple_mv = (vmx - vmn)*1e3
    let vo_ripple_mv = (omx - omn)*1e3
    let power_mw = pw*1e3
  end
  if p = 1
    let settle_ns_490 = ts*1e9
    let stage_ps_490 = stg*1e12
    let stage_err_ps_490 = serr*1e12
    let stage_mid_ps_490 = smid*1e12
    let vctl_v_490 = vc
    let vctl_ripple_mv_490 = (vmx - vmn)*1e3
  end
  if p = 2
    let settle_ns_510 = ts*1e9
    let stage_ps_510 = stg*1e12
    let stage_err_ps_510 = serr*1e12
    let stage_mid_ps_510 = smid*1e12
    let vctl_v_510 = vc
    let vctl_ripple_mv_510 = (vmx - vmn)*1e3
  end
  let p = p + 1
end
* the delay per period, for the record (every tenth period)
let k = 10
while k < np
  let tk = tref[k]*1e9
  let dk = dly[k]*1e12
  let mk = dmid[k]*0.25e12
  echo "# period $&k at $&tk ns: line $&dk ps, a middle stage $&mk ps"
  let k = k + 10
end
if bad > 0
  echo "# a measure found nothing: figures are nan"
  let lock_ns = nan
  let stage_ps = nan
  let stage_err_ps = nan
  let stage_mid_ps = nan
  let stage_mid_err_ps = nan
  let stage_mid_ps_490 = nan
  let stage_mid_ps_510 = nan
  let vctl_v = nan
  let vctl_ripple_mv = nan
  let vo_ripple_mv = nan
  let power_mw = nan
  let settle_ns_490 = nan
  let stage_ps_490 = nan
  let stage_err_ps_490 = nan
  let vctl_v_490 = nan
  let vctl_ripple_mv_490 = nan
  let settle_ns_510 = nan
  let stage_ps_510 = nan
  let stage_err_ps_510 = nan
  let vctl_v_510 = nan
  let vctl_ripple_mv_510 = nan
end
echo "lock_ns = $&lock_ns"
echo "stage_ps = $&stage_ps"
echo "stage_err_ps = $&stage_err_ps"
echo "stage_mid_ps = $&stage_mid_ps"
echo "stage_mid_err_ps = $&stage_mid_err_ps"
echo "vctl_v = $&vctl_v"
echo "vctl_ripple_mv = $&vctl_ripple_mv"
echo "vo_ripple_mv = $&vo_ripple_mv"
echo "power_mw = $&power_mw"
echo "settle_ns_490 = $&settle_ns_490"
echo "stage_ps_490 = $&stage_ps_490"
echo "stage_err_ps_490 = $&stage_err_ps_490"
echo "stage_mid_ps_490 = $&stage_mid_ps_490"
echo "vctl_v_490 = $&vctl_v_490"
echo "vctl_ripple_mv_490 = $&vctl_ripple_mv_490"
echo "settle_ns_510 = $&settle_ns_510"
echo "stage_ps_510 = $&stage_ps_510"
echo "stage_err_ps_510 = $&stage_err_ps_510"
echo "stage_mid_ps_510 = $&stage_mid_ps_510"
echo "vctl_v_510 = $&vctl_v_510"
echo "vctl_ripple_mv_510 = $&vctl_ripple_mv_510"
if bad > 0
  quit 1
end
.endc
.end
