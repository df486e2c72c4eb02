* blk_dac: dac transfer over all 256 codes, output pole, sigma-delta toggling, power
*
* The code is one number, the voltage of node kc (0 to 255); B-sources split
* it into the eight bits (0 / vdd), each through 1 kohm and 20 fF (20 ps
* edges, as the logic's dac_bridge gives). vtune carries no load beyond the
* block's own capacitor.
* DC: kc swept 0..255. Endpoint line: lsb = (v255 - v0)/255.
*   v_code0, v_code255   end voltages (V); span_frac = (v255 - v0)/vdd
*   lsb_mv               mean step (mV)
*   dnl_max_lsb          largest |step/lsb - 1|;  dnl_min_lsb the most negative
*   inl_max_lsb          largest |v - (v0 + code lsb)|/lsb
*   monotonic            1 if every one of the 255 steps is positive, else 0
*   min_step_lsb         smallest step over lsb
*   worst_dnl_code       the code at the bottom of the step with the largest |dnl|
*   dnl_mid_lsb          dnl of the mid-code carry, the step 127 -> 128 (every bit flips)
*   dnl_bnd_max_lsb      largest |dnl| of the 15 steps between segments
*   dnl_in_max_lsb       largest |dnl| of the 240 steps inside segments
*   pwr_uw               mean power from vdd over the 256 codes (uW)
* Transient: code 64 -> 128 at 0.1 us (fine tap 0), 128 -> 72 at 1.1 us,
* 72 -> 136 at 2.1 us (fine tap 8), 136 -> 127 at 3.1 us, then from 3.2 us
* the code toggles 127 / 128 every 8 ns (125 MHz update, every bit changes:
* the worst case), and from 4.4 us 133 / 134 (two fine bits change: the
* common case of a sigma-delta that dithers between neighbouring codes).
*   pole_mhz             1/(2 pi tau) from the 10-90% rise of the step to 128
*   pole_dn_mhz          the same for the falling step to 72
*   pole8_mhz            the same for the step to 136
*   tog_err_lsb          mean vtune while toggling 127 / 128, minus (v127 + v128)/2,
*                        in lsb; tog2_err_lsb the same for 133 / 134
*   ripple_mv            peak-to-peak vtune while toggling 127 / 128 (mV);
*                        ripple2_mv for 133 / 134
*   pwr_tog_uw           mean power from vdd while toggling 127 / 128 (uW);
*                        pwr_tog2_uw for 133 / 134; the gate charge of the code
*                        inputs comes from the code sources (the logic)

Vdd vdd 0 {vdd}
Vk kc kt DC 0 PWL(0 64 0.1u 64 0.1001u 128 1.1u 128 1.1001u 72 2.1u 72 2.1001u 136
+ 3.1u 136 3.1001u 127 4.4u 127 4.4001u 133)
Vtog kt 0 DC 0 PULSE(0 1 3.2u 1p 1p 8n 16n)

Bb0 b0 0 V = {vdd}*(floor((v(kc)+0.5)/1)   - 2*floor((v(kc)+0.5)/2))
Bb1 b1 0 V = {vdd}*(floor((v(kc)+0.5)/2)   - 2*floor((v(kc)+0.5)/4))
Bb2 b2 0 V = {vdd}*(floor((v(kc)+0.5)/4)   - 2*floor((v(kc)+0.5)/8))
Bb3 b3 0 V = {vdd}*(floor((v(kc)+0.5)/8)   - 2*floor((v(kc)+0.5)/16))
Bb4 b4 0 V = {vdd}*(floor((v(kc)+0.5)/16)  - 2*floor((v(kc)+0.5)/32))
Bb5 b5 0 V = {vdd}*(floor((v(kc)+0.5)/32)  - 2*floor((v(kc)+0.5)/64))
Bb6 b6 0 V = {vdd}*(floor((v(kc)+0.5)/64)  - 2*floor((v(kc)+0.5)/128))
Bb7 b7 0 V = {vdd}*(floor((v(kc)+0.5)/128) - 2*floor((v(kc)+0.5)/256))
R0 b0 c0 1k
R1 b1 c1 1k
R2 b2 c2 1k
R3 b3 c3 1k
R4 b4 c4 1k
R5 b5 c5 1k
R6 b6 c6 1k
R7 b7 c7 1k
C0 c0 0 20f
C1 c1 0 20f
C2 c2 0 20f
C3 c3 0 20f
C4 c4 0 20f
C5 c5 0 20f
C6 c6 0 20f
C7 c7 0 20f

X1 c7 c6 c5 c4 c3 c2 c1 c0 vtune vdd 0 dac

.options method=trap

.control
* ---- DC transfer ----
* a step is 4.5-4.9 mV: the default reltol (1e-3 of 0.6 V) would leave 0.1 lsb
* of convergence noise in each level, so the sweep runs tighter
option reltol=1e-6 vntol=1e-9
dc Vk 0 255 1
let vo = v(vtune)
let vdd_v = v(vdd)[0]
let lsb = (vo[255] - vo[0])/255
let st = vo[1,255] - vo[0,254]
let dnl = st/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let dnl_min_lsb = vecmin(dnl)
let kk = v(kc)
let inl = (vo - vo[0] - lsb*kk)/lsb
let inl_max_lsb = vecmax(abs(inl))
let min_step_lsb = vecmin(st)/lsb
let monotonic = vecmin(st) gt 0
let v_code0 = vo[0]
let v_code255 = vo[255]
let span_frac = (vo[255] - vo[0])/vdd_v
let lsb_mv = lsb*1e3
let pwr_uw = mean(-i(Vdd))*vdd_v*1e6
print v_code0 v_code255 span_frac lsb_mv
print dnl_max_lsb dnl_min_lsb inl_max_lsb monotonic min_step_lsb pwr_uw
let w = (vecmax(abs(dnl)) eq abs(dnl))*kk[0,254]
let kx = kk[0,254]
let bm = (kx + 1 - 16*floor((kx + 1)/16)) eq 0
let dnl_bnd_max_lsb = vecmax(abs(dnl)*bm)
let dnl_in_max_lsb = vecmax(abs(dnl)*(1 - bm))
print dnl_bnd_max_lsb dnl_in_max_lsb
let worst_dnl_code = vecmax(w)
print worst_dnl_code
let dnl_mid_lsb = dnl[127]
print dnl_mid_lsb
let v64 = vo[64]
let v128 = vo[128]
let v72 = vo[72]
let v136 = vo[136]
let v127 = vo[127]
let v133 = vo[133]
let v134 = vo[134]
set s64 = "$&v64"
set s128 = "$&v128"
set s72 = "$&v72"
set s136 = "$&v136"
set s127 = "$&v127"
set s133 = "$&v133"
set s134 = "$&v134"
set slsb = "$&lsb"
* ---- transient ----
option reltol=1e-3 vntol=1e-6
tran 0.2n 5.6u
let vdd_v = v(vdd)[0]
let a = $s64 + 0.1*($s128 - $s64)
let b = $s64 + 0.9*($s128 - $s64)
meas tran t10a when v(vtune)=$&a rise=1 from=0.1u to=1.1u
meas tran t90a when v(vtune)=$&b rise=1 from=0.1u to=1.1u
let pole_mhz = ln(9)/(2*3.14159265*(t90a - t10a))/1e6
let a = $s72 + 0.9*($s128 - $s72)
let b = $s72 + 0.1*($s128 - $s72)
meas tran t10b when v(vtune)=$&a fall=1 from=1.1u to=2.1u
meas tran t90b when v(vtune)=$&b fall=1 from=1.1u to=2.1u
let pole_dn_mhz = ln(9)/(2*3.14159265*(t90b - t10b))/1e6
let a = $s72 + 0.1*($s136 - $s72)
let b = $s72 + 0.9*($s136 - $s72)
meas tran t10c when v(vtune)=$&a rise=1 from=2.1u to=3.1u
meas tran t90c when v(vtune)=$&b rise=1 from=2.1u to=3.1u
let pole8_mhz = ln(9)/(2*3.14159265*(t90c - t10c))/1e6
meas tran vtog avg v(vtune) from=3.9u to=4.38u
meas tran vmax max v(vtune) from=3.9u to=4.38u
meas tran vmin min v(vtune) from=3.9u to=4.38u
meas tran itog avg i(Vdd) from=3.9u to=4.38u
let tog_err_lsb = (vtog - ($s127 + $s128)/2)/$slsb
let ripple_mv = (vmax - vmin)*1e3
let pwr_tog_uw = -itog*vdd_v*1e6
meas tran vtog2 avg v(vtune) from=5.1u to=5.58u
meas tran vmax2 max v(vtune) from=5.1u to=5.58u
meas tran vmin2 min v(vtune) from=5.1u to=5.58u
meas tran itog2 avg i(Vdd) from=5.1u to=5.58u
let tog2_err_lsb = (vtog2 - ($s133 + $s134)/2)/$slsb
let ripple2_mv = (vmax2 - vmin2)*1e3
let pwr_tog2_uw = -itog2*vdd_v*1e6
print pole_mhz pole_dn_mhz pole8_mhz
print tog_err_lsb ripple_mv pwr_tog_uw tog2_err_lsb ripple2_mv pwr_tog2_uw
.endc
.end
