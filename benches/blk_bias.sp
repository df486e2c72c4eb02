* blk_bias: bias block (vcs, vbb, vbi, vtn): DC points, loads, output impedance,
* start-up from zero volts, device stress and power. The block has no reset
* input (design review, F1).
*
* Figures of the CML tail bias vcs:
*   vcs_v          vcs at the DC point (vbb loaded by 16 mA)
*   i_tail_ma      current of a test tail, npn13G2 Nx=4 with R_E = 150 ohm
*                  (rppd), collector at vcc - 1.5 V; design value 2.0 mA
*   rout_ohm       DC output resistance of vcs under a further 0.25 mA
*   i_tail_load_ma the test tail's current under that load
*   zout_max_ohm   largest output impedance of vcs from 1 MHz to 20 GHz
*   zout_max_ghz   where it occurs
*   recover_high_mv distance of vcs at 200 ns from its DC point after vcs was
*                  held at 1.5 V (0.3 V above its highest corner value) until
*                  5 ns: no latch high
* Figures of the oscillator's biases (DC point: vbb loaded by 16 mA, vbi by
* nothing, vtn by gates only):
*   vbb_v, vbi_v, vtn_v   the three outputs
*   vbb_err_mv     vbb minus (Vbe + 0.15 V) of an independent npn13G2 Nx=8,
*                  diode-connected, emitter on an ideal 0.15 V, at twice the
*                  test tail's current (4 mA at tt): a core device at its own
*                  density, which follows the tails' rppd corner as the
*                  sinks do (vtn); limit +-20 mV
*   vbb_err_4ma_mv the same at a fixed 4 mA
*   vbi_err_mv     vbi against the same reference
*   vbb_drop_mv    DC drop of vbb for a load from 0 to 16 mA
*   rout_vbb_ohm   vbb_drop_mv / 16 mA
*   vbi_drop_mv    DC drop of vbi under a 0.2 mA load
*   i_ref_ma       current of a w=4u l=0.26u sg13_lv_nmos, gate at vtn, drain
*                  at 0.175 V (the cores' emitter sinks' drain voltage, 0.16-
*                  0.19 V over the corners: osc_array, osc_core's header);
*                  0.25 mA +-15% (0.2125-0.2875)
*   i_ref_160mv_ma, i_ref_190mv_ma  the same with its drain at 0.16 V and
*                  0.19 V, the ends of the sinks' drain range
*   i_vtn_ref_ma   the block's own reference current (Mr)
*   vtn_drain_mv   the block's own reference's (Mr's) drain voltage (design
*                  175 mV)
*   i_follower_ma  vbb's follower (from vcc) at the DC point; the rest of the
*                  load comes from vdd through the pass device
*   i_pass_ma      the pass device's current
*   zout_vbb_max_ohm / zout_vbb_max_ghz  largest |Z| of vbb from 1 MHz to
*                  1 GHz at 16 mA, without osc_array's centre-tap capacitors
*   zout_vbb_14g_ohm |Z| of vbb at 14 GHz, the same way
* Device stress, worst over the DC points with 16 mA and with no load on vbb:
*   vce_max_v      largest Vce of the block's npn13G2; vce_limit_v is the
*                  model card's vce_max (1.6 V)
*   ib_min_ua      the most negative (smallest) base current of the block's
*                  npn13G2 (a negative value is a reversed base current)
*   mos_vmax_v     largest voltage across any pair of terminals of the
*                  block's MOS; at most vdd
* Power:
*   power_mw       the whole block from vcc and vdd, vbb loaded by 16 mA
*   power_noload_mw the same with no load on vbb: the block's own power
*   load_share_mw  power_mw - power_noload_mw: what the 16 mA on vbb adds
* Start-up from zero volts (vdd and vcc ramped from 0 in 200 ns, no load on
* vbb, osc_array's loads on the outputs):
*   start_vcs_mv, start_vbb_mv, start_vtn_mv  |output at 1.2 us - its DC
*                  point with no load|: the loops reach the one operating
*                  point by themselves
*   settle_vcs_ns, settle_vbb_ns, settle_vtn_ns  time from the start of the
*                  ramp until the output stays within 3 mV (vcs) or 2 mV of
*                  its value at 1.2 us
*   start_vtn_max_v the highest vtn during the start-up
* Load step on vbb, 0 to 16 mA in 1 ns (the oscillator's enable) at 20 ns:
*   vbb_step_dip_mv   largest deviation of vbb from its value before the step
*   vbb_step_settle_ns time from the step until vbb stays within 2 mV of its
*                  final value
*   vbb_release_mv    largest deviation when the 16 mA goes back to 0 in 1 ns
* Latch test of vbb (16 mA load):
*   vbb_recover_high_mv distance of vbb at 200 ns from vbb_v after vbb was
*                  held at 1.8 V until 5 ns
* The stress lines, the power split and i_vtn_ref_ma read devices inside the
* block by name (x1.xq1, x1.xmps, ...): renaming or adding a device there
* needs this bench changed with it, or it fails or misses the new device.

Vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
Vcc vcc 0 dc {vcc} pwl(0 0 200n {vcc})
X1 vcs vbb vbi vtn vdd vcc 0 bias

* test tail: Nx=4 at 0.5 mA per unit; R_E 150 ohm (w=4u l=2.045u is 150.0 ohm at tt)
Vct ct 0 {vcc-1.5}
Xt ct vcs et 0 npn13G2 Nx=4
Xre et 0 0 rppd w=4u l=2.045u
Iload vcs 0 dc 0 ac 0

* osc_array on vbb: four centre taps of 15 ohm and 2 pF each (lumped), and
* the DC load (core base currents and the injection and idle pairs' tails):
* 16 mA at the DC points, 0 in the start-up transient
Rtap vbb tap 3.75
Ctap tap 0 8p
Ivbb vbb 0 dc 16m ac 0 pwl(0 0 1n 0)
* osc_array on vtn: its 5 kohm and 600 fF plus the sink gates (about 3 pF)
Rvt vtn vtng 5k
Cvt vtng 0 3.6p
* vbi: DC load for vbi_drop_mv only
Ivbi vbi 0 dc 0

* bench replicas: Vbe of a core device (Nx=8) plus an ideal 0.15 V, at twice
* the test tail's current (a core's current follows the tails' corner) and
* at a fixed 4 mA
Frep rb 0 Vct 2
Xrep rb rb re 0 npn13G2 Nx=8
Vre re 0 0.15
Irep4 0 rb4 4m
Xrep4 rb4 rb4 re4 0 npn13G2 Nx=8
Vre4 re4 0 0.15
* the vtn reference's contract: w=4u l=0.26u, gate on vtn, drain at 0.175 V
* (and at 0.16 V and 0.19 V)
Vsk sk 0 0.175
Xsk sk vtn 0 0 sg13_lv_nmos w=4u l=0.26u
Vsk2 sk2 0 0.16
Xsk2 sk2 vtn 0 0 sg13_lv_nmos w=4u l=0.26u
Vsk3 sk3 0 0.19
Xsk3 sk3 vtn 0 0 sg13_lv_nmos w=4u l=0.26u

* latch tests: ideal switches hold vcs at 1.5 V, or vbb at 1.8 V, until 5 ns
* of the transient that closes them; open in every other analysis
Vhi vhi 0 1.8
Vhic vhic 0 1.5
Vsw swc 0 dc 0 pwl(0 0 1n 0)
Shi vcs vhic swc 0 swhi
Vswb swb 0 dc 0 pwl(0 0 1n 0)
Shb vbb vhi swb 0 swhi
.model swhi sw vt=0.5 vh=0.1 ron=10 roff=1e12

.options method=trap
.control
set s_vce = -10
set s_ib = 1e9
set s_mos = 0
* ---- DC points: vbb at 16 mA (k = 0), then with no load (k = 1) ----
let k = 0
while k < 2
  if k = 1
    alter Ivbb dc=0
  end
  op
* ---- stress: every npn13G2 (Vce, base current) and MOS (largest voltage between two terminals) of the block ----
  let tv = v(x1.k1) - v(x1.ve)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xq1.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.k2) - v(x1.e2)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xq2.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.c1) - v(x1.k1)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqx1.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.c2) - v(x1.k2)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqx2.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.a4) - v(x1.ea)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xq4.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.x) - v(x1.ea)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xq5.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.ea) - v(x1.e6)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xq6.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.k3) - v(vcs)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xq3.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.pg) - v(x1.ei)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqi.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(vtn) - v(x1.ec)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqc.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.vq) - v(x1.eq)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqq.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(vdd) - v(x1.er)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqr.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.g) - v(x1.es)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqs.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.xk) - 0
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqg.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.x2) - v(x1.xk)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqk.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(vcc) - v(x1.cfd)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqfd.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.cf) - v(vbb)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqf.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.cs1) - v(x1.bdn)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqs1.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.bdn) - v(x1.et)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqt.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(vdd) - v(x1.ern)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqrn.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tv = v(x1.gp) - v(x1.ern)
  if tv > $s_vce
    set s_vce = "$&tv"
  end
  let tb = @q.x1.xqn.qnpn13g2[ib]*1e6
  if tb < $s_ib
    set s_ib = "$&tb"
  end
  let tm = abs(v(x1.pd) - v(x1.pg))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.pd) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.pg) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.d2) - v(x1.pg))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.d2) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.pg) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.ec) - v(vtn))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.ec) - 0)
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(vtn) - 0)
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(vtn) - v(x1.pg))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(vtn) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.pg) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.vq) - v(x1.pg))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.vq) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.pg) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.g) - v(x1.pg))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.g) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.pg) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(vbb) - v(x1.gp))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(vbb) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let tm = abs(v(x1.gp) - v(vdd))
  if tm > $s_mos
    set s_mos = "$&tm"
  end
  let pw = -(i(Vcc)*v(vcc) + i(Vdd)*v(vdd))*1e3
  if k = 0
    set s_pw = "$&pw"
    let vcs_v = v(vcs)
    let i_tail_ma = -i(Vct)*1e3
    let vbb_v = v(vbb)
    let vbi_v = v(vbi)
    let vtn_v = v(vtn)
    let vbb_err_mv = (v(vbb) - v(rb))*1e3
    let vbb_err_4ma_mv = (v(vbb) - v(rb4))*1e3
    let vbi_err_mv = (v(vbi) - v(rb))*1e3
    let i_ref_ma = -i(Vsk)*1e3
    let i_ref_160mv_ma = -i(Vsk2)*1e3
    let i_ref_190mv_ma = -i(Vsk3)*1e3
    let i_vtn_ref_ma = @n.x1.xmr.nsg13_lv_nmos[ids]*1e3
    let vtn_drain_mv = v(x1.ec)*1e3
    let i_follower_ma = @q.x1.xqf.qnpn13g2[ic]*1e3
    let i_pass_ma = abs(@n.x1.xmps.nsg13_lv_pmos[ids])*1e3
    set s_vcs = "$&vcs_v"
    let rail_dd = v(vdd)
    let rail_cc = v(vcc)
    set s_vdd = "$&rail_dd"
    set s_vcc = "$&rail_cc"
    set s_itail = "$&i_tail_ma"
    set s_vbb = "$&vbb_v"
    set s_vbi = "$&vbi_v"
    set s_vtn = "$&vtn_v"
    set s_err = "$&vbb_err_mv"
    set s_err4 = "$&vbb_err_4ma_mv"
    set s_erri = "$&vbi_err_mv"
    set s_iref = "$&i_ref_ma"
    set s_iref2 = "$&i_ref_160mv_ma"
    set s_iref3 = "$&i_ref_190mv_ma"
    set s_ivr = "$&i_vtn_ref_ma"
    set s_rdr = "$&vtn_drain_mv"
    set s_if = "$&i_follower_ma"
    set s_ip = "$&i_pass_ma"
  else
    set s_pw0 = "$&pw"
    let vbb0 = v(vbb)
    let vcs0 = v(vcs)
    let vtn0 = v(vtn)
    set s_vbb0 = "$&vbb0"
    set s_vcs0 = "$&vcs0"
    set s_vtn0 = "$&vtn0"
  end
  let k = k + 1
