* blk_por: power-on reset: thresholds, hysteresis, delay, drop-outs, power
*
* DC (each rail swept up, then down, the other at the corner's value):
*   por_dc_v        por_n at the operating point with the corner's rails
*   pwr_uw          power from both rails there, in uW
*   vdd_on_v        vdd where por_n turns on (crosses vdd/2), vdd swept up:
*                   the threshold on the rising rail
*   vdd_off_v       vdd where por_n turns off, vdd swept down
*   vdd_hyst_mv     vdd_on_v - vdd_off_v
*   vdd_margin_mv   1140 mV (low end of vdd's range) - vdd_on_v: por_n must
*                   release at every vdd of the range, so above 0
*   vcc_on_v, vcc_off_v, vcc_hyst_mv, vcc_margin_mv: the same for vcc (por_n
*                   against half the corner's vdd; the margin from 2375 mV)
*   vdd_on_pct, vdd_off_pct, vcc_on_pct, vcc_off_pct: the thresholds in % of
*                   the nominal rails (1.2 V, 2.5 V)
* Transient (por_n loaded by 20 fF):
*   0 - 1 us      vdd and vcc ramp together from 0 V to the corner's rails
*   2.5 - 2.6 us  vcc falls to 50% of its corner value; back up 3.0 - 3.1 us
*   4.0 - 4.1 us  vdd falls to 50% of its corner value; back up 4.5 - 4.6 us
*   por_n is read against half the momentary vdd (a logic level at every
*   rail), and as low while vdd is under 0.3 V, where nothing switches
*   t_rise_us       first rise of por_n through half of vdd, in us
*   delay_ns        that rise minus the time both rails are above their
*                   rising thresholds (vdd_on_v, vcc_on_v from the DC sweeps)
*   low_max_v       highest por_n before that time (it must stay low)
*   fall_vcc_ns     por_n's fall after vcc passes vcc_off_v downwards
*   delay_vcc_ns    por_n's rise after vcc passes vcc_on_v upwards again
*   fall_vdd_ns     por_n's fall after vdd passes vdd_off_v downwards
*   delay_vdd_ns    por_n's rise after vdd passes vdd_on_v upwards again
*   n_rise, n_fall  crossings of por_n through half of vdd: 3 and 2 expected
*   edge_err        |n_rise - 3| + |n_fall - 2|
* A measure or a crossing that is not found turns every figure into nan and
* the bench exits with status 1.

.param vdn={vdd} vcn={vcc}
Vdd vdd 0 DC {vdn} PWL(0 0 1u {vdn} 4.0u {vdn} 4.1u {0.5*vdn} 4.5u {0.5*vdn} 4.6u {vdn})
Vcc vcc 0 DC {vcn} PWL(0 0 1u {vcn} 2.5u {vcn} 2.6u {0.5*vcn} 3.0u {0.5*vcn} 3.1u {vcn})
X1 vdd vcc pn 0 por
Cl pn 0 20f

.options method=trap

.control
let bad = 0
* ---- operating point ----
op
let vdd_n = v(vdd)
let vcc_n = v(vcc)
let por_dc_v = v(pn)
let pwr_uw = (-i(Vdd)*v(vdd) - i(Vcc)*v(vcc))*1e6
set svdd = "$&vdd_n"
set s_pordc = "$&por_dc_v"
set s_pwr = "$&pwr_uw"
* (vectors live in their analysis's plot: figures pass between plots as variables)
* ---- thresholds: DC sweeps up and down (last crossing found) ----
dc Vdd 0 1.3 1m
let d = v(pn) - 0.5*v(vdd)
let n = length(d)
let i = 1
let vdd_on_v = -1
while i lt n
  if d[i-1] lt 0
    if d[i] ge 0
      if v(vdd)[i] gt 0.4
        let vdd_on_v = v(vdd)[i]
      end
    end
  end
  let i = i + 1
end
set s_don = "$&vdd_on_v"
dc Vdd 1.3 0 -1m
let d = v(pn) - 0.5*v(vdd)
let n = length(d)
let i = 1
let vdd_off_v = -1
while i lt n
  if d[i-1] ge 0
    if d[i] lt 0
      if vdd_off_v lt 0
        let vdd_off_v = v(vdd)[i]
      end
    end
  end
  let i = i + 1
end
set s_doff = "$&vdd_off_v"
dc Vcc 0 2.7 2m
let d = v(pn) - 0.5*$svdd
let n = length(d)
let i = 1
let vcc_on_v = -1
while i lt n
  if d[i-1] lt 0
    if d[i] ge 0
      let vcc_on_v = v(vcc)[i]
    end
  end
  let i = i + 1
end
set s_con = "$&vcc_on_v"
dc Vcc 2.7 0 -2m
let d = v(pn) - 0.5*$svdd
let n = length(d)
let i = 1
let vcc_off_v = -1
while i lt n
  if d[i-1] ge 0
    if d[i] lt 0
      if vcc_off_v lt 0
        let vcc_off_v = v(vcc)[i]
      end
    end
  end
  let i = i + 1
end
let vdd_on_v = $s_don
let vdd_off_v = $s_doff
let vcc_on_v = $s_con
set s_coff = "$&vcc_off_v"
if vdd_on_v lt 0
  let bad = 1
  echo "blk_por: no rising crossing of por_n in the vdd sweep"
end
if vdd_off_v lt 0
  let bad = 1
  echo "blk_por: no falling crossing of por_n in the vdd sweep"
end
if vcc_on_v lt 0
  let bad = 1
  echo "blk_por: no rising crossing of por_n in the vcc sweep"
end
if vcc_off_v lt 0
  let bad = 1
  echo "blk_por: no falling crossing of por_n in the vcc sweep"
end
* the transient's crossing levels; a placeholder keeps its meas lines valid
* when a threshold was not found (the run is then void: bad = 1)
let lvd_on = vdd_on_v
let lvd_off = vdd_off_v
let lvc_on = vcc_on_v
let lvc_off = vcc_off_v
if bad gt 0
  let lvd_on = 1.0
  let lvd_off = 0.9
  let lvc_on = 2.0
  let lvc_off = 1.9
end
set s_bad = "$&bad"
* ---- transient ----
tran 1n 5.5u
let bad = $s_bad
let vdd_on_v = $s_don
let vdd_off_v = $s_doff
let vcc_on_v = $s_con
let vcc_off_v = $s_coff
let por_dc_v = $s_pordc
let pwr_uw = $s_pwr
let lvd_on = vdd_on_v
let lvd_off = vdd_off_v
let lvc_on = vcc_on_v
let lvc_off = vcc_off_v
if bad gt 0
  let lvd_on = 1.0
  let lvd_off = 0.9
  let lvc_on = 2.0
  let lvc_off = 1.9
end
let lowv = v(vdd) lt 0.3
let dpn = v(pn) - 0.5*v(vdd) - lowv
let tr1 = -1
let tu1 = -1
let tu2 = -1
let tc1 = -1
let tf1 = -1
let tc2 = -1
let tr2 = -1
let td1 = -1
let tf2 = -1
let td2 = -1
let tr3 = -1
meas tran tr1 when dpn=0 rise=1
meas tran tu1 when v(vdd)=$&lvd_on rise=1
meas tran tu2 when v(vcc)=$&lvc_on rise=1
meas tran tc1 when v(vcc)=$&lvc_off fall=1
meas tran tf1 when dpn=0 fall=1
meas tran tc2 when v(vcc)=$&lvc_on rise=2
meas tran tr2 when dpn=0 rise=2
meas tran td1 when v(vdd)=$&lvd_off fall=1
meas tran tf2 when dpn=0 fall=2
meas tran td2 when v(vdd)=$&lvd_on rise=2
meas tran tr3 when dpn=0 rise=3
if tr1 lt 0
  let bad = 1
end
if tu1 lt 0
  let bad = 1
end
if tu2 lt 0
  let bad = 1
end
if tc1 lt 0
  let bad = 1
end
if tf1 lt 0
  let bad = 1
end
if tc2 lt 0
  let bad = 1
end
if tr2 lt 0
  let bad = 1
end
if td1 lt 0
  let bad = 1
end
if tf2 lt 0
  let bad = 1
end
if td2 lt 0
  let bad = 1
end
if tr3 lt 0
  let bad = 1
end
let tup = tu1
if tu2 gt tu1
  let tup = tu2
end
if tup le 0
  let tup = 1e-9
end
let t_rise_us = tr1*1e6
let delay_ns = (tr1 - tup)*1e9
let low_max_v = -1
meas tran low_max_v max v(pn) from=0 to=$&tup
if low_max_v lt 0
  let bad = 1
end
let fall_vcc_ns = (tf1 - tc1)*1e9
let delay_vcc_ns = (tr2 - tc2)*1e9
let fall_vdd_ns = (tf2 - td1)*1e9
let delay_vdd_ns = (tr3 - td2)*1e9
* edges of por_n (at every time point of the run)
let b = dpn gt 0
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
* ---- figures ----
let vdd_hyst_mv = (vdd_on_v - vdd_off_v)*1e3
let vcc_hyst_mv = (vcc_on_v - vcc_off_v)*1e3
let vdd_margin_mv = 1140 - vdd_on_v*1e3
let vcc_margin_mv = 2375 - vcc_on_v*1e3
let vdd_on_pct = 100*vdd_on_v/1.2
let vdd_off_pct = 100*vdd_off_v/1.2
let vcc_on_pct = 100*vcc_on_v/2.5
let vcc_off_pct = 100*vcc_off_v/2.5
if bad gt 0
  echo "blk_por: a measure found nothing; every figure is void"
  echo "por_dc_v = nan"
  echo "pwr_uw = nan"
  echo "vdd_on_v = nan"
  echo "vdd_off_v = nan"
  echo "vdd_hyst_mv = nan"
  echo "vdd_margin_mv = nan"
  echo "vcc_on_v = nan"
  echo "vcc_off_v = nan"
  echo "vcc_hyst_mv = nan"
  echo "vcc_margin_mv = nan"
  echo "vdd_on_pct = nan"
  echo "vdd_off_pct = nan"
  echo "vcc_on_pct = nan"
  echo "vcc_off_pct = nan"
  echo "t_rise_us = nan"
  echo "delay_ns = nan"
  echo "low_max_v = nan"
  echo "fall_vcc_ns = nan"
  echo "delay_vcc_ns = nan"
  echo "fall_vdd_ns = nan"
  echo "delay_vdd_ns = nan"
  echo "n_rise = nan"
  echo "n_fall = nan"
  echo "edge_err = nan"
  quit 1
end
print por_dc_v pwr_uw
print vdd_on_v vdd_off_v vdd_hyst_mv vdd_margin_mv
print vcc_on_v vcc_off_v vcc_hyst_mv vcc_margin_mv
print vdd_on_pct vdd_off_pct vcc_on_pct vcc_off_pct
print t_rise_us delay_ns low_max_v
print fall_vcc_ns delay_vcc_ns fall_vdd_ns delay_vdd_ns
print n_rise n_fall edge_err
.endc
.end
