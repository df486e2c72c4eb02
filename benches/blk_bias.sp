* blk_bias: bias block (vcs, vbb, vbi, vtn): DC points, loads, output impedance, reset and start-up
*
* Figures of the CML tail bias vcs (unchanged definitions):
*   vcs_v          vcs at the DC point (por_n high)
*   i_tail_ma      current of a test tail, npn13G2 Nx=4 with R_E = 150 ohm
*                  (rppd), collector at vcc - 1.5 V; design value 2.0 mA
*   rout_ohm       DC output resistance of vcs: its drop under a further
*                  0.25 mA load (about the tails' base currents at slow_hot)
*   i_tail_load_ma the test tail's current under that load
*   vcs_reset_mv   vcs while por_n is low
*   settle_ns      time from por_n rising (10 ns) until vcs stays within
*                  3 mV (1% of the 0.3 V on R_E) of its final value
*   zout_max_ohm   largest output impedance of vcs from 1 MHz to 20 GHz
*   zout_max_ghz   where it occurs (between the loop's bandwidth and Cdec)
*   recover_high_mv distance of vcs at 200 ns from vcs_v after vcs was held
*                  at 1.8 V (Q1 saturated) until 5 ns: no latch high
* Figures of the oscillator's biases (DC point: vbb loaded by 7 mA, vbi by
* nothing, vtn by gates only):
*   vbb_v, vbi_v, vtn_v   the three outputs
*   vbb_err_mv     vbb minus (Vbe + 0.25 V) of an independent npn13G2 Nx=8 at
*                  4 mA, diode-connected, emitter on an ideal 0.25 V: the
*                  core's own condition; limit +-20 mV
*   vbi_err_mv     the same for vbi
*   vbb_drop_mv    DC drop of vbb for a load from 0 to 7 mA
*   rout_vbb_ohm   vbb_drop_mv / 7 mA; limit 2 ohm
*   vbi_drop_mv    DC drop of vbi under a 0.2 mA load
*   i_ref_ma       current of an nMOS w=64u l=0.26u ng=16, gate at vtn, drain
*                  at 0.25 V (a core's emitter sink); 4.0 mA +-15%
*   i_vtn_ref_ma   the block's own reference current (the w=4u nMOS whose
*                  gate is vtn); design value 0.25 mA
*   zout_vbb_max_ohm / zout_vbb_max_ghz  largest |Z| of vbb from 1 MHz to
*                  1 GHz at 7 mA, without osc_array's centre-tap capacitors
*   zout_vbb_14g_ohm |Z| of vbb at 14 GHz, the same way
* Power (DC point, vbb at 7 mA):
*   power_mw       the whole block from vcc and vdd, the 7 mA of vbb included
*   power_vcs_mw   the vcs loop (vcc current of Q1, Q2, Q6 and Q3)
*   power_vtn_mw   the vtn reference: vdd current of its reference branch
*                  (Qi, which also sets the vbb loop's pull-up) and of its
*                  output branch (Qc)
*   power_vbb_mw   the vbb loop and follower: the rest of the vcc and vdd
*                  current, the 7 mA load included; vbi is a filtered copy
*                  of vbb and has no supply current of its own
*   power_vbb_own_mw  power_vbb_mw without the load's 7 mA x vcc
* Reset and start-up (por_n low until 10 ns, then high; osc_array's loads on
* the outputs, vbb not loaded by DC: the oscillator is still disabled):
*   vbb_reset_mv, vbi_reset_mv, vtn_reset_mv  outputs at 5 ns
*   settle_vbb_ns, settle_vbi_ns, settle_vtn_ns  time from por_n rising until
*                  the output stays within 2 mV of its value at 300 ns;
*                  limit 200 ns (DR-6)
* Load step on vbb, 0 to 7 mA in 1 ns (the oscillator enabled), por_n high:
*   vbb_step_dip_mv   largest deviation of vbb from its value before the step
*   vbb_step_settle_ns time from the step until vbb stays within 2 mV of its
*                  final value
* Latch test of vbb (7 mA load, por_n high):
*   vbb_recover_high_mv distance of vbb at 200 ns from vbb_v after vbb was
*                  held at 1.8 V (replica Qr saturated) until 5 ns
* The power split and i_vtn_ref_ma read device currents inside the block by
* name (x1.xq1, x1.xqc, ...): renaming those devices makes this bench fail.

Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
* por_n: high for the DC points (dc value); for the transient low until 10 ns,
* then a 0.2 ns rise to vdd
Vpor por_n 0 dc {vdd} pwl(0 0 10n 0 10.2n {vdd})
X1 por_n vcs vbb vbi vtn vdd vcc 0 bias

* test tail: Nx=4 at 0.5 mA per unit; R_E 150 ohm (w=4u l=2.045u is 150.0 ohm at tt)
Vct ct 0 {vcc-1.5}
Xt ct vcs et 0 npn13G2 Nx=4
Xre et 0 0 rppd w=4u l=2.045u
Iload vcs 0 dc 0 ac 1

* osc_array on vbb: four centre taps of 55 ohm and 2 pF each (lumped), and
* the DC load (injection and dummy pairs, core base currents): 7 mA at the DC
* points, 0 in the start-up transient
Rtap vbb tap 13.75
Ctap tap 0 8p
Ivbb vbb 0 dc 7m ac 0 pwl(0 0 1n 0)
* osc_array on vtn: its 5 kohm and 600 fF plus the sink gates (about 3 pF)
Rvt vtn vtng 5k
Cvt vtng 0 3.6p
* vbi: DC load for vbi_drop_mv only
Ivbi vbi 0 dc 0

* bench replica: Vbe of a core device (Nx=8 at 4 mA) plus an ideal 0.25 V
Irep 0 rb 4m
Xrep rb rb re 0 npn13G2 Nx=8
Vre re 0 0.25
* core emitter sink at 0.25 V, gate on vtn
Vsk sk 0 0.25
Xsk sk vtn 0 0 sg13_lv_nmos w=64u l=0.26u ng=16

* latch tests: ideal switches hold vcs, or vbb, at 1.8 V until 5 ns of the
* transient that closes them; open in every other analysis
Vhi vhi 0 1.8
Vsw swc 0 dc 0 pwl(0 0 1n 0)
Shi vcs vhi swc 0 swhi
Vswb swb 0 dc 0 pwl(0 0 1n 0)
Shb vbb vhi swb 0 swhi
.model swhi sw vt=0.5 vh=0.1 ron=10 roff=1e12

.options method=trap
.control
* ---- DC point, por_n high, vbb at 7 mA ----
op
let vcs_v = v(vcs)
let i_tail_ma = -i(Vct)*1e3
let vbb_v = v(vbb)
let vbi_v = v(vbi)
let vtn_v = v(vtn)
let vbb_err_mv = (v(vbb) - v(rb))*1e3
let vbi_err_mv = (v(vbi) - v(rb))*1e3
let i_ref_ma = -i(Vsk)*1e3
let i_vtn_ref_ma = (@q.x1.xqc.qnpn13g2[ic] + @q.x1.xqc.qnpn13g2[ib])*1e3
let power_mw = -(i(Vcc)*v(vcc) + i(Vdd)*v(vdd))*1e3
let icc_vcs = @q.x1.xq1.qnpn13g2[ic] + @q.x1.xq2.qnpn13g2[ic] + @q.x1.xq6.qnpn13g2[ic] + @q.x1.xq3.qnpn13g2[ic] + @q.x1.xq3.qnpn13g2[ib]
let power_vcs_mw = icc_vcs*v(vcc)*1e3
let idd_vtn = @q.x1.xqi.qnpn13g2[ic] + @q.x1.xqc.qnpn13g2[ic]
let power_vtn_mw = idd_vtn*v(vdd)*1e3
let power_vbb_mw = ((-i(Vcc) - icc_vcs)*v(vcc) + (-i(Vdd) - idd_vtn)*v(vdd))*1e3
let power_vbb_own_mw = power_vbb_mw - 7*v(vcc)
set s_vcs = "$&vcs_v"
set s_itail = "$&i_tail_ma"
set s_vbb = "$&vbb_v"
set s_vbi = "$&vbi_v"
set s_vtn = "$&vtn_v"
set s_err = "$&vbb_err_mv"
set s_erri = "$&vbi_err_mv"
set s_iref = "$&i_ref_ma"
set s_ivr = "$&i_vtn_ref_ma"
set s_pw = "$&power_mw"
set s_pcs = "$&power_vcs_mw"
set s_pbb = "$&power_vbb_mw"
set s_pbo = "$&power_vbb_own_mw"
set s_ptn = "$&power_vtn_mw"
* ---- a further 0.25 mA on vcs ----
alter Iload dc=0.25m
op
let i_tail_load_ma = -i(Vct)*1e3
let rout_ohm = ($s_vcs - v(vcs))/0.25m
set s_itl = "$&i_tail_load_ma"
set s_rout = "$&rout_ohm"
alter Iload dc=0
* ---- vbb unloaded; then 0.2 mA on vbi ----
alter Ivbb dc=0
op
let vbb_drop_mv = (v(vbb) - $s_vbb)*1e3
let rout_vbb_ohm = vbb_drop_mv/7
set s_vdrop = "$&vbb_drop_mv"
set s_rvbb = "$&rout_vbb_ohm"
alter Ivbb dc=7m
alter Ivbi dc=0.2m
op
let vbi_drop_mv = ($s_vbi - v(vbi))*1e3
set s_vidrop = "$&vbi_drop_mv"
alter Ivbi dc=0
* ---- output impedance of vcs ----
ac dec 20 1meg 20g
let zo = mag(v(vcs))
let zmax = zo[0]
let fzmax = frequency[0]
let k = 1
while k < length(zo)
  if zo[k] > zmax
    let zmax = zo[k]
    let fzmax = frequency[k]
  end
  let k = k + 1
end
let fzmax = real(fzmax)
set s_zmax = "$&zmax"
set s_fz = "$&fzmax"
* ---- output impedance of vbb at 7 mA, centre-tap capacitors removed ----
alter @Iload[acmag] = 0
alter @Ivbb[acmag] = 1
alter @Rtap[resistance] = 1e12
ac dec 20 1meg 14g
let zb = mag(v(vbb))
let zbmax = zb[0]
let fzbmax = frequency[0]
let k = 1
while k < length(zb)
  if frequency[k] le 1.0001e9
    if zb[k] > zbmax
      let zbmax = zb[k]
      let fzbmax = frequency[k]
    end
  end
  let k = k + 1
end
let fzbmax = real(fzbmax)
let zb14 = zb[length(zb)-1]
set s_zbmax = "$&zbmax"
set s_fzb = "$&fzbmax"
set s_zb14 = "$&zb14"
alter @Rtap[resistance] = 13.75
alter @Ivbb[acmag] = 0
* ---- reset, then por_n rises at 10 ns; vbb without DC load ----
alter Ivbb dc=0
tran 20p 300n 0 20p
let vfin = v(vcs)[length(v(vcs))-1]
let err = abs(v(vcs) - vfin)
meas tran vcs_reset find v(vcs) at=5n
meas tran tset when err=3m cross=last
let vcs_reset_mv = vcs_reset*1e3
let settle_ns = (tset - 10.2n)*1e9
set s_reset = "$&vcs_reset_mv"
set s_settle = "$&settle_ns"
meas tran vbb_r find v(vbb) at=5n
meas tran vbi_r find v(vbi) at=5n
meas tran vtn_r find v(vtn) at=5n
let vbb_reset_mv = vbb_r*1e3
let vbi_reset_mv = vbi_r*1e3
let vtn_reset_mv = vtn_r*1e3
set s_rbb = "$&vbb_reset_mv"
set s_rbi = "$&vbi_reset_mv"
set s_rtn = "$&vtn_reset_mv"
let ebb = abs(v(vbb) - v(vbb)[length(v(vbb))-1])
let ebi = abs(v(vbi) - v(vbi)[length(v(vbi))-1])
let etn = abs(v(vtn) - v(vtn)[length(v(vtn))-1])
meas tran tsbb when ebb=2m cross=last
meas tran tsbi when ebi=2m cross=last
meas tran tstn when etn=2m cross=last
let settle_vbb_ns = (tsbb - 10.2n)*1e9
let settle_vbi_ns = (tsbi - 10.2n)*1e9
let settle_vtn_ns = (tstn - 10.2n)*1e9
set s_sbb = "$&settle_vbb_ns"
set s_sbi = "$&settle_vbi_ns"
set s_stn = "$&settle_vtn_ns"
* ---- load step on vbb, 0 to 7 mA at 20 ns, por_n high ----
alter Vpor pwl=[ 0 1.2 1n 1.2 ]
alter Ivbb pwl=[ 0 0 20n 0 21n 7m ]
tran 20p 200n 0 20p
meas tran vb0 find v(vbb) at=19n
let vbfin = v(vbb)[length(v(vbb))-1]
let dv = abs(v(vbb) - vb0)
meas tran dip max dv from=20n to=200n
let vbb_step_dip_mv = dip*1e3
let estep = abs(v(vbb) - vbfin)
meas tran tsst when estep=2m cross=last
let vbb_step_settle_ns = (tsst - 20n)*1e9
set s_dip = "$&vbb_step_dip_mv"
set s_sst = "$&vbb_step_settle_ns"
alter Ivbb pwl=[ 0 0 1n 0 ]
* ---- vcs held at 1.8 V (por_n high), released at 5 ns: the loop must come
* back to the same point, not latch with the core saturated ----
alter Vsw pwl=[ 0 1 5n 1 5.1n 0 ]
tran 20p 200n 0 20p
let vhi = v(vcs)[length(v(vcs))-1]
let recover_high_mv = abs(vhi - $s_vcs)*1e3
set s_rec = "$&recover_high_mv"
alter Vsw pwl=[ 0 0 1n 0 ]
* ---- vbb held at 1.8 V, released at 5 ns, 7 mA load ----
alter Ivbb pwl=[ 0 7m 1n 7m ]
alter Vswb pwl=[ 0 1 5n 1 5.1n 0 ]
tran 20p 200n 0 20p
let vbhi = v(vbb)[length(v(vbb))-1]
let vbb_recover_high_mv = abs(vbhi - $s_vbb)*1e3
* ---- figures ----
let vcs_v = $s_vcs
let i_tail_ma = $s_itail
let rout_ohm = $s_rout
let i_tail_load_ma = $s_itl
let vcs_reset_mv = $s_reset
let settle_ns = $s_settle
let zout_max_ohm = $s_zmax
let zout_max_ghz = $s_fz/1e9
let recover_high_mv = $s_rec
let vbb_v = $s_vbb
let vbi_v = $s_vbi
let vtn_v = $s_vtn
let vbb_err_mv = $s_err
let vbi_err_mv = $s_erri
let vbb_drop_mv = $s_vdrop
let rout_vbb_ohm = $s_rvbb
let vbi_drop_mv = $s_vidrop
let i_ref_ma = $s_iref
let i_vtn_ref_ma = $s_ivr
let zout_vbb_max_ohm = $s_zbmax
let zout_vbb_max_ghz = $s_fzb/1e9
let zout_vbb_14g_ohm = $s_zb14
let power_mw = $s_pw
let power_vcs_mw = $s_pcs
let power_vbb_mw = $s_pbb
let power_vbb_own_mw = $s_pbo
let power_vtn_mw = $s_ptn
let vbb_reset_mv = $s_rbb
let vbi_reset_mv = $s_rbi
let vtn_reset_mv = $s_rtn
let settle_vbb_ns = $s_sbb
let settle_vbi_ns = $s_sbi
let settle_vtn_ns = $s_stn
let vbb_step_dip_mv = $s_dip
let vbb_step_settle_ns = $s_sst
print vcs_v
print i_tail_ma
print rout_ohm
print i_tail_load_ma
print vcs_reset_mv
print settle_ns
print zout_max_ohm
print zout_max_ghz
print recover_high_mv
print vbb_v
print vbi_v
print vtn_v
print vbb_err_mv
print vbi_err_mv
print vbb_drop_mv
print rout_vbb_ohm
print vbi_drop_mv
print i_ref_ma
print i_vtn_ref_ma
print zout_vbb_max_ohm
print zout_vbb_max_ghz
print zout_vbb_14g_ohm
print power_mw
print power_vcs_mw
print power_vtn_mw
print power_vbb_mw
print power_vbb_own_mw
print vbb_reset_mv
print vbi_reset_mv
print vtn_reset_mv
print settle_vbb_ns
print settle_vbi_ns
print settle_vtn_ns
print vbb_step_dip_mv
print vbb_step_settle_ns
print vbb_recover_high_mv
.endc
.end
