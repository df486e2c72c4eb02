blk_div: div4 -> div7 -> cml2cmos chain of kabel-octa, 14 then 13 and 15 GHz
* Development bench of the divider chain (no row reads it).
* An ideal differential CML sine (vcc / vcc - 0.3 V, 300 mV single-ended)
* drives div4; div7 and cml2cmos follow as in the loop; the CMOS output is
* loaded with 10 fF. Each block has its own supply source so that power is
* read by block; the converter's input dividers draw their current through
* div7's loads, so that share is moved from div7 to cml2cmos below.
* en starts low (the operating point is taken with the tails off), rises at
* 1 ns, falls at 12 ns and rises again at 12.2 ns: two starts from
* different states. After each start: the time to the first toggle of div4
* and of div7, the time to the first CMOS output edge, and three whole
* output periods from the second output edge on (the second start's periods
* end before 22 ns at every input frequency). The last 40 ns (22-62 ns) give
* the steady figures.
* Figures: ratio (input periods per output period over the last 40 ns, mean,
* least and most of every single period), fout_mhz, duty, supply currents and
* power by block, start-up times and the first output periods after each
* start, and the worst base-collector forward bias of any HBT in div4 and div7.
* The same run is repeated at 13 GHz (suffix _13g) and 15 GHz (suffix _15g).

.param fin=14e9

* rails, one source per block
Vcc4 vcc4 0 {vcc}
Vcc7 vcc7 0 {vcc}
Vccc vccc 0 {vcc}
Vddc vddc 0 {vdd}

* stand-in for the bias block's vcs: Vbe + 0.3 V at 0.5 mA per unit of Nx
Ivcs 0 vcs dc 0.5m
Xvcs vcs vcs nvcs 0 npn13G2 Nx=1
Xrvcs nvcs 0 0 rppd w=1u l=2.062u
Xcvcs vcs 0 cap_cmim w=25.8u l=25.8u

* enable from the logic: 1.2 V CMOS, 20 ps edges
Ven en 0 pwl(0 0 1n 0 1.02n {vdd} 12n {vdd} 12.02n 0 12.2n 0 12.22n {vdd})

* input: ideal 300 mV single-ended CML sine pair, common mode vcc - 0.15 V
Vip ip 0 dc {vcc-0.15} sin({vcc-0.15} 0.15 {fin})
Vin in 0 dc {vcc-0.15} sin({vcc-0.15} -0.15 {fin})

Xd4 ip in d4p d4n en vcs vcc4 0 div4
Xd7 d4p d4n d7p d7n en vcs vcc7 0 div7
* zero-volt sources measure the converter's input current
Vsp d7p c2p 0
Vsn d7n c2n 0
Xc2 c2p c2n out vcs vccc vddc 0 cml2cmos
Cl out 0 10f

.save v(out) v(d4p) v(d4n) v(d7p) v(d7n) v(vcs) v(vcc7) v(vddc) v(vcc4) v(en)
.save v(xd4.k1n) v(xd4.k1p) v(xd4.k2n) v(xd4.k2p) v(xd4.em1h) v(xd4.em1t) v(xd4.es1t) v(xd4.es1h) v(xd4.em2h) v(xd4.em2t) v(xd4.es2t) v(xd4.es2h) v(xd4.m1n) v(xd4.m1p) v(xd4.s1n) v(xd4.s1p) v(xd4.m2n) v(xd4.m2p)
.save v(xd7.bn) v(xd7.bp) v(xd7.cn) v(xd7.cp) v(xd7.gn) v(xd7.hn) v(xd7.kn) v(xd7.kp) v(xd7.eah) v(xd7.ebh) v(xd7.ech) v(xd7.esat) v(xd7.esbt) v(xd7.esct) v(xd7.eat) v(xd7.ebt) v(xd7.ect) v(xd7.esah) v(xd7.esbh) v(xd7.esch) v(xd7.man) v(xd7.map) v(xd7.mbn) v(xd7.mbp) v(xd7.mcn) v(xd7.mcp) v(xd7.eg) v(xd7.eh) v(xd7.vref)
.save i(vcc4) i(vcc7) i(vccc) i(vddc) i(vsp) i(vsn)

