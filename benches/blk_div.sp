blk_div: tapbuf 0 -> div4 -> div7 -> cml2cmos of kabel-octa over the whole tuning range
* Development bench of the divide-by-28 chain (no row reads it; design
* review, F10). Wired as in the whole multiplier (architecture, section
* Signal flow): core 0's tap buffer (tapbuf, the product's block) drives
* div4's pins, so that div4 sees the tap buffer's own swing, common mode and
* source impedance; div7 and cml2cmos follow; the CMOS output drives the
* prescaler (presc4, out of reset: its por_n rose long before osc_en) and
* 10 fF of wiring. vcs comes from the bias block (on with the rails), not
* from a stand-in, so that the tails see the product's 0.3 V on R_E at each
* corner. Each block has its own supply source; the converter's input
* dividers draw their current through div7's loads, so that share is moved
* from div7 to cml2cmos below.
*
* Start as in the product: the logic holds osc_en low in reset, so en is
* low at the operating point (dividers off, oscillator off) and rises at
* ten = 1 ns; the oscillator's tap (a differential sine on 1.0 V DC, ideal
* source into the tap buffer's inputs) grows linearly from nothing to its
* full amplitude over tramp = 2 ns from ten, standing for the oscillator's
* start with osc_en.
*
* Cases (suffix of every figure): the ends of the tuning range over the
* corners, 12.2 and 16.3 GHz, and the band's ends, 13.72 and 14.28 GHz, each
* with the tap buffer's least input, 0.3 Vppd (_12g2, _13g72, _14g28,
* _16g3); the range's ends again with its largest input, 1.0 Vppd (_12g2_hi,
* _16g3_hi). Each run lasts ten + tramp + 1 ns + 13 output periods.
*
* The count. Every rising edge of the CMOS output after en closes one output
* period; in each the bench counts the rising zero crossings of the input at
* div4's pins (v(t0p) - v(t0n), sampled at every time point). The period
* boundaries are the output edges all moved by one fixed offset, chosen so
* that they sit half an input period away from the input crossings at the
* last edge of the run: the output edge lags the input edge that makes it by
* the chain's delay (about 6 input periods), which settles by a few ps after
* the start, and a boundary on a crossing would read 27 then 29 for such a
* drift. A missed or an extra count of the dividers moves the edge by a whole
* input period and reads 27 or 29 (or worse) in one period with no return.
* Figures of each case:
*   count_min, count_max  least and most input periods in one output period,
*                         over every whole period that starts after the tap
*                         reached its full amplitude (ten + tramp)
*   n_periods             how many periods that is (at least 12)
*   exact                 1 when count_min = count_max = 28, else 0
*   count_first           the count of the first whole output period after
*                         en (inside the oscillator's start; may differ)
*   t_exact_ns            from en to the start of the first period from
*                         which every period to the end of the run is 28
*   phase_dev             largest distance of an output period from 28 input
*                         periods, in input periods (the settling drift; a
*                         count is ambiguous only from 0.5 on)
*   fout_mhz, duty        CMOS output frequency and duty over the counted
*                         periods
*   swing_in_mvppd, cm_in_v  differential peak-to-peak and common mode of
*                         div4's input over the counted periods
*   p_div4_mw, p_div7_mw, p_cml2cmos_mw  power by block over the counted
*                         periods (whole output periods)
*   vbc_max_div4, vbc_max_div7  worst base-collector forward bias (V) of
*                         any HBT in the block over the whole run
*   count_presc_min, count_presc_max, n_presc, exact_presc  the same count
*                         at the prescaler's output (112 input periods a
*                         period), over its whole periods after ten + tramp
*                         (two or more)
* A measure that finds nothing turns every figure of the run into nan and
* the bench exits with status 1.

.param fin=14e9 atap=0.075 ten=1n tramp=2n

