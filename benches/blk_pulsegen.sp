blk_pulsegen: the one injection pulse generator with the loads the whole multiplier puts on it
* Development bench of pulsegen (design review F2, F3, F7, F8, F17, F18, F20,
* F25; architecture, section Blocks, row pulsegen, and section Oscillator).
*
* ref: ideal CML stand-in for refbuf (vcc / vcc-0.3 V, 500 MHz, linear
* ramps of 20 ps, 12 ps 20-80%), rising crossings at t = 2k ns. The wave
* starts at its mean (a balanced operating point). refc: the top's ref500
* stand-in, 1.2 V CMOS, rising 230 ps after each ref rising crossing and
* falling 1 ns later (30 ps edges).
* Bias stand-ins: a first operating point gives Vbe of an npn13G2 Nx=1 at
* 0.5 mA (vcs = Vbe + 0.3 V, vbb = vbi = Vbe + 0.15 V) and a dc sweep the
* gate voltage vtn at which a w=4u l=0.26u nMOS carries 0.25 mA with its
* drain at 0.175 V (the bias block's vtn reference); all are ideal sources.
* Loads, as osc_array puts them (F20: a pair on every core): each pls<k>
* pair drives core k's injection pair (npn13G2 Nx=2, an 11-unit nMOS tail on
* vtn, w=44u l=0.26u ng=11, 2.75 mA) with its neutralisation capacitors
* (cap_cmim w=1.6u l=1.6u from each collector to the other base), collectors
* held at vbb (the core's bases at DC); mid_p/mid_n drive the replica stage
* (the same pair and tail into rppd loads on vdd_osc, an own source: w=2.5u
* l=1.10u, about 114 ohm of body and 28 of heads, about 142 ohm, 0.39 V at
* 2.75 mA).
*
* One transient, 30.5 ns, periods k = 0..15 (the ref edge at 2k ns). The
* trim code changes 1 ns before an edge (between pulses): code 64 in
* periods 0-3 and 11, then 0, 1, 15, 16, 31, 32, 63 in periods 4-10, and
* 127 in period 12. inj_skip rises at 10.6 ns (0.6 ns after an edge, as a
* level launched by CLK125) and stays high for four periods (to 18.6 ns).
* inj_en rests low for the operating point (as the logic holds it in reset)
* and rises at 0.3 ns, so period 0 carries no pulse and period 1 the first.
* inj_en falls at 25 ns and rises again at 26.7 ns, each 1 ns before or
* 0.7 ns after an edge (as a level from the logic): the pulse generator
* retimes it on refc's falling edge, so period 13 carries no pulse and
* period 14 the first whole one again.
* Output k's pulse is pls<k>p - pls<k>n; its centre is the mean of its
* crossings of half its height (rest to peak).
* Figures:
*   pulse_width_ps   width of output 0's pulse at half its height, period 11
*   width_min_ps     narrowest of the four outputs' widths, period 11
*   width_max_ps     widest of them
*   stagger_ps_1     centre of output 1 less that of output 0, period 11
*   stagger_ps_2     output 2 less output 1
*   stagger_ps_3     output 3 less output 2
*   stagger_err_ps   largest |stagger_ps_k - T0/8| (T0/8 = 8.93 ps at 14 GHz)
*   mid_err_ps       mid's rising crossing minus output 0's centre, period 11
*   trim_range_lo_ps mid shift at code 0 against code 64 (mean of periods
*                    3 and 11)
*   trim_range_hi_ps mid shift at code 127 against code 64
*   trim_step_max_ps largest mid step of the pairs 0/1, 15/16, 31/32, 63/64
*   trim_step_min_ps smallest of those steps (negative: not monotonic)
*   pls_move_ps      largest move of any output's centre over the trim codes
*                    (periods 4-12 against period 11)
*   skip_dropped     periods among 4-12 in which any output misses its pulse
*                    (the skip is the only cause there)
*   skip_first       1 when the only such period is period 6, the first after
*                    inj_skip rose, and all four outputs miss it, else 0
*   en_off_leak_mv   largest |pls<k>p - pls<k>n| move of any output from its
*                    level before the edge, within 0.3 ns of it, period 13
*                    (inj_en low)
*   glitch_mv        largest move of any output from its level before the
*                    period's edge, between pulses (0.45-1.95 ns after each
*                    edge, periods 1-15): what the trim's steps, inj_skip's
*                    and inj_en's changes leave on the pulse lines, where a
*                    kick would land at no zero-kick point
*   en_restart       1 when every output's pulse of period 14, the first
*                    after inj_en rose, is at least 95% of its period-11
*                    height, else 0
*   pls_amp_mv       height of output 0's pulse from rest to peak, period 11
*   rest_mv          pls0n - pls0p at rest (period 11, before the pulse)
*   rest_vs_vbi_mv   pls0n at rest minus vbi
*   high_vs_vbi_mv   the pulse's high level against vbi (F25): for each
*                    output the p side's peak in period 11 less vbi; the
*                    signed value of the largest magnitude of the four
*   power_mw         vcc and vdd power of the block, period 11
* A measure that finds nothing turns every figure into nan and the bench
* exits with status 1.

