* kabel-octa behavioural view of osc_array (same subcircuit name and ports)
*
* A phase-domain model, for closing the loop before transistors: an I/Q
* oscillator, x = cos(phi) and y = sin(phi) on two 1 F nodes, at
*   f = f16 + kband (16 - band) + kv 0.3 tanh((vtune - vmid)/0.3)
* with a slow amplitude control (lam) that holds x^2 + y^2 at 1. Each
* injection pulse (pls_p - pls_n > 0.1 V) turns phi toward the locked phase
* at -(beta / tpw) sin(phi - phi_lock), so one pulse removes about beta of a
* small phase error. Core k's bases carry vbb +- (amp/2) sin(phi - k pi/4):
* core k+1 lags core k by 45 degrees. At the locked phase (3 pi / 2) core 2
* falls through zero at the pulse's centre, as the transistor cores do
* (doc/datasheet.md, oscillator). The collectors draw the cores' mean
* current; the replica injection stage is a transconductor of the mid-pulse
* edge into 200 ohm loads. Numbers are those of the transistor array at the
* typical corner, to within a few percent.
.subckt osc_array c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n
+ bt0 bt1 bt2 bt3 band4 band3 band2 band1 band0 vtune pls_p pls_n mid_p mid_n
+ rk_p rk_n en vbb vtn vbi vdd_osc vdd gnd
.param f16=13.8g kband=70meg kv=1.0g vmid=0.6 amp=0.7 beta=0.06 tpw=35p iinj=1.6m
Bon on gnd v = v(en) > v(vdd)/2 ? 1 : 0
Bbank bk gnd v = (v(band0)>v(vdd)/2 ? 1 : 0) + 2*(v(band1)>v(vdd)/2 ? 1 : 0) + 4*(v(band2)>v(vdd)/2 ? 1 : 0)
+ + 8*(v(band3)>v(vdd)/2 ? 1 : 0) + 16*(v(band4)>v(vdd)/2 ? 1 : 0)
Bpul pul gnd v = (v(pls_p) - v(pls_n)) > 0.1 ? 1 : 0
* the I/Q integrators (1 F each); w the angular frequency, r2 = x^2 + y^2
Bw w gnd v = 6.283185307 * ({f16} + {kband}*(16 - v(bk)) + {kv}*0.3*tanh((v(vtune)-{vmid})/0.3))
Binj wi gnd v = -({beta}/{tpw}) * v(pul) * (v(y)*cos(4.712388980) - v(x)*sin(4.712388980))
Cx x gnd 1
Cy y gnd 1
* DC paths for the operating point (time constant 1e9 s)
Rx x gnd 1g
Ry y gnd 1g
Bx gnd x i = -(v(w) + v(wi))*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x)
By gnd y i = (v(w) + v(wi))*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y)
.ic v(x)=1 v(y)=0
* the cores' bases (the swing follows the enable)
Ba a2 gnd v = v(on) * {amp}/2
Bb0p b0p gnd v = v(vbb) + v(a2)*v(y)
Bb0n b0n gnd v = v(vbb) - v(a2)*v(y)
Bb1p b1p gnd v = v(vbb) + v(a2)*(v(y)*0.707106781 - v(x)*0.707106781)
Bb1n b1n gnd v = v(vbb) - v(a2)*(v(y)*0.707106781 - v(x)*0.707106781)
Bb2p b2p gnd v = v(vbb) - v(a2)*v(x)
Bb2n b2n gnd v = v(vbb) + v(a2)*v(x)
Bb3p b3p gnd v = v(vbb) + v(a2)*(-v(y)*0.707106781 - v(x)*0.707106781)
Bb3n b3n gnd v = v(vbb) - v(a2)*(-v(y)*0.707106781 - v(x)*0.707106781)
* the cores' mean current from the collector coils, 4 mA a side
Icp0 c0p gnd 4m
Icn0 c0n gnd 4m
Icp1 c1p gnd 4m
Icn1 c1n gnd 4m
Icp2 c2p gnd 4m
Icn2 c2n gnd 4m
Icp3 c3p gnd 4m
Icn3 c3n gnd 4m
* centre taps held at vbb
Rbt0 vbb bt0 55
Rbt1 vbb bt1 55
Rbt2 vbb bt2 55
Rbt3 vbb bt3 55
* replica injection stage into 200 ohm loads
Rrp vdd_osc rk_p 200
Rrn vdd_osc rk_n 200
Brp rk_n gnd i = v(on) * {iinj} * (1 + tanh((v(mid_p)-v(mid_n))/0.08)) / 2
Brn rk_p gnd i = v(on) * {iinj} * (1 - tanh((v(mid_p)-v(mid_n))/0.08)) / 2
.ends osc_array