end
* ---- a further 0.25 mA on vcs (vbb with no load) ----
alter Iload dc=0.25m
op
let rout_ohm = ($s_vcs0 - v(vcs))/0.25m
let i_tail_load_ma = -i(Vct)*1e3
set s_rout = "$&rout_ohm"
set s_itl = "$&i_tail_load_ma"
alter Iload dc=0
* ---- vbb at 16 mA again; then 0.2 mA on vbi ----
alter Ivbb dc=16m
alter Ivbi dc=0.2m
op
let vbi_drop_mv = ($s_vbi - v(vbi))*1e3
set s_vidrop = "$&vbi_drop_mv"
alter Ivbi dc=0
* ---- output impedance of vcs ----
alter @Iload[acmag] = 1
ac dec 20 1meg 20g
let zo = mag(v(vcs))
let zmax = zo[0]
let fzmax = frequency[0]
let n = 1
while n < length(zo)
  if zo[n] > zmax
    let zmax = zo[n]
    let fzmax = frequency[n]
  end
  let n = n + 1
end
let fzmax = real(fzmax)
set s_zmax = "$&zmax"
set s_fz = "$&fzmax"
* ---- output impedance of vbb at 16 mA, centre-tap capacitors removed ----
alter @Iload[acmag] = 0
alter @Ivbb[acmag] = 1
alter @Rtap[resistance] = 1e12
ac dec 20 1meg 14g
let zb = mag(v(vbb))
let zbmax = zb[0]
let fzbmax = frequency[0]
let n = 1
while n < length(zb)
  if frequency[n] le 1.0001e9
    if zb[n] > zbmax
      let zbmax = zb[n]
      let fzbmax = frequency[n]
    end
  end
  let n = n + 1
