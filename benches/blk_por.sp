* blk_por: power-on reset: ramps from 0 V, thresholds, delay, drop-outs, power
*
* Transient (por_n loaded by 20 fF):
*   0 - 1 us      vdd and vcc ramp together from 0 V to nominal
*   2.5 - 2.6 us  vcc falls to 60% of its corner value; back up 3.0 - 3.1 us
*   4.0 - 4.1 us  vdd falls to 60% of its corner value; back up 4.5 - 4.6 us
* (the ramps end at the corner's rails; "85%" below is 85% of the nominal
* rails, 1.02 V and 2.125 V, since the thresholds are absolute)
* Figures:
*   t_rise_us       first rise of por_n through half the corner's vdd, in us
*   delay_ns        that rise minus the time both rails are above 85%
*   low_max_v       highest por_n before 0.8 us (it must stay low)
*   fall_vcc_ns     por_n's fall after vcc passes 85% downwards
*   delay_vcc_ns    por_n's rise after vcc passes 85% upwards again
*   fall_vdd_ns     por_n's fall after vdd passes 85% downwards
*   delay_vdd_ns    por_n's rise after vdd passes 85% upwards again
*   n_rise, n_fall  crossings of por_n through vdd/2: 3 and 2 expected
*   edge_err        |n_rise - 3| + |n_fall - 2|
* DC:
*   por_dc_v        por_n at the operating point with both rails nominal
*   pwr_uw          power from both rails there, in uW
*   vdd_on_pct      vdd (% of 1.2 V) where por_n turns on, vdd swept up, vcc at
*                   the corner's value
*   vdd_off_pct     the same, vdd swept down (hysteresis)
*   vcc_on_pct      vcc (% of 2.5 V) where por_n turns on, vcc swept up, vdd at
*                   the corner's value
*   vcc_off_pct     the same, vcc swept down

.param vdn={vdd} vcn={vcc}
Vdd vdd 0 DC {vdn} PWL(0 0 1u {vdn} 4.0u {vdn} 4.1u {0.6*vdn} 4.5u {0.6*vdn} 4.6u {vdn})
Vcc vcc 0 DC {vcn} PWL(0 0 1u {vcn} 2.5u {vcn} 2.6u {0.6*vcn} 3.0u {0.6*vcn} 3.1u {vcn})
X1 vdd vcc pn 0 por
Cl pn 0 20f

.options method=trap

.control
* ---- operating point ----
op
let vdd_n = v(vdd)
let vcc_n = v(vcc)
let por_dc_v = v(pn)
let pwr_uw = (-i(Vdd)*v(vdd) - i(Vcc)*v(vcc))*1e6
print por_dc_v pwr_uw
set svdd = "$&vdd_n"
set svcc = "$&vcc_n"
* ---- thresholds: DC sweeps up and down ----
dc Vdd 0 1.3 2m
let d = v(pn) - 0.5*v(vdd)
let n = length(d)
let i = 1
let vdd_on_pct = -1
while i lt n
  if d[i-1] lt 0
    if d[i] ge 0
      if v(vdd)[i] gt 0.5
        let vdd_on_pct = 100*v(vdd)[i]/1.2
      end
    end
  end
  let i = i + 1
end
print vdd_on_pct
dc Vdd 1.3 0 -2m
let d = v(pn) - 0.5*v(vdd)
let n = length(d)
let i = 1
let vdd_off_pct = -1
while i lt n
  if d[i-1] ge 0
    if d[i] lt 0
      if vdd_off_pct lt 0
        let vdd_off_pct = 100*v(vdd)[i]/1.2
      end
    end
  end
  let i = i + 1
end
print vdd_off_pct
dc Vcc 0 2.7 4m
let d = v(pn) - 0.5*$svdd
let n = length(d)
let i = 1
let vcc_on_pct = -1
while i lt n
  if d[i-1] lt 0
    if d[i] ge 0
      let vcc_on_pct = 100*v(vcc)[i]/2.5
    end
  end
  let i = i + 1
end
print vcc_on_pct
dc Vcc 2.7 0 -4m
let d = v(pn) - 0.5*$svdd
let n = length(d)
let i = 1
let vcc_off_pct = -1
while i lt n
  if d[i-1] ge 0
    if d[i] lt 0
      if vcc_off_pct lt 0
        let vcc_off_pct = 100*v(vcc)[i]/2.5
      end
    end
  end
  let i = i + 1
end
print vcc_off_pct
* ---- transient ----
tran 1n 5.5u
let vh = $svdd/2
meas tran tr1 when v(pn)=$&vh rise=1
meas tran tu1 when v(vdd)=1.02 rise=1
meas tran tu2 when v(vcc)=2.125 rise=1
let tup = tu1
if tu2 gt tu1
  let tup = tu2
end
let t_rise_us = tr1*1e6
let delay_ns = (tr1 - tup)*1e9
meas tran low_max_v max v(pn) from=0 to=0.8u
meas tran tc1 when v(vcc)=2.125 fall=1
meas tran tf1 when v(pn)=$&vh fall=1
meas tran tc2 when v(vcc)=2.125 rise=2
meas tran tr2 when v(pn)=$&vh rise=2
meas tran td1 when v(vdd)=1.02 fall=1
meas tran tf2 when v(pn)=$&vh fall=2
meas tran td2 when v(vdd)=1.02 rise=2
meas tran tr3 when v(pn)=$&vh rise=3
let fall_vcc_ns = (tf1 - tc1)*1e9
let delay_vcc_ns = (tr2 - tc2)*1e9
let fall_vdd_ns = (tf2 - td1)*1e9
let delay_vdd_ns = (tr3 - td2)*1e9
print t_rise_us delay_ns low_max_v
print fall_vcc_ns delay_vcc_ns fall_vdd_ns delay_vdd_ns
* edges of por_n
linearize v(pn)
let vh = $svdd/2
let b = v(pn) gt vh
let n = length(b)
let i = 1
let n_rise = 0
let n_fall = 0
while i lt n
  if b[i] gt b[i-1]
    let n_rise = n_rise + 1
  end
  if b[i] lt b[i-1]
    let n_fall = n_fall + 1
  end
  let i = i + 1
end
let edge_err = abs(n_rise - 3) + abs(n_fall - 2)
print n_rise n_fall edge_err
.endc
.end
