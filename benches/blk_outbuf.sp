* blk_outbuf: output buffer at 14 GHz into the serializer load of 15 fF per side
*
* Two buffers side by side: X1 driven with 1.0 Vppd differential, X2 with
* 0.3 Vppd (the oscillator tap's range), both on 1.0 V DC, through the
* buffer's own coupling. Figures (suffix _lo for the 0.3 Vppd input):
*   swing_mvppd  peak-to-peak differential output, cycles 15-30
*   duty_pct     share of a period with the differential output above 0,
*                mean of 5 cycles
*   edge_ps      20-80% differential edge, the slower of rise and fall
*   delay_ps     input differential zero crossing to output zero crossing
*   power_mw     vcc power of one buffer (the vcs stand-in not counted)
*   cin_ff       input capacitance per side at 14 GHz, small signal at the
*                DC point, differential drive: Im(Y_in_p)/(2 pi f)
*   vbc_fwd_max_mv  largest base-collector forward bias of any npn of the
*                buffer with the 1.0 Vppd input, cycles 15-30 (saturation
*                check; the devices are named below)
*   tail_vce_min_mv  the tail's least collector-emitter voltage, same run
*   rpar_kohm    parallel resistance per side at 14 GHz, 1/Re(Y_in_p);
*                a follower with a capacitive load can reflect a negative
*                one into the tank, which this figure would show
* The vcs bias is the stand-in of the block conventions (section CML): 0.5 mA
* into an Nx=1 npn over 600 ohm of rppd, 1 pF of cap_cmim.

.param f0=14e9 a_hi=0.25 a_lo=0.075

Vcc vcc 0 {vcc}
Vcc1 vcc1 0 {vcc}
Vcc2 vcc2 0 {vcc}

* vcs stand-in: vcs = Vbe + 0.3 V
Ivcs 0 vcs dc 0.5m
Xvcs vcs vcs nvcs 0 npn13G2 Nx=1
Xrvcs nvcs 0 0 rppd w=1u l=2.065u
Xcvcs vcs 0 cap_cmim w=26u l=26u

* 1.0 Vppd differential (0.25 V amplitude per side)
Vip1 ip1 0 dc 1.0 ac 0.5 sin(1.0 {a_hi} {f0})
Vin1 in1 0 dc 1.0 ac 0.5 180 sin(1.0 {-a_hi} {f0})
X1 ip1 in1 op1 on1 vcs vcc1 0 outbuf
Clp1 op1 0 15f
Cln1 on1 0 15f

* 0.3 Vppd differential
Vip2 ip2 0 dc 1.0 ac 0.5 sin(1.0 {a_lo} {f0})
Vin2 in2 0 dc 1.0 ac 0.5 180 sin(1.0 {-a_lo} {f0})
X2 ip2 in2 op2 on2 vcs vcc2 0 outbuf
Clp2 op2 0 15f
Cln2 on2 0 15f

.options method=trap
.control
ac lin 1 14e9 14e9
let y1 = -i(Vip1)/v(ip1)
let cin_ff = imag(y1)/(2*pi*14e9)*1e15
let rpar_kohm = 1/real(y1)/1e3
set s_cin = "$&cin_ff"
set s_rin = "$&rpar_kohm"

tran 0.25p 2.2n 0 0.25p
let tp = 1/14e9
let t0 = 15*tp
let t1 = 30*tp
let vd1 = v(op1)-v(on1)
let vd2 = v(op2)-v(on2)
let vi1 = v(ip1)-v(in1)
let vi2 = v(ip2)-v(in2)

* ---- buffer 1: 1.0 Vppd ----
meas tran mx1 max vd1 from=$&t0 to=$&t1
meas tran mn1 min vd1 from=$&t0 to=$&t1
let sw1 = mx1 - mn1
let l20 = mn1 + 0.2*sw1
let l80 = mn1 + 0.8*sw1
meas tran ra1 when vd1=0 rise=1 td=$&t0
meas tran ra6 when vd1=0 rise=6 td=$&t0
meas tran fa1 when vd1=0 fall=1 td=$&ra1
meas tran fa5 when vd1=0 fall=5 td=$&ra1
meas tran ra5 when vd1=0 rise=5 td=$&t0
let per1 = (ra6 - ra1)/5
let duty1 = ((fa5 - ra5) + (fa1 - ra1))/2/per1*100
meas tran r20 when vd1=l20 rise=1 td=$&t0
meas tran r80 when vd1=l80 rise=1 td=$&r20
meas tran f80 when vd1=l80 fall=1 td=$&t0
meas tran f20 when vd1=l20 fall=1 td=$&f80
let er1 = (r80 - r20)*1e12
let ef1 = (f20 - f80)*1e12
meas tran ti1 when vi1=0 rise=1 td=$&t0
meas tran to1 when vd1=0 rise=1 td=$&ti1
let dl1 = (to1 - ti1)*1e12
meas tran iv1 avg i(Vcc1) from=$&t0 to=$&t1

* ---- buffer 2: 0.3 Vppd ----
meas tran mx2 max vd2 from=$&t0 to=$&t1
meas tran mn2 min vd2 from=$&t0 to=$&t1
let sw2 = mx2 - mn2
let m20 = mn2 + 0.2*sw2
let m80 = mn2 + 0.8*sw2
meas tran rb1 when vd2=0 rise=1 td=$&t0
meas tran rb6 when vd2=0 rise=6 td=$&t0
meas tran fb1 when vd2=0 fall=1 td=$&rb1
meas tran fb5 when vd2=0 fall=5 td=$&rb1
meas tran rb5 when vd2=0 rise=5 td=$&t0
let per2 = (rb6 - rb1)/5
let duty2 = ((fb5 - rb5) + (fb1 - rb1))/2/per2*100
meas tran s20 when vd2=m20 rise=1 td=$&t0
meas tran s80 when vd2=m80 rise=1 td=$&s20
meas tran g80 when vd2=m80 fall=1 td=$&t0
meas tran g20 when vd2=m20 fall=1 td=$&g80
let er2 = (s80 - s20)*1e12
let ef2 = (g20 - g80)*1e12
meas tran ti2 when vi2=0 rise=1 td=$&t0
meas tran to2 when vd2=0 rise=1 td=$&ti2
let dl2 = (to2 - ti2)*1e12
meas tran iv2 avg i(Vcc2) from=$&t0 to=$&t1

* ---- device stress of buffer 1 (1.0 Vppd), cycles 15-30 ----
* followers QF1/QF2 (collector vcc), pair Q1/Q2 (bases qp/qn, collectors
* on1/op1), tail QT (base vcs, collector e, emitter et)
let sbf1 = v(x1.bp) - v(vcc1)
let sbf2 = v(x1.bn) - v(vcc1)
let sbq1 = v(x1.qp) - v(on1)
let sbq2 = v(x1.qn) - v(op1)
let sbt = v(vcs) - v(x1.e)
let sce = v(x1.e) - v(x1.et)
meas tran vf1 max sbf1 from=$&t0 to=$&t1
meas tran vf2 max sbf2 from=$&t0 to=$&t1
meas tran vq1 max sbq1 from=$&t0 to=$&t1
meas tran vq2 max sbq2 from=$&t0 to=$&t1
meas tran vtl max sbt from=$&t0 to=$&t1
meas tran vcet min sce from=$&t0 to=$&t1
let vbcm = vf1
if vf2 > vbcm
  let vbcm = vf2
end
if vq1 > vbcm
  let vbcm = vq1
end
if vq2 > vbcm
  let vbcm = vq2
end
if vtl > vbcm
  let vbcm = vtl
end

let swing_mvppd = sw1*1e3
let duty_pct = duty1
let edge_ps = er1
if ef1 > er1
  let edge_ps = ef1
end
let delay_ps = dl1
let power_mw = -iv1*v(vcc)[0]*1e3
let swing_mvppd_lo = sw2*1e3
let duty_pct_lo = duty2
let edge_ps_lo = er2
if ef2 > er2
  let edge_ps_lo = ef2
end
let delay_ps_lo = dl2
let power_mw_lo = -iv2*v(vcc)[0]*1e3
let cin_ff = $s_cin
let rpar_kohm = $s_rin
let vbc_fwd_max_mv = vbcm*1e3
let tail_vce_min_mv = vcet*1e3
print swing_mvppd
print duty_pct
print edge_ps
print delay_ps
print power_mw
print swing_mvppd_lo
print duty_pct_lo
print edge_ps_lo
print delay_ps_lo
print power_mw_lo
print cin_ff
print vbc_fwd_max_mv
print tail_vce_min_mv
print rpar_kohm
.endc
.end