end
let fzbmax = real(fzbmax)
let zb14 = zb[length(zb)-1]
set s_zbmax = "$&zbmax"
set s_fzb = "$&fzbmax"
set s_zb14 = "$&zb14"
alter @Rtap[resistance] = 3.75
alter @Ivbb[acmag] = 0
* ---- start-up: rails ramped from 0 V in 200 ns, no load on vbb ----
alter Ivbb dc=0
tran 50p 1.2u 0 50p uic
let ncs = length(v(vcs))-1
let fcs = v(vcs)[ncs]
let fbb = v(vbb)[ncs]
let ftn = v(vtn)[ncs]
let start_vcs_mv = abs(fcs - $s_vcs0)*1e3
let start_vbb_mv = abs(fbb - $s_vbb0)*1e3
let start_vtn_mv = abs(ftn - $s_vtn0)*1e3
let ecs = abs(v(vcs) - fcs)
let ebb = abs(v(vbb) - fbb)
let etn = abs(v(vtn) - ftn)
meas tran tscs when ecs=3m cross=last
meas tran tsbb when ebb=2m cross=last
meas tran tstn when etn=2m cross=last
meas tran vtnmax max v(vtn)
let settle_vcs_ns = tscs*1e9
let settle_vbb_ns = tsbb*1e9
let settle_vtn_ns = tstn*1e9
set s_scs = "$&start_vcs_mv"
set s_sbb = "$&start_vbb_mv"
set s_stn = "$&start_vtn_mv"
set s_tcs = "$&settle_vcs_ns"
set s_tbb = "$&settle_vbb_ns"
set s_ttn = "$&settle_vtn_ns"
set s_vtnmax = "$&vtnmax"
* ---- load step on vbb, 0 to 16 mA at 20 ns, back to 0 at 120 ns; rails
* steady from here on ----
alter Vdd pwl=[ 0 $s_vdd 1n $s_vdd ]
alter Vcc pwl=[ 0 $s_vcc 1n $s_vcc ]
alter Ivbb pwl=[ 0 0 20n 0 21n 16m 120n 16m 121n 0 ]
tran 20p 220n 0 20p
meas tran vb0 find v(vbb) at=19n
meas tran vb1 find v(vbb) at=119n
let dv = abs(v(vbb) - vb0)
meas tran dip max dv from=20n to=120n
let vbb_step_dip_mv = dip*1e3
let estep = abs(v(vbb) - vb1)
meas tran tsst when estep=2m cross=last from=20n to=119n
let vbb_step_settle_ns = (tsst - 20n)*1e9
let dr = abs(v(vbb) - vb1)
meas tran rel max dr from=120n to=220n
let vbb_release_mv = rel*1e3
set s_dip = "$&vbb_step_dip_mv"
set s_sst = "$&vbb_step_settle_ns"
set s_rel = "$&vbb_release_mv"
* ---- vcs held at 1.5 V until 5 ns: the loop must come back, not latch ----
alter Ivbb pwl=[ 0 0 1n 0 ]
alter Vsw pwl=[ 0 1 5n 1 5.1n 0 ]
tran 20p 200n 0 20p
let vhi = v(vcs)[length(v(vcs))-1]
let recover_high_mv = abs(vhi - $s_vcs0)*1e3
set s_rec = "$&recover_high_mv"
alter Vsw pwl=[ 0 0 1n 0 ]
* ---- vbb held at 1.8 V until 5 ns, 16 mA load ----
alter Ivbb pwl=[ 0 16m 1n 16m ]
alter Vswb pwl=[ 0 1 5n 1 5.1n 0 ]
tran 20p 200n 0 20p
let vbhi = v(vbb)[length(v(vbb))-1]
let vbb_recover_high_mv = abs(vbhi - $s_vbb)*1e3
* ---- figures ----
let vcs_v = $s_vcs
let i_tail_ma = $s_itail
let rout_ohm = $s_rout
let i_tail_load_ma = $s_itl
let zout_max_ohm = $s_zmax
let zout_max_ghz = $s_fz/1e9
let recover_high_mv = $s_rec
let vbb_v = $s_vbb
let vbi_v = $s_vbi
let vtn_v = $s_vtn
let vbb_err_mv = $s_err
let vbb_err_4ma_mv = $s_err4
let vbi_err_mv = $s_erri
let vbb_drop_mv = ($s_vbb0 - $s_vbb)*1e3
let rout_vbb_ohm = vbb_drop_mv/16
let vbi_drop_mv = $s_vidrop
let i_ref_ma = $s_iref
let i_ref_160mv_ma = $s_iref2
let i_ref_190mv_ma = $s_iref3
let i_vtn_ref_ma = $s_ivr
let vtn_drain_mv = $s_rdr
let i_follower_ma = $s_if
let i_pass_ma = $s_ip
let zout_vbb_max_ohm = $s_zbmax
let zout_vbb_max_ghz = $s_fzb/1e9
let zout_vbb_14g_ohm = $s_zb14
let vce_max_v = $s_vce
let vce_limit_v = 1.6
let ib_min_ua = $s_ib
let mos_vmax_v = $s_mos
let power_mw = $s_pw
let power_noload_mw = $s_pw0
let load_share_mw = power_mw - power_noload_mw
let start_vcs_mv = $s_scs
let start_vbb_mv = $s_sbb
let start_vtn_mv = $s_stn
let settle_vcs_ns = $s_tcs
let settle_vbb_ns = $s_tbb
let settle_vtn_ns = $s_ttn
let start_vtn_max_v = $s_vtnmax
let vbb_step_dip_mv = $s_dip
let vbb_step_settle_ns = $s_sst
let vbb_release_mv = $s_rel
print vcs_v
print i_tail_ma
print rout_ohm
print i_tail_load_ma
print zout_max_ohm
print zout_max_ghz
print recover_high_mv
print vbb_v
print vbi_v
print vtn_v
print vbb_err_mv
print vbb_err_4ma_mv
print vbi_err_mv
print vbb_drop_mv
print rout_vbb_ohm
print vbi_drop_mv
print i_ref_ma
print i_ref_160mv_ma
print i_ref_190mv_ma
print i_vtn_ref_ma
print vtn_drain_mv
print i_follower_ma
print i_pass_ma
print zout_vbb_max_ohm
print zout_vbb_max_ghz
print zout_vbb_14g_ohm
print vce_max_v
print vce_limit_v
print ib_min_ua
print mos_vmax_v
print power_mw
print power_noload_mw
print load_share_mw
print start_vcs_mv
print start_vbb_mv
print start_vtn_mv
print settle_vcs_ns
print settle_vbb_ns
print settle_vtn_ns
print start_vtn_max_v
print vbb_step_dip_mv
print vbb_step_settle_ns
print vbb_release_mv
print vbb_recover_high_mv
.endc
.end