.options method=trap
.tran 0.5p 62n 0 0.5p

.control
foreach k 0 1 2
  if $k = 1
    alterparam fin = 13e9
    reset
  end
  if $k = 2
    alterparam fin = 15e9
    reset
  end
  run
  if $k = 1
    let tper = 1/13e9
  end
  if $k = 2
    let tper = 1/15e9
  end
  if $k = 0
    let tper = 1/14e9
  end
  let vth = v(vddc)[0]/2
  let vdd_v = v(vddc)[0]
  let vcc_v = v(vcc4)[0]

* ---- every output period over the last 40 ns (20 periods at 14 GHz)
  let np = floor(40e-9/(28*tper)) - 1
  let tr = vector(np+1)
  let tf = vector(np)
  let j = 0
  while j <= np
    let jj = j + 1
    let tx = -1
    meas tran tx when v(out)=$&vth rise=$&jj td=22n
    let tr[j] = tx
    let j = j + 1
  end
  let j = 0
  while j < np
    let ty = -1
    let tstart = tr[j]
    meas tran ty when v(out)=$&vth fall=1 td=$&tstart
    let tf[j] = ty
    let j = j + 1
  end
  let pr = tr[1,np] - tr[0,np-1]
  let ratio = mean(pr)/tper
  let ratio_min = vecmin(pr)/tper
  let ratio_max = vecmax(pr)/tper
  let fout_mhz = 1e-6/mean(pr)
  let duty = mean(tf[0,np-1] - tr[0,np-1])/mean(pr)
  if vecmin(tr) < 0
    let ratio = -1
    let ratio_min = -1
  end
  if vecmin(tf[0,np-1]) < 0
    let duty = -1
  end
* duty of the CML output of div7 (3/7 by design)
  let d7d = v(d7p) - v(d7n)
  let tc1 = -1
  let tc2 = -1
  let tc3 = -1
  meas tran tc1 when d7d=0 rise=1 td=22n
  meas tran tc2 when d7d=0 fall=1 td=$&tc1
  meas tran tc3 when d7d=0 rise=2 td=22n
  let duty_cml = (tc2 - tc1)/(tc3 - tc1)
  if tc1 < 0
    let duty_cml = -1
  end

* ---- supply currents and power by block over the last 40 ns
  let icc4 = -i(vcc4)
  let icc7 = -i(vcc7)
  let iccc = -i(vccc)
  let iddc = -i(vddc)
  let iin = i(vsp) + i(vsn)
  meas tran i4 avg icc4 from=22n to=62n
  meas tran i7 avg icc7 from=22n to=62n
  meas tran icv avg iccc from=22n to=62n
  meas tran icd avg iddc from=22n to=62n
  meas tran iinc avg iin from=22n to=62n
  let i_div4_ma = i4*1e3
  let i_div7_ma = (i7 - iinc)*1e3
  let i_c2c_vcc_ma = (icv + iinc)*1e3
  let i_c2c_vdd_ma = icd*1e3
  let p_div4_mw = vcc_v*i4*1e3
  let p_div7_mw = vcc_v*(i7 - iinc)*1e3
  let p_cml2cmos_mw = (vcc_v*(icv + iinc) + vdd_v*icd)*1e3

* ---- start-up from en: first start at 1.01 ns, second at 12.21 ns.
* A block starts dividing at its first output toggle: the first zero
* crossing after its output has resolved (|diff| > 0.1 V). For div7 the
* earliest toggle of flip-flop A, B or C counts.
  let d4d = v(d4p) - v(d4n)
  let d4a = abs(d4d)
  let sad = v(d7p) - v(d7n)
  let sbd = v(xd7.bp) - v(xd7.bn)
  let scd = v(xd7.cp) - v(xd7.cn)
  let saa = abs(sad)
  let sba = abs(sbd)
  let sca = abs(scd)
  let ten = vector(2)
  let ten[0] = 1.01e-9
  let ten[1] = 12.21e-9
  let t_div4 = vector(2)
  let t_div7 = vector(2)
  let st_min = vector(2)
  let st_max = vector(2)
  let t_first = vector(2)
  let s = 0
  while s < 2
    let te = ten[s]
    let tr4 = 1
    let ta = 1
    meas tran tr4 when d4a=0.1 rise=1 td=$&te
    meas tran ta when d4d=0 cross=1 td=$&tr4
    let t_div4[s] = ta - te
    let tra = 1
    let trb = 1
    let trc = 1
    let tb1 = 1
    let tb2 = 1
    let tb3 = 1
    meas tran tra when saa=0.1 rise=1 td=$&te
    meas tran trb when sba=0.1 rise=1 td=$&te
    meas tran trc when sca=0.1 rise=1 td=$&te
    meas tran tb1 when sad=0 cross=1 td=$&tra
    meas tran tb2 when sbd=0 cross=1 td=$&trb
    meas tran tb3 when scd=0 cross=1 td=$&trc
    let tb = vector(3)
    let tb[0] = tb1
    let tb[1] = tb2
    let tb[2] = tb3
    let t_div7[s] = vecmin(tb) - te