* rails, one source per block
Vcc4 vcc4 0 {vcc}
Vcc7 vcc7 0 {vcc}
Vccc vccc 0 {vcc}
Vddc vddc 0 {vdd}
Vcct vcct 0 {vcc}
Vccb vccb 0 {vcc}
Vddb vddb 0 {vdd}

* bias block (it has no reset: on with the rails)
Xbias vcs vbb vbi vtn vddb vccb 0 bias

* osc_en from the logic: 1.2 V CMOS, 20 ps edge
Ven en 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})

* core 0's tap: a differential sine on 1.0 V DC (the base nodes of the
* core), amplitude atap a side, growing over tramp from ten
Bip bp 0 v = 1.0 + {atap}*min(1, max(0, (time-{ten})/{tramp}))*sin(6.283185307179586*{fin}*time)
Bin bn 0 v = 1.0 - {atap}*min(1, max(0, (time-{ten})/{tramp}))*sin(6.283185307179586*{fin}*time)

Xt0 bp bn t0p t0n vcs vcct 0 tapbuf
Xd4 t0p t0n d4p d4n en vcs vcc4 0 div4
Xd7 d4p d4n d7p d7n en vcs vcc7 0 div7
* zero-volt sources measure the converter's input current
Vsp d7p c2p 0
Vsn d7n c2n 0
Xc2 c2p c2n out vcs vccc vddc 0 cml2cmos
* the CMOS prescaler that div500 drives in the product, out of reset (its
* reset, por_n, rose long before osc_en), plus 10 fF of wiring
Vddp vddp 0 {vdd}
Xpr out vddp p125 ps1 ps0 vddp 0 presc4
Cl out 0 10f

.save v(out) v(p125) v(t0p) v(t0n) v(d4p) v(d4n) v(d7p) v(d7n) v(vcs) v(vcc7) v(vddc) v(vcc4)
.save v(xd4.k1n) v(xd4.k1p) v(xd4.k2n) v(xd4.k2p) v(xd4.em1h) v(xd4.em1t) v(xd4.es1t) v(xd4.es1h) v(xd4.em2h) v(xd4.em2t) v(xd4.es2t) v(xd4.es2h) v(xd4.m1n) v(xd4.m1p) v(xd4.s1n) v(xd4.s1p) v(xd4.m2n) v(xd4.m2p)
.save v(xd7.bn) v(xd7.bp) v(xd7.cn) v(xd7.cp) v(xd7.gn) v(xd7.hn) v(xd7.kn) v(xd7.kp) v(xd7.eah) v(xd7.ebh) v(xd7.ech) v(xd7.esat) v(xd7.esbt) v(xd7.esct) v(xd7.eat) v(xd7.ebt) v(xd7.ect) v(xd7.esah) v(xd7.esbh) v(xd7.esch) v(xd7.man) v(xd7.map) v(xd7.mbn) v(xd7.mbp) v(xd7.mcn) v(xd7.mcp) v(xd7.eg) v(xd7.eh) v(xd7.vref)
.save i(vcc4) i(vcc7) i(vccc) i(vddc) i(vsp) i(vsn)

.options method=trap

.control
let bad_any = 0
foreach k 0 1 2 3 4 5
  if $k = 0
    set fx = 12.2e9
    set ax = 0.075
    set sfx = _12g2
  end
  if $k = 1
    set fx = 13.72e9
    set ax = 0.075
    set sfx = _13g72
  end
  if $k = 2
    set fx = 14.28e9
    set ax = 0.075
    set sfx = _14g28
  end
  if $k = 3
    set fx = 16.3e9
    set ax = 0.075
    set sfx = _16g3
  end
  if $k = 4
    set fx = 12.2e9
    set ax = 0.25
    set sfx = _12g2_hi
  end
  if $k = 5
    set fx = 16.3e9
    set ax = 0.25
    set sfx = _16g3_hi
  end
  alterparam fin = $fx
  alterparam atap = $ax
  reset
  let tper = 1/$fx
  let t_en = 1e-9
  let t_full = 3e-9
  let tstop = t_full + 1e-9 + 13*28*tper
  tran 0.5p $&tstop 0 0.5p
  let bad = 0
  let vth = v(vddc)[0]/2
  let vdd_v = v(vddc)[0]
  let vcc_v = v(vcc4)[0]