.param vh={vcc} vl={vcc-0.3} vm={vcc-0.15} vd={vdd}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vdo vdd_osc 0 {vdd}
* ---- stand-ins (values set in .control)
Ib 0 bd 0.5m
XQbd bd bd 0 0 npn13G2 Nx=1
Vdr dr 0 0.175
Vgr gr 0 0.8
XMr dr gr 0 0 sg13_lv_nmos w=4u l=0.26u
Vvcs vcs 0 1.14
Vvbi vbi 0 0.99
Vvbb vbb 0 0.99
Vvtn vtn 0 0.8

* ---- trim code per period (1 ns before the edges), bits 6..0
Vt6 trim6 0 PWL(0 {vd} 7n {vd} 7.02n 0 21n 0 21.02n {vd})
Vt5 trim5 0 PWL(0 0 17n 0 17.02n {vd} 21n {vd} 21.02n 0 23n 0 23.02n {vd})
Vt4 trim4 0 PWL(0 0 13n 0 13.02n {vd} 17n {vd} 17.02n 0 19n 0 19.02n {vd} 21n {vd} 21.02n 0 23n 0 23.02n {vd})
Vt3 trim3 0 PWL(0 0 11n 0 11.02n {vd} 13n {vd} 13.02n 0 15n 0 15.02n {vd} 17n {vd} 17.02n 0 19n 0 19.02n {vd} 21n {vd} 21.02n 0 23n 0 23.02n {vd})
Vt2 trim2 0 PWL(0 0 11n 0 11.02n {vd} 13n {vd} 13.02n 0 15n 0 15.02n {vd} 17n {vd} 17.02n 0 19n 0 19.02n {vd} 21n {vd} 21.02n 0 23n 0 23.02n {vd})
Vt1 trim1 0 PWL(0 0 11n 0 11.02n {vd} 13n {vd} 13.02n 0 15n 0 15.02n {vd} 17n {vd} 17.02n 0 19n 0 19.02n {vd} 21n {vd} 21.02n 0 23n 0 23.02n {vd})
Vt0 trim0 0 PWL(0 0 9n 0 9.02n {vd} 13n {vd} 13.02n 0 15n 0 15.02n {vd} 17n {vd} 17.02n 0 19n 0 19.02n {vd} 21n {vd} 21.02n 0 23n 0 23.02n {vd})
* codes: 0-7n 64, 7-9n 0, 9-11n 1, 11-13n 15, 13-15n 16, 15-17n 31, 17-19n 32,
* 19-21n 63, 21-23n 64, 23n- 127
Ven inj_en 0 PWL(0 0 0.3n 0 0.35n {vd} 25n {vd} 25.05n 0 26.7n 0 26.75n {vd})
Vsk inj_skip 0 PWL(0 0 10.6n 0 10.65n {vd} 18.6n {vd} 18.65n 0)
Vrp ref_p 0 PWL(0 {vm} 10p {vh} 990p {vh} 1010p {vl} 1990p {vl} 2n {vm}) r=0
Vrn ref_n 0 PWL(0 {vm} 10p {vl} 990p {vl} 1010p {vh} 1990p {vh} 2n {vm}) r=0
Vrc refc 0 PWL(0 0 215p 0 245p {vd} 1215p {vd} 1245p 0 2n 0) r=0

