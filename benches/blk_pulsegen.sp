blk_pulsegen: the one injection pulse generator with the loads the whole multiplier puts on it
* Development bench of pulsegen (design review F2, F3, F7, F8, F17, F18;
* architecture, section Blocks, row pulsegen).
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
* Loads, as osc_array puts them: pls_p/pls_n drive core 0's injection pair
* (npn13G2 Nx=4, a 14-unit nMOS tail on vtn) with its neutralisation
* capacitors, collectors held at vbb (core 0's bases at DC), and the idle
* pairs' p-side feed (20 kohm, 0.2 pF); mid_p/mid_n drive the replica stage
* (the same pair into 120 ohm loads on vdd_osc, an own source).
*
* One transient, 28.5 ns, periods k = 0..14 (the ref edge at 2k ns). The
* trim code changes 1 ns before an edge (between pulses): code 64 in
* periods 0-3 and 11, then 0, 1, 15, 16, 31, 32, 63 in periods 4-10, and
* 127 in period 12. inj_skip rises at 10.6 ns (0.6 ns after an edge, as a
* level launched by CLK125) and stays high for four periods (to 18.6 ns).
* inj_en falls at 25 ns (periods 13 and 14 carry no pulse).
* Figures:
*   pulse_width_ps   width of pls_p - pls_n at half its height, period 11
*   mid_err_ps       mid's rising crossing minus the pulse centre, period 11
*   trim_range_lo_ps mid shift at code 0 against code 64 (mean of periods
*                    3 and 11)
*   trim_range_hi_ps mid shift at code 127 against code 64
*   trim_step_max_ps largest mid step of the pairs 0/1, 15/16, 31/32, 63/64
*   trim_step_min_ps smallest of those steps (negative: not monotonic)
*   pls_move_ps      largest move of the pulse centre over the trim codes
*   skip_dropped     pulses missing in periods 4-12 (the skip is the only
*                    cause there)
*   skip_first       1 when the missing pulse is period 6, the first after
*                    inj_skip rose, else 0
*   en_off_leak_mv   largest |pls_p - pls_n| move from its level before
*                    the edge, within 0.3 ns of it, periods 13-14 (inj_en low)
*   pls_amp_mv       height of pls_p - pls_n from rest to peak, period 11
*   rest_mv          pls_n - pls_p at rest (period 11, before the pulse)
*   rest_vs_vbi_mv   pls_n at rest minus vbi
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
Ven inj_en 0 PWL(0 {vd} 25n {vd} 25.05n 0)
Vsk inj_skip 0 PWL(0 0 10.6n 0 10.65n {vd} 18.6n {vd} 18.65n 0)
Vrp ref_p 0 PWL(0 {vm} 10p {vh} 990p {vh} 1010p {vl} 1990p {vl} 2n {vm}) r=0
Vrn ref_n 0 PWL(0 {vm} 10p {vl} 990p {vl} 1010p {vh} 1990p {vh} 2n {vm}) r=0
Vrc refc 0 PWL(0 0 215p 0 245p {vd} 1215p {vd} 1245p 0 2n 0) r=0

X1 ref_p ref_n refc inj_en inj_skip trim6 trim5 trim4 trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vdd vcc 0 pulsegen

* ---- loads (osc_array's injection section)
XQip vbb pls_p ipe 0 npn13G2 Nx=4
XQin vbb pls_n ipe 0 npn13G2 Nx=4
XMip ipe vtn 0 0 sg13_lv_nmos w=56u l=0.26u ng=14
XCnp vbb pls_n cap_cmim w=2.25u l=2.25u
XCnn vbb pls_p cap_cmim w=2.25u l=2.25u
XRpl pls_p vpl 0 rppd w=0.5u l=38u
XCpl vpl 0 cap_cmim w=12u l=12u
XQmp rkn mid_p mpe 0 npn13G2 Nx=4
XQmn rkp mid_n mpe 0 npn13G2 Nx=4
XMmp mpe vtn 0 0 sg13_lv_nmos w=56u l=0.26u ng=14
XCmp rkn mid_n cap_cmim w=2.25u l=2.25u
XCmn rkp mid_p cap_cmim w=2.25u l=2.25u
XRrp vdd_osc rkp 0 rppd w=10u l=4.3u
XRrn vdd_osc rkn 0 rppd w=10u l=4.3u

.options method=trap klu
.save v(pls_p) v(pls_n) v(mid_p) v(mid_n) v(vbi) v(vcc) v(vdd) i(vcc) i(vdd) v(bd) i(vdr)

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

tran 0.25p 28.5n 0 0.25p
rusage time
let pd = v(pls_p) - v(pls_n)
let md = v(mid_p) - v(mid_n)

* ---- per period: pulse height, pulse centre, mid crossing
let npr = 15
let pk = vector(15)
let cen = vector(15)
let tmk = vector(15)
let base = vector(15)
let k = 0
while k < npr
  let t0 = k*2e-9
  let tb = t0 - 0.05e-9
  let te = t0 + 0.3e-9
  let tw = t0 - 0.05e-9
  if k = 0
    let tb = 0.01e-9
    let tw = 0.01e-9
  end
  let b0 = 1e30
  let p0 = 1e30
  let m0 = 1e30
  meas tran b0 find pd at=$&tb
  meas tran p0 max pd from=$&t0 to=$&te
  meas tran m0 when md=0 rise=1 td=$&tw
  if (b0 > 1e29) + (p0 > 1e29) + (m0 > 1e29) > 0
    let bad = 1
  end
  let base[k] = b0
  let pk[k] = p0
  let tmk[k] = m0 - t0
  let cen[k] = 0
  let k = k + 1
end
* reference height: period 11
let amp = pk[11] - base[11]
* pulse centre and width in the periods that carry a pulse
let present = vector(15)
let k = 1
while k < npr
  let t0 = k*2e-9
  let tw = t0 - 0.05e-9
  let present[k] = 0
  if pk[k] - base[k] > 0.5*amp
    let present[k] = 1
    let hh = 0.5*(pk[k] + base[k])
    let r0 = 1e30
    let f0 = 1e30
    meas tran r0 when pd=$&hh rise=1 td=$&tw
    meas tran f0 when pd=$&hh fall=1 td=$&tw
    if (r0 > 1e29) + (f0 > 1e29) > 0
      let bad = 1
    end
    let cen[k] = 0.5*(r0 + f0) - t0
    if k = 11
      let wid = f0 - r0
    end
  end
  let k = k + 1
end
if present[11] < 1
  let bad = 1
  let wid = 0
end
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
* the pulse must not move with the code (periods 4-12 that carry a pulse)
let c64 = cen[11]
let mv = 0
let k = 4
while k < 13
  if present[k] > 0
    let dd = abs(cen[k] - c64)
    if dd > mv
      let mv = dd
    end
  end
  let k = k + 1
end
* skip: missing pulses in periods 4-12
let drop = 0
let first = 0
let k = 4
while k < 13
  if present[k] < 1
    let drop = drop + 1
    if k = 6
      let first = 1
    end
  end
  let k = k + 1
end
* inj_en low: periods 13-14, the largest move of pd from its level just
* before the edge within 0.3 ns after it
let leak = 0
let k = 13
while k < 15
  let t0 = k*2e-9
  let te = t0 + 0.3e-9
  let lk1 = 1e30
  let lk2 = 1e30
  meas tran lk1 max pd from=$&t0 to=$&te
  meas tran lk2 min pd from=$&t0 to=$&te
  if (lk1 > 1e29) + (lk2 > 1e29) > 0
    let bad = 1
  end
  if abs(lk1 - base[k]) > leak
    let leak = abs(lk1 - base[k])
  end
  if abs(lk2 - base[k]) > leak
    let leak = abs(lk2 - base[k])
  end
  let k = k + 1
end
* rest levels and power, period 11
let vpn = 1e30
let vpp = 1e30
let vbq = 1e30
let icc = 1e30
let idd = 1e30
meas tran vpn find v(pls_n) at=21.95n
meas tran vpp find v(pls_p) at=21.95n
meas tran vbq find v(vbi) at=21.95n
meas tran icc avg i(vcc) from=22n to=24n
meas tran idd avg i(vdd) from=22n to=24n
if (vpn > 1e29) + (vpp > 1e29) + (vbq > 1e29) + (icc > 1e29) + (idd > 1e29) > 0
  let bad = 1
end
let pw = (-icc*v(vcc)[0] - idd*v(vdd)[0])*1e3

let pulse_width_ps = wid*1e12
let mid_err_ps = merr*1e12
let trim_range_lo_ps = rlo*1e12
let trim_range_hi_ps = rhi*1e12
let trim_step_max_ps = stmax*1e12
let trim_step_min_ps = stmin*1e12
let pls_move_ps = mv*1e12
let skip_dropped = drop
let skip_first = first
let en_off_leak_mv = leak*1e3
let pls_amp_mv = amp*1e3
let rest_mv = (vpn - vpp)*1e3
let rest_vs_vbi_mv = (vpn - vbq)*1e3
let power_mw = pw
let k = 0
while k < npr
  let a1 = tmk[k]*1e12
  let a2 = cen[k]*1e12
  let a3 = present[k]
  let a4 = (pk[k] - base[k])*1e3
  echo "# period $&k: mid $&a1 ps, pulse centre $&a2 ps, present $&a3, height $&a4 mV"
  let k = k + 1
end
if bad > 0
  echo "pulse_width_ps = nan"
  echo "mid_err_ps = nan"
  echo "trim_range_lo_ps = nan"
  echo "trim_range_hi_ps = nan"
  echo "trim_step_max_ps = nan"
  echo "trim_step_min_ps = nan"
  echo "pls_move_ps = nan"
  echo "skip_dropped = nan"
  echo "skip_first = nan"
  echo "en_off_leak_mv = nan"
  echo "pls_amp_mv = nan"
  echo "rest_mv = nan"
  echo "rest_vs_vbi_mv = nan"
  echo "power_mw = nan"
  quit 1
end
echo "pulse_width_ps = $&pulse_width_ps"
echo "mid_err_ps = $&mid_err_ps"
echo "trim_range_lo_ps = $&trim_range_lo_ps"
echo "trim_range_hi_ps = $&trim_range_hi_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "pls_move_ps = $&pls_move_ps"
echo "skip_dropped = $&skip_dropped"
echo "skip_first = $&skip_first"
echo "en_off_leak_mv = $&en_off_leak_mv"
echo "pls_amp_mv = $&pls_amp_mv"
echo "rest_mv = $&rest_mv"
echo "rest_vs_vbi_mv = $&rest_vs_vbi_mv"
echo "power_mw = $&power_mw"
.endc
.end