* ---- rising crossings of the input at div4's pins, at every time point
  let vd = v(t0p) - v(t0n)
  let n = length(vd)
  let sgn = vd gt 0
  let ein = (sgn[1,n-1] - sgn[0,n-2]) gt 0.5
  let te = time[1,n-1]
* ---- rising edges of the CMOS output after en
  let so = v(out) gt vth
  let eo = (so[1,n-1] - so[0,n-2]) gt 0.5
  let eoa = eo * (te gt t_en)
  let nedg = floor(mean(eoa)*length(eoa) + 0.5)
  if nedg < 14
    let bad = 1
    let nedg = 14
  end
  let ta = vector(nedg)
  let tprev = t_en
  let j = 0
  while j < nedg
* the sample just after the next edge, then the edge itself by meas
    let cand = te + 1*(1 - eoa*(te gt tprev))
    let tsmp = vecmin(cand)
    let tdm = tsmp - 3e-12
    let tx = -1
    meas tran tx when v(out)=$&vth rise=1 td=$&tdm
    let ta[j] = tx
    if tx < 0
      let bad = 1
    end
    let tprev = tsmp
    let j = j + 1
  end
* the fixed offset: the last edge's lag behind the input crossing before it
  let tl = ta[nedg-1]
  let mb = ein * (te lt tl)
  let tcl = vecmax(te * mb)
  let dlt = tl - tcl - tper/2
  let np = nedg - 1
  let cnt = vector(np)
  let dev = vector(np)
  let j = 0
  while j < np
    let m = (te ge (ta[j] - dlt)) * (te lt (ta[j+1] - dlt))
    let pm = m * ein
    let cnt[j] = floor(mean(pm)*length(pm) + 0.5)
    let dev[j] = abs((ta[j+1] - ta[j])/tper - 28)
    let j = j + 1
  end
* periods that start after the tap reached full amplitude
  let j0 = -1
  let j = np - 1
  while j >= 0
    if ta[j] >= t_full
      let j0 = j
    end
    let j = j - 1
  end
  if j0 < 0
    let bad = 1
    let j0 = 0
  end
  let cw = cnt[j0,np-1]
  let dw = dev[j0,np-1]
  let count_min = vecmin(cw)
  let count_max = vecmax(cw)
  let n_periods = length(cw)
  let exact = 0
  if count_min = 28
    if count_max = 28
      let exact = 1
    end
  end
  if n_periods < 12
    let exact = 0
  end
  let count_first = cnt[0]
  let phase_dev = vecmax(dw)
* the last unbroken run of 28 counts
  let jx = np
  let j = np - 1
  let inrun = 1
  while j >= 0
    if inrun > 0
      if cnt[j] = 28
        let jx = j
      else
        let inrun = 0
      end
    end
    let j = j - 1
  end
  if jx < np
    let t_exact_ns = (ta[jx] - t_en)*1e9
  else
    let t_exact_ns = -1
  end
  let tw0 = ta[j0]
  let tw1 = ta[np]
  let nw = np - j0
  let fout_mhz = 1e-6*nw/(tw1 - tw0)
* duty: the falling edge after each counted rising edge
  let dsum = 0
  let j = j0
  while j < np
    let tstart = ta[j]
    let ty = -1
    meas tran ty when v(out)=$&vth fall=1 td=$&tstart
    if ty < 0
      let bad = 1
    end
    let dsum = dsum + (ty - ta[j])/(ta[j+1] - ta[j])
    let j = j + 1
  end
  let duty = dsum/nw