X1 ref_p ref_n refc inj_en inj_skip trim6 trim5 trim4 trim3 trim2 trim1 trim0 pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n
+ mid_p mid_n vbi vcs vdd vcc 0 pulsegen

* ---- loads (osc_array's injection section, F20): one pair on every core
XQi0p vbb pls0p ie0 0 npn13G2 Nx=2
XQi0n vbb pls0n ie0 0 npn13G2 Nx=2
XMi0 ie0 vtn 0 0 sg13_lv_nmos w=44u l=0.26u ng=11
XCi0p vbb pls0n cap_cmim w=1.6u l=1.6u
XCi0n vbb pls0p cap_cmim w=1.6u l=1.6u
XQi1p vbb pls1p ie1 0 npn13G2 Nx=2
XQi1n vbb pls1n ie1 0 npn13G2 Nx=2
XMi1 ie1 vtn 0 0 sg13_lv_nmos w=44u l=0.26u ng=11
XCi1p vbb pls1n cap_cmim w=1.6u l=1.6u
XCi1n vbb pls1p cap_cmim w=1.6u l=1.6u
XQi2p vbb pls2p ie2 0 npn13G2 Nx=2
XQi2n vbb pls2n ie2 0 npn13G2 Nx=2
XMi2 ie2 vtn 0 0 sg13_lv_nmos w=44u l=0.26u ng=11
XCi2p vbb pls2n cap_cmim w=1.6u l=1.6u
XCi2n vbb pls2p cap_cmim w=1.6u l=1.6u
XQi3p vbb pls3p ie3 0 npn13G2 Nx=2
XQi3n vbb pls3n ie3 0 npn13G2 Nx=2
XMi3 ie3 vtn 0 0 sg13_lv_nmos w=44u l=0.26u ng=11
XCi3p vbb pls3n cap_cmim w=1.6u l=1.6u
XCi3n vbb pls3p cap_cmim w=1.6u l=1.6u
* ---- the replica stage on mid
XQmp rkn mid_p mpe 0 npn13G2 Nx=2
XQmn rkp mid_n mpe 0 npn13G2 Nx=2
XMmp mpe vtn 0 0 sg13_lv_nmos w=44u l=0.26u ng=11
XCmp rkn mid_n cap_cmim w=1.6u l=1.6u
XCmn rkp mid_p cap_cmim w=1.6u l=1.6u
XRrp vdd_osc rkp 0 rppd w=2.5u l=1.10u
XRrn vdd_osc rkn 0 rppd w=2.5u l=1.10u

.options method=trap klu
.save v(pls0p) v(pls0n) v(pls1p) v(pls1n) v(pls2p) v(pls2n) v(pls3p) v(pls3n) v(mid_p) v(mid_n)
+ v(vbi) v(vcc) v(vdd) i(vcc) i(vdd) v(bd) i(vdr)

.control
let bad = 0
* ---- stand-ins
op
let vbe = v(bd)
let vcsv = vbe + 0.3
let vbiv = vbe + 0.15
set s_vbe = "$&vbe"
set s_vcs = "$&vcsv"
set s_vbi = "$&vbiv"
alter vvcs = $s_vcs
alter vvbi = $s_vbi
alter vvbb = $s_vbi
dc vgr 0.5 1.1 0.002
let idr = -i(vdr)
let vtng = 1e30
meas dc vtng when idr=0.25e-3
if vtng > 1e29
  let bad = 1
  let vtng = 0.8
end
alter vvtn = $&vtng
echo "# stand-ins: Vbe $s_vbe V, vcs $s_vcs V, vbi = vbb $s_vbi V, vtn $&vtng V"
destroy all

tran 0.25p 30.5n 0 0.25p
rusage time
let pd0 = v(pls0p) - v(pls0n)
let pd1 = v(pls1p) - v(pls1n)
let pd2 = v(pls2p) - v(pls2n)
let pd3 = v(pls3p) - v(pls3n)
let md = v(mid_p) - v(mid_n)
let tq = 8.92857e-12

* ---- mid's crossing per period
let npr = 16
let tmk = vector(16)*0
let k = 0
while k < npr
  let t0 = k*2e-9
  let tw = t0 - 0.05e-9
  if k = 0
    let tw = 0.01e-9
  end
  let m0 = 1e30
  meas tran m0 when md=0 rise=1 td=$&tw
  if m0 > 1e29
    let bad = 1
  end
  let tmk[k] = m0 - t0
  let k = k + 1
end

* ---- per output j and period k (index 15j + k): base, peak, centre, width
let pk = vector(64)*0
let base = vector(64)*0
let cen = vector(64)*0
let wdt = vector(64)*0
let present = vector(64)*0
let ampj = vector(4)*0
let hij = vector(4)*0
let leak = 0
let glt = 0
let rst = 1
let vbq = 1e30
meas tran vbq find v(vbi) at=21.95n
if vbq > 1e29
  let bad = 1
  let vbq = 0
end
let j = 0
while j < 4
  if j = 0
    let pd = pd0
    let ps = v(pls0p)
  end
  if j = 1
    let pd = pd1
    let ps = v(pls1p)
  end
  if j = 2
    let pd = pd2
    let ps = v(pls2p)
  end
  if j = 3
    let pd = pd3
    let ps = v(pls3p)
  end
  let k = 0
  while k < npr
    let t0 = k*2e-9
    let tb = t0 - 0.05e-9
    let te = t0 + 0.3e-9
    if k = 0
      let tb = 0.01e-9
    end
    let b0 = 1e30
    let p0 = 1e30
    meas tran b0 find pd at=$&tb
    meas tran p0 max pd from=$&t0 to=$&te
    if (b0 > 1e29) + (p0 > 1e29) > 0
      let bad = 1
    end
    let ix = 16*j + k
    let base[ix] = b0
    let pk[ix] = p0
    let k = k + 1
  end
  * reference height: period 11
  let i11 = 16*j + 11
  let amp = pk[i11] - base[i11]
  let ampj[j] = amp
  * centre and width in the periods that carry a pulse
  let k = 1
  while k < npr
    let t0 = k*2e-9
    let tw = t0 - 0.05e-9
    let ix = 16*j + k
    let present[ix] = 0
    if pk[ix] - base[ix] > 0.5*amp
      let present[ix] = 1
      let hh = 0.5*(pk[ix] + base[ix])
      let r0 = 1e30
      let f0 = 1e30
      meas tran r0 when pd=$&hh rise=1 td=$&tw
      meas tran f0 when pd=$&hh fall=1 td=$&tw
      if (r0 > 1e29) + (f0 > 1e29) > 0
        let bad = 1
      end
      let cen[ix] = 0.5*(r0 + f0) - t0
      let wdt[ix] = f0 - r0
    end
    let k = k + 1
  end
  if present[i11] < 1
    let bad = 1
  end
  * the pulse's high level: the p side's peak in period 11
  let hp = 1e30
  meas tran hp max ps from=22n to=22.3n
  if hp > 1e29
    let bad = 1
  end
  let hij[j] = hp - vbq
  * inj_en low: period 13, the largest move of pd from its level just
  * before the edge within 0.3 ns after it
  let k = 13
  while k < 14
    let t0 = k*2e-9
    let te = t0 + 0.3e-9
    let lk1 = 1e30
    let lk2 = 1e30
    meas tran lk1 max pd from=$&t0 to=$&te
    meas tran lk2 min pd from=$&t0 to=$&te
    if (lk1 > 1e29) + (lk2 > 1e29) > 0
      let bad = 1
    end
    let ix = 16*j + k
    if abs(lk1 - base[ix]) > leak
      let leak = abs(lk1 - base[ix])
    end
    if abs(lk2 - base[ix]) > leak
      let leak = abs(lk2 - base[ix])
    end
    let k = k + 1
  end
  * between pulses (0.45-1.95 ns after each edge, periods 1-15: the trim
  * steps, inj_skip's rise and fall, inj_en's fall and rise), the largest
  * move of pd from its level before the period's edge
  let k = 1
  while k < npr
    let ta = k*2e-9 + 0.45e-9
    let tz = k*2e-9 + 1.95e-9
    let g1 = 1e30
    let g2 = 1e30
    meas tran g1 max pd from=$&ta to=$&tz
    meas tran g2 min pd from=$&ta to=$&tz
    if (g1 > 1e29) + (g2 > 1e29) > 0
      let bad = 1
    end
    let ix = 16*j + k
    if abs(g1 - base[ix]) > glt
      let glt = abs(g1 - base[ix])
    end
    if abs(g2 - base[ix]) > glt
      let glt = abs(g2 - base[ix])
    end
    let k = k + 1
  end
  * inj_en back: the pulse of period 14, the first after its rise, whole
  let i14 = 16*j + 14
  if pk[i14] - base[i14] < 0.95*amp
    let rst = 0
  end
  let j = j + 1
end

* ---- widths, stagger and high level over the four outputs (period 11)
let wid = wdt[11]
let wmin = wdt[11]
let wmax = wdt[11]
let hwst = hij[0]
let serr = 0
let stg = vector(4)*0
let j = 1
while j < 4
  let i11 = 16*j + 11
  let i10 = i11 - 16
  let wj = wdt[i11]
  if wj < wmin
    let wmin = wj
  end
  if wj > wmax
    let wmax = wj
  end
  let stg[j] = cen[i11] - cen[i10]
  if abs(stg[j] - tq) > serr
    let serr = abs(stg[j] - tq)
  end
  if abs(hij[j]) > abs(hwst)
    let hwst = hij[j]
  end
  let j = j + 1
end

* ---- mid against output 0, and the trim
let merr = tmk[11] - cen[11]
let t64 = 0.5*(tmk[3] + tmk[11])
let rlo = tmk[4] - t64
let rhi = tmk[12] - t64
let st1 = tmk[5] - tmk[4]
let st2 = tmk[7] - tmk[6]
let st3 = tmk[9] - tmk[8]
let st4 = tmk[11] - tmk[10]
let stmax = st1
let stmin = st1
if st2 > stmax
  let stmax = st2
end
if st3 > stmax
  let stmax = st3
end
if st4 > stmax
  let stmax = st4
end
if st2 < stmin
  let stmin = st2
end
if st3 < stmin
  let stmin = st3
end
if st4 < stmin
  let stmin = st4
end
* the pulses must not move with the code (periods 4-12 that carry a pulse)
let mv = 0
let j = 0
while j < 4
  let i11 = 16*j + 11
  let c64 = cen[i11]
  let k = 4
  while k < 13
    let ix = 16*j + k
    if present[ix] > 0
      let dd = abs(cen[ix] - c64)
      if dd > mv
        let mv = dd
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
* skip: periods 4-12 in which any output misses its pulse; the first after
* inj_skip rose is period 6, and all four outputs must miss it
let drop = 0
let first = 0
let miss6 = 0
let k = 4
while k < 13
  let nm = 0
  let j = 0
  while j < 4
    let ix = 16*j + k
    if present[ix] < 1
      let nm = nm + 1
    end
    let j = j + 1
  end
  if nm > 0
    let drop = drop + 1
  end
  if k = 6
    let miss6 = nm
  end
  let k = k + 1
end
if drop = 1
  if miss6 = 4
    let first = 1
  end
end
* rest levels and power, period 11
let vpn = 1e30
let vpp = 1e30
let icc = 1e30
let idd = 1e30
let mph = 1e30
let mnh = 1e30
meas tran vpn find v(pls0n) at=21.95n
meas tran vpp find v(pls0p) at=21.95n
meas tran icc avg i(vcc) from=22n to=24n
meas tran idd avg i(vdd) from=22n to=24n
meas tran mph max v(mid_p) from=22n to=24n
meas tran mnh max v(mid_n) from=22n to=24n
if (vpn > 1e29) + (vpp > 1e29) + (icc > 1e29) + (idd > 1e29) + (mph > 1e29) + (mnh > 1e29) > 0
  let bad = 1
end
let pw = (-icc*v(vcc)[0] - idd*v(vdd)[0])*1e3

let pulse_width_ps = wid*1e12
let width_min_ps = wmin*1e12
let width_max_ps = wmax*1e12
let stagger_ps_1 = stg[1]*1e12
let stagger_ps_2 = stg[2]*1e12
let stagger_ps_3 = stg[3]*1e12
let stagger_err_ps = serr*1e12
let mid_err_ps = merr*1e12
let trim_range_lo_ps = rlo*1e12
let trim_range_hi_ps = rhi*1e12
let trim_step_max_ps = stmax*1e12
let trim_step_min_ps = stmin*1e12
let pls_move_ps = mv*1e12
let skip_dropped = drop
let skip_first = first
let en_off_leak_mv = leak*1e3
let glitch_mv = glt*1e3
let en_restart = rst
let pls_amp_mv = ampj[0]*1e3
let rest_mv = (vpn - vpp)*1e3
let rest_vs_vbi_mv = (vpn - vbq)*1e3
let high_vs_vbi_mv = hwst*1e3
let power_mw = pw
let k = 0
while k < npr
  let a1 = tmk[k]*1e12
  let c0 = cen[k]*1e12
  let i1 = 16 + k
  let i2 = 32 + k
  let i3 = 48 + k
  let c1 = cen[i1]*1e12
  let c2 = cen[i2]*1e12
  let c3 = cen[i3]*1e12
  let n0 = present[k] + present[i1] + present[i2] + present[i3]
  let h0 = (pk[k] - base[k])*1e3
  echo "# period $&k: mid $&a1 ps; centres $&c0 $&c1 $&c2 $&c3 ps; outputs present $&n0; output 0 height $&h0 mV"
  let k = k + 1
end
let j = 0
while j < 4
  let i11 = 16*j + 11
  let a1 = wdt[i11]*1e12
  let a2 = ampj[j]*1e3
  let a3 = hij[j]*1e3
  let a4 = base[i11]*1e3
  echo "# output $&j, period 11: width $&a1 ps, height $&a2 mV, rest $&a4 mV, p side's peak less vbi $&a3 mV"
  let j = j + 1
end
let a1 = (mph - vbq)*1e3
let a2 = (mnh - vbq)*1e3
echo "# mid's high levels less vbi, period 11: mid_p $&a1 mV, mid_n $&a2 mV"
if bad > 0
  echo "pulse_width_ps = nan"
  echo "width_min_ps = nan"
  echo "width_max_ps = nan"
  echo "stagger_ps_1 = nan"
  echo "stagger_ps_2 = nan"
  echo "stagger_ps_3 = nan"
  echo "stagger_err_ps = nan"
  echo "mid_err_ps = nan"
  echo "trim_range_lo_ps = nan"
  echo "trim_range_hi_ps = nan"
  echo "trim_step_max_ps = nan"
  echo "trim_step_min_ps = nan"
  echo "pls_move_ps = nan"
  echo "skip_dropped = nan"
  echo "skip_first = nan"
  echo "en_off_leak_mv = nan"
  echo "glitch_mv = nan"
  echo "en_restart = nan"
  echo "pls_amp_mv = nan"
  echo "rest_mv = nan"
  echo "rest_vs_vbi_mv = nan"
  echo "high_vs_vbi_mv = nan"
  echo "power_mw = nan"
  quit 1
end
echo "pulse_width_ps = $&pulse_width_ps"
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"
echo "stagger_ps_1 = $&stagger_ps_1"
echo "stagger_ps_2 = $&stagger_ps_2"
echo "stagger_ps_3 = $&stagger_ps_3"
echo "stagger_err_ps = $&stagger_err_ps"
echo "mid_err_ps = $&mid_err_ps"
echo "trim_range_lo_ps = $&trim_range_lo_ps"
echo "trim_range_hi_ps = $&trim_range_hi_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "pls_move_ps = $&pls_move_ps"
echo "skip_dropped = $&skip_dropped"
echo "skip_first = $&skip_first"
echo "en_off_leak_mv = $&en_off_leak_mv"
echo "glitch_mv = $&glitch_mv"
echo "en_restart = $&en_restart"
echo "pls_amp_mv = $&pls_amp_mv"
echo "rest_mv = $&rest_mv"
echo "rest_vs_vbi_mv = $&rest_vs_vbi_mv"
echo "high_vs_vbi_mv = $&high_vs_vbi_mv"
echo "power_mw = $&power_mw"
.endc
.end
