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
* the period with ref_p > ref_n), power_mw (vcc, one period). A measurement
* that finds nothing turns every figure into nan.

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
let bad = (vhi gt 1e29) + (vlo gt 1e29) + (sphi gt 1e29) + (splo gt 1e29) + (tr20 gt 1e29) + (tr80 gt 1e29) + (tf80 gt 1e29) + (tf20 gt 1e29) + (tinr gt 1e29) + (toutr gt 1e29) + (tinf gt 1e29) + (toutf gt 1e29) + (toutr2 gt 1e29) + (icc gt 1e29) + (vccv gt 1e29)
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
if bad > 0
  echo "rise_ps = nan"
  echo "fall_ps = nan"
  echo "edge_ps = nan"
  echo "delay_ps = nan"
  echo "swing_mv = nan"
  echo "swingd_mv = nan"
  echo "duty_pct = nan"
  echo "power_mw = nan"
else
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "edge_ps = $&edge_ps"
  echo "delay_ps = $&delay_ps"
  echo "swing_mv = $&swing_mv"
  echo "swingd_mv = $&swingd_mv"
  echo "duty_pct = $&duty_pct"
  echo "power_mw = $&power_mw"
end
.endc
.end