* ---- the prescaler's output: input periods between its rising edges
* (112 = 4 x 28), over every whole period after t_full; edge times are the
* samples just after each crossing (0.5 ps, against the half input period
* that the count tolerates)
  let sp4 = v(p125) gt vth
  let ep4 = (sp4[1,n-1] - sp4[0,n-2]) gt 0.5
  let ep4a = ep4 * (te gt t_full)
  let np4 = floor(mean(ep4a)*length(ep4a) + 0.5)
  if np4 < 3
    let bad = 1
    let np4 = 3
  end
  let tq = vector(np4)
  let tprev = t_full
  let j = 0
  while j < np4
    let cand = te + 1*(1 - ep4a*(te gt tprev))
    let tq[j] = vecmin(cand)
    let tprev = tq[j]
    let j = j + 1
  end
  let tql = tq[np4-1]
  let mq = ein * (te lt tql)
  let tcq = vecmax(te * mq)
  let dlq = tql - tcq - tper/2
  let cq = vector(np4-1)
  let j = 0
  while j < np4 - 1
    let m = (te ge (tq[j] - dlq)) * (te lt (tq[j+1] - dlq))
    let pm = m * ein
    let cq[j] = floor(mean(pm)*length(pm) + 0.5)
    let j = j + 1
  end
  let count_presc_min = vecmin(cq)
  let count_presc_max = vecmax(cq)
  let n_presc = np4 - 1
  let exact_presc = 0
  if count_presc_min = 112
    if count_presc_max = 112
      let exact_presc = 1
    end
  end

* ---- input at div4's pins over the counted periods
  let vcm = (v(t0p) + v(t0n))/2
  meas tran vdmax max vd from=$&tw0 to=$&tw1
  meas tran vdmin min vd from=$&tw0 to=$&tw1
  meas tran vcmav avg vcm from=$&tw0 to=$&tw1
  let swing_in_mvppd = (vdmax - vdmin)*1e3
  let cm_in_v = vcmav

* ---- supply currents and power by block over the counted periods
  let icc4 = -i(vcc4)
  let icc7 = -i(vcc7)
  let iccc = -i(vccc)
  let iddc = -i(vddc)
  let iin = i(vsp) + i(vsn)
  meas tran i4 avg icc4 from=$&tw0 to=$&tw1
  meas tran i7 avg icc7 from=$&tw0 to=$&tw1
  meas tran icv avg iccc from=$&tw0 to=$&tw1
  meas tran icd avg iddc from=$&tw0 to=$&tw1
  meas tran iinc avg iin from=$&tw0 to=$&tw1
  let p_div4_mw = vcc_v*i4*1e3
  let p_div7_mw = vcc_v*(i7 - iinc)*1e3
  let p_cml2cmos_mw = (vcc_v*(icv + iinc) + vdd_v*icd)*1e3