* the output rising edges after the start: the first one may be the output
* resolving from the disabled state (not on the clock's grid), so three whole
* periods from the second edge on must each hold 28 input periods (length in
* input periods, and that length rounded: the count)
    let e1 = -1
    let e2 = -1
    let e3 = -1
    let e4 = -1
    let e5 = -1
    meas tran e1 when v(out)=$&vth rise=1 td=$&te
    meas tran e2 when v(out)=$&vth rise=2 td=$&te
    meas tran e3 when v(out)=$&vth rise=3 td=$&te
    meas tran e4 when v(out)=$&vth rise=4 td=$&te
    meas tran e5 when v(out)=$&vth rise=5 td=$&te
    let t_first[s] = e1 - te
    let sp = vector(3)
    let sp[0] = e3 - e2
    let sp[1] = e4 - e3
    let sp[2] = e5 - e4
    let st_min[s] = vecmin(sp)/tper
    let st_max[s] = vecmax(sp)/tper
    if e2 < 0
      let st_min[s] = -1
    end
    let s = s + 1
  end
  let t_start_div4_ns = vecmax(t_div4)*1e9
  let t_start_div7_ns = vecmax(t_div7)*1e9
  let t_first_out_ns = vecmax(t_first)*1e9
  let start_ratio_min = vecmin(st_min)
  let start_ratio_max = vecmax(st_max)
  let start_count_min = floor(start_ratio_min + 0.5)
  let start_count_max = floor(start_ratio_max + 0.5)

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

  if $k = 0
    print ratio ratio_min ratio_max fout_mhz duty duty_cml
    print i_div4_ma i_div7_ma i_c2c_vcc_ma i_c2c_vdd_ma
    print p_div4_mw p_div7_mw p_cml2cmos_mw
    print t_start_div4_ns t_start_div7_ns t_first_out_ns
    print start_ratio_min start_ratio_max start_count_min start_count_max
    print vbc_max_div4 vbc_max_div7
  end
  if $k > 0
    if $k = 1
      set sfx = _13g
    end
    if $k = 2
      set sfx = _15g
    end
    let ratio$sfx = ratio
    let ratio_min$sfx = ratio_min
    let ratio_max$sfx = ratio_max
    let fout_mhz$sfx = fout_mhz
    let duty$sfx = duty
    let p_div4_mw$sfx = p_div4_mw
    let p_div7_mw$sfx = p_div7_mw
    let t_start_div7_ns$sfx = t_start_div7_ns
    let start_ratio_min$sfx = start_ratio_min
    let start_ratio_max$sfx = start_ratio_max
    let start_count_min$sfx = start_count_min
    let start_count_max$sfx = start_count_max
    let t_start_div4_ns$sfx = t_start_div4_ns
    let vbc_max_div4$sfx = vbc_max_div4
    let vbc_max_div7$sfx = vbc_max_div7
    print ratio$sfx ratio_min$sfx ratio_max$sfx fout_mhz$sfx duty$sfx
    print p_div4_mw$sfx p_div7_mw$sfx t_start_div4_ns$sfx t_start_div7_ns$sfx
    print start_ratio_min$sfx start_ratio_max$sfx start_count_min$sfx start_count_max$sfx
    print vbc_max_div4$sfx vbc_max_div7$sfx
  end
  destroy all
end
.endc
.end
