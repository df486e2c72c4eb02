* blk_refbuf: reference buffer, pads driven through 50 ohm, 30 fF a side load
*
* Source: each pad from 1.25 V DC with a 0.4 Vpp square (0.8 Vppd at the
* sources, 0.4 Vppd at the terminated pads), 500 MHz, 20-80% edges of 40 ps
* (linear ramps of 66.7 ps), no noise. The square starts at the middle of an
* edge, so the .op point holds the coupling caps at the wave's mean. The
* figures come from the cycle at 16-18 ns, 6.4 time constants of the 2.5 ns
* input coupling after the start.
* Figures: edge_ps (20-80% of the differential output, worse of rise and
* fall), delay_ps (pad differential crossing to output crossing, mean of both
* edges), swing_mv (single-ended peak-to-peak of ref_p), duty_pct (share of
* the period with ref_p > ref_n), power_mw (vcc, one period),
* vbc_fwd_max_mv (largest base-collector forward bias of any of the six npn,
* 16-20 ns: the saturation check), tail_vce_min_mv (the two tails' least
* collector-emitter voltage, same window). A measurement that finds nothing
* turns every figure into nan.

.param tedge=66.667p
Vcc vcc 0 {vcc}
Ivcs 0 vcs dc 0.5m
Xvcs vcs vcs nvcs 0 npn13G2 Nx=1
Xrvcs nvcs 0 0 rppd w=1u l=2.075u
XCvcs vcs 0 cap_cmim w=25.8u l=25.8u

Vsp sp 0 PWL(0 1.25 {tedge/2} 1.45 {1n-tedge/2} 1.45 {1n+tedge/2} 1.05 {2n-tedge/2} 1.05 2n 1.25) r=0
Vsn sn 0 PWL(0 1.25 {tedge/2} 1.05 {1n-tedge/2} 1.05 {1n+tedge/2} 1.45 {2n-tedge/2} 1.45 2n 1.25) r=0
Rsp sp inp 50
Rsn sn inn 50

X1 inp inn ref_p ref_n vcs vcc 0 refbuf
Clp ref_p 0 30f
Cln ref_n 0 30f

.options method=trap
.tran 0.5p 20n 0 0.5p