* ---- worst base-collector forward bias (V) over the whole run
  let vbc4 = vector(24)
  let vbc4[0] = vecmax(v(xd4.k1n) - v(xd4.em1h))
  let vbc4[1] = vecmax(v(xd4.k1n) - v(xd4.es1t))
  let vbc4[2] = vecmax(v(xd4.k1p) - v(xd4.em1t))
  let vbc4[3] = vecmax(v(xd4.k1p) - v(xd4.es1h))
  let vbc4[4] = vecmax(v(xd4.k2n) - v(xd4.em2h))
  let vbc4[5] = vecmax(v(xd4.k2n) - v(xd4.es2t))
  let vbc4[6] = vecmax(v(xd4.k2p) - v(xd4.em2t))
  let vbc4[7] = vecmax(v(xd4.k2p) - v(xd4.es2h))
  let vbc4[8] = vecmax(v(xd4.m1n) - v(xd4.m1p))
  let vbc4[9] = vecmax(v(xd4.m1n) - v(xd4.s1p))
  let vbc4[10] = vecmax(v(xd4.m1p) - v(xd4.m1n))
  let vbc4[11] = vecmax(v(xd4.m1p) - v(xd4.s1n))
  let vbc4[12] = vecmax(v(xd4.m2n) - v(xd4.m2p))
  let vbc4[13] = vecmax(v(xd4.m2n) - v(d4p))
  let vbc4[14] = vecmax(v(xd4.m2p) - v(xd4.m2n))
  let vbc4[15] = vecmax(v(xd4.m2p) - v(d4n))
  let vbc4[16] = vecmax(v(d4n) - v(xd4.m2n))
  let vbc4[17] = vecmax(v(d4n) - v(d4p))
  let vbc4[18] = vecmax(v(d4p) - v(xd4.m2p))
  let vbc4[19] = vecmax(v(d4p) - v(d4n))
  let vbc4[20] = vecmax(v(xd4.s1n) - v(xd4.m1n))
  let vbc4[21] = vecmax(v(xd4.s1n) - v(xd4.s1p))
  let vbc4[22] = vecmax(v(xd4.s1p) - v(xd4.m1p))
  let vbc4[23] = vecmax(v(xd4.s1p) - v(xd4.s1n))
  let vbc7 = vector(46)
  let vbc7[0] = vecmax(v(xd7.bn) - v(xd7.bp))
  let vbc7[1] = vecmax(v(xd7.bp) - v(xd7.bn))
  let vbc7[2] = vecmax(v(xd7.bp) - v(xd7.gn))
  let vbc7[3] = vecmax(v(xd7.bp) - v(xd7.mcp))
  let vbc7[4] = vecmax(v(xd7.cn) - v(xd7.cp))
  let vbc7[5] = vecmax(v(xd7.cp) - v(xd7.cn))
  let vbc7[6] = vecmax(v(xd7.cp) - v(xd7.hn))
  let vbc7[7] = vecmax(v(xd7.cp) - v(xd7.map))
  let vbc7[8] = vecmax(v(xd7.gn) - v(xd7.map))
  let vbc7[9] = vecmax(v(xd7.gn) - v(xd7.mbn))
  let vbc7[10] = vecmax(v(xd7.hn) - v(xd7.mbn))
  let vbc7[11] = vecmax(v(xd7.hn) - v(xd7.mcp))
  let vbc7[12] = vecmax(v(xd7.kn) - v(xd7.eah))
  let vbc7[13] = vecmax(v(xd7.kn) - v(xd7.ebh))
  let vbc7[14] = vecmax(v(xd7.kn) - v(xd7.ech))
  let vbc7[15] = vecmax(v(xd7.kn) - v(xd7.esat))
  let vbc7[16] = vecmax(v(xd7.kn) - v(xd7.esbt))
  let vbc7[17] = vecmax(v(xd7.kn) - v(xd7.esct))
  let vbc7[18] = vecmax(v(xd7.kp) - v(xd7.eat))
  let vbc7[19] = vecmax(v(xd7.kp) - v(xd7.ebt))
  let vbc7[20] = vecmax(v(xd7.kp) - v(xd7.ect))
  let vbc7[21] = vecmax(v(xd7.kp) - v(xd7.esah))
  let vbc7[22] = vecmax(v(xd7.kp) - v(xd7.esbh))
  let vbc7[23] = vecmax(v(xd7.kp) - v(xd7.esch))
  let vbc7[24] = vecmax(v(xd7.man) - v(xd7.map))
  let vbc7[25] = vecmax(v(xd7.man) - v(d7p))
  let vbc7[26] = vecmax(v(xd7.map) - v(xd7.man))
  let vbc7[27] = vecmax(v(xd7.map) - v(d7n))
  let vbc7[28] = vecmax(v(xd7.mbn) - v(xd7.bp))
  let vbc7[29] = vecmax(v(xd7.mbn) - v(xd7.mbp))
  let vbc7[30] = vecmax(v(xd7.mbp) - v(xd7.bn))
  let vbc7[31] = vecmax(v(xd7.mbp) - v(xd7.mbn))
  let vbc7[32] = vecmax(v(xd7.mcn) - v(xd7.cp))
  let vbc7[33] = vecmax(v(xd7.mcn) - v(xd7.mcp))
  let vbc7[34] = vecmax(v(xd7.mcp) - v(xd7.cn))
  let vbc7[35] = vecmax(v(xd7.mcp) - v(xd7.mcn))
  let vbc7[36] = vecmax(v(d7n) - v(d7p))
  let vbc7[37] = vecmax(v(d7p) - v(xd7.gn))
  let vbc7[38] = vecmax(v(d7p) - v(xd7.hn))
  let vbc7[39] = vecmax(v(d7p) - v(d7n))
  let vbc7[40] = vecmax(v(vcs) - v(xd7.eg))
  let vbc7[41] = vecmax(v(vcs) - v(xd7.eh))
  let vbc7[42] = vecmax(v(xd7.vref) - v(xd7.man))
  let vbc7[43] = vecmax(v(xd7.vref) - v(xd7.mbp))
  let vbc7[44] = vecmax(v(xd7.vref) - v(xd7.mcn))
  let vbc7[45] = vecmax(v(xd7.vref) - v(vcc7))
  let vbc_max_div4 = vecmax(vbc4)
  let vbc_max_div7 = vecmax(vbc7)

  echo "counts$sfx (every whole output period after en): $&cnt"
  if bad > 0
    let bad_any = 1
    echo "count_min$sfx = nan"
    echo "count_max$sfx = nan"
    echo "n_periods$sfx = nan"
    echo "exact$sfx = nan"
    echo "count_first$sfx = nan"
    echo "t_exact_ns$sfx = nan"
    echo "phase_dev$sfx = nan"
    echo "fout_mhz$sfx = nan"
    echo "duty$sfx = nan"
    echo "swing_in_mvppd$sfx = nan"
    echo "cm_in_v$sfx = nan"
    echo "p_div4_mw$sfx = nan"
    echo "p_div7_mw$sfx = nan"
    echo "p_cml2cmos_mw$sfx = nan"
    echo "vbc_max_div4$sfx = nan"
    echo "vbc_max_div7$sfx = nan"
    echo "count_presc_min$sfx = nan"
    echo "count_presc_max$sfx = nan"
    echo "n_presc$sfx = nan"
    echo "exact_presc$sfx = nan"
  else
    echo "count_min$sfx = $&count_min"
    echo "count_max$sfx = $&count_max"
    echo "n_periods$sfx = $&n_periods"
    echo "exact$sfx = $&exact"
    echo "count_first$sfx = $&count_first"
    echo "t_exact_ns$sfx = $&t_exact_ns"
    echo "phase_dev$sfx = $&phase_dev"
    echo "fout_mhz$sfx = $&fout_mhz"
    echo "duty$sfx = $&duty"
    echo "swing_in_mvppd$sfx = $&swing_in_mvppd"
    echo "cm_in_v$sfx = $&cm_in_v"
    echo "p_div4_mw$sfx = $&p_div4_mw"
    echo "p_div7_mw$sfx = $&p_div7_mw"
    echo "p_cml2cmos_mw$sfx = $&p_cml2cmos_mw"
    echo "vbc_max_div4$sfx = $&vbc_max_div4"
    echo "vbc_max_div7$sfx = $&vbc_max_div7"
    echo "count_presc_min$sfx = $&count_presc_min"
    echo "count_presc_max$sfx = $&count_presc_max"
    echo "n_presc$sfx = $&n_presc"
    echo "exact_presc$sfx = $&exact_presc"
  end
  destroy all
end
if bad_any > 0
  quit 1
end
.endc
.end