.control
run
let vin = v(inp) - v(inn)
let vout = v(ref_p) - v(ref_n)
let vhi = 1e30
let vlo = 1e30
let sphi = 1e30
let splo = 1e30
let tr20 = 1e30
let tr80 = 1e30
let tf80 = 1e30
let tf20 = 1e30
let tinr = 1e30
let toutr = 1e30
let tinf = 1e30
let toutf = 1e30
let toutr2 = 1e30
let icc = 1e30
let vccv = 1e30
let sb1 = 1e30
let sb2 = 1e30
let sb3 = 1e30
let sb4 = 1e30
let sb5 = 1e30
let sb6 = 1e30
let sc1 = 1e30
let sc2 = 1e30
meas tran vhi max vout from=16n to=20n
meas tran vlo min vout from=16n to=20n
meas tran sphi max v(ref_p) from=16n to=20n
meas tran splo min v(ref_p) from=16n to=20n
let t20 = vlo + 0.2*(vhi - vlo)
let t80 = vlo + 0.8*(vhi - vlo)
meas tran tr20 when vout=$&t20 rise=1 td=15.9n
meas tran tr80 when vout=$&t80 rise=1 td=15.9n
meas tran tf80 when vout=$&t80 fall=1 td=15.9n
meas tran tf20 when vout=$&t20 fall=1 td=15.9n
meas tran tinr when vin=0 rise=1 td=15.9n
meas tran toutr when vout=0 rise=1 td=15.9n
meas tran tinf when vin=0 fall=1 td=15.9n
meas tran toutf when vout=0 fall=1 td=15.9n
meas tran toutr2 when vout=0 rise=2 td=15.9n
meas tran icc avg i(Vcc) from=16n to=18n
meas tran vccv avg v(vcc) from=16n to=18n
* stress: Q1a/Q1b (bases b1p/b1n, collectors o1p/o1n), Q2a/Q2b (bases
* o1n/o1p, collectors ref_n/ref_p), tails QT1/QT2 (base vcs, collectors e1/e2)
let bq1a = v(x1.b1p) - v(x1.o1p)
let bq1b = v(x1.b1n) - v(x1.o1n)
let bq2a = v(x1.o1n) - v(ref_n)
let bq2b = v(x1.o1p) - v(ref_p)
let bqt1 = v(vcs) - v(x1.e1)
let bqt2 = v(vcs) - v(x1.e2)
let cqt1 = v(x1.e1) - v(x1.et1)
let cqt2 = v(x1.e2) - v(x1.et2)
meas tran sb1 max bq1a from=16n to=20n
meas tran sb2 max bq1b from=16n to=20n
meas tran sb3 max bq2a from=16n to=20n
meas tran sb4 max bq2b from=16n to=20n
meas tran sb5 max bqt1 from=16n to=20n
meas tran sb6 max bqt2 from=16n to=20n
meas tran sc1 min cqt1 from=16n to=20n
meas tran sc2 min cqt2 from=16n to=20n
let bad = (vhi gt 1e29) + (vlo gt 1e29) + (sphi gt 1e29) + (splo gt 1e29) + (tr20 gt 1e29) + (tr80 gt 1e29) + (tf80 gt 1e29) + (tf20 gt 1e29) + (tinr gt 1e29) + (toutr gt 1e29) + (tinf gt 1e29) + (toutf gt 1e29) + (toutr2 gt 1e29) + (icc gt 1e29) + (vccv gt 1e29) + (sb1 gt 1e29) + (sb2 gt 1e29) + (sb3 gt 1e29) + (sb4 gt 1e29) + (sb5 gt 1e29) + (sb6 gt 1e29) + (sc1 gt 1e29) + (sc2 gt 1e29)
let rise_ps = (tr80 - tr20)*1e12
let fall_ps = (tf20 - tf80)*1e12
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end
let delay_ps = 0.5*((toutr - tinr) + (toutf - tinf))*1e12
let swing_mv = (sphi - splo)*1e3
let swingd_mv = (vhi - vlo)*1e3
let tfo = toutf
if toutf < toutr
  let tfo = toutf + 2e-9
end
let duty_pct = 100*(tfo - toutr)/(toutr2 - toutr)
let power_mw = -icc*vccv*1e3
let vbcm = sb1
if sb2 > vbcm
  let vbcm = sb2
end
if sb3 > vbcm
  let vbcm = sb3
end
if sb4 > vbcm
  let vbcm = sb4
end
if sb5 > vbcm
  let vbcm = sb5
end
if sb6 > vbcm
  let vbcm = sb6
end
let vcem = sc1
if sc2 < vcem
  let vcem = sc2
end
let vbc_fwd_max_mv = vbcm*1e3
let tail_vce_min_mv = vcem*1e3
if bad > 0
  echo "rise_ps = nan"
  echo "fall_ps = nan"
  echo "edge_ps = nan"
  echo "delay_ps = nan"
  echo "swing_mv = nan"
  echo "swingd_mv = nan"
  echo "duty_pct = nan"
  echo "power_mw = nan"
  echo "vbc_fwd_max_mv = nan"
  echo "tail_vce_min_mv = nan"
else
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "edge_ps = $&edge_ps"
  echo "delay_ps = $&delay_ps"
  echo "swing_mv = $&swing_mv"
  echo "swingd_mv = $&swingd_mv"
  echo "duty_pct = $&duty_pct"
  echo "power_mw = $&power_mw"
  echo "vbc_fwd_max_mv = $&vbc_fwd_max_mv"
  echo "tail_vce_min_mv = $&tail_vce_min_mv"
end
.endc
.end
