blk_cml2cmos: the CML-to-CMOS level converter of kabel-octa alone
* Development bench (no row reads it). An ideal CML square pair on vcc
* (common mode vcc - 0.15 V, 50 ps edges, 50% duty) drives cml2cmos; the
* output is loaded with 10 fF. Three runs:
*   500 MHz, 300 mV single-ended (600 mVppd, the CML level of the blocks):
*       delay_ps (mean of rising and falling), delay_rise_ps, delay_fall_ps,
*       duty, t_rise_ps and t_fall_ps (20-80%), power by rail;
*   550 MHz, same swing: duty_550m, delay_550m_ps;
*   500 MHz, 100 mV single-ended (200 mVppd, the least CML swing of the
*       block conventions): duty_200mv, delay_200mv_ps.
* Delays run from the differential input's zero crossing to out at vdd/2.
* Delays and duty are taken from the first period after 4 ns, power as the
* mean over 4-24 ns.

.param fck=500e6 sw=0.3

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
* cml2cmos takes no current from vcs; a stand-in level is tied on anyway
Vvcs vcs 0 1.1

Vip ip 0 pulse({vcc-0.15-sw/2} {vcc-0.15+sw/2} 0.2n 50p 50p {0.5/fck-50p} {1/fck})
Vin in 0 pulse({vcc-0.15+sw/2} {vcc-0.15-sw/2} 0.2n 50p 50p {0.5/fck-50p} {1/fck})
* zero-volt sources measure the current the dividers take from the driver
Vsp ip cip 0
Vsn in cin 0
X1 cip cin out vcs vcc vdd 0 cml2cmos
Cl out 0 10f

.options method=trap
.tran 1p 26n 0 1p

.control
foreach k 0 1 2
  if $k = 1
    alterparam fck = 550e6
    reset
  end
  if $k = 2
    alterparam fck = 500e6
    alterparam sw = 0.1
    reset
  end
  run
  let tper = 2e-9
  if $k = 1
    let tper = 1/550e6
  end
  let vh = v(vdd)[0]/2
  let v20 = v(vdd)[0]*0.2
  let v80 = v(vdd)[0]*0.8
  let vid = v(ip) - v(in)
* delays of the first edges after 4 ns
  let ti_r = -1
  let ti_f = -1
  let to_r = -1
  let to_f = -1
  meas tran ti_r when vid=0 rise=1 td=4n
  meas tran to_r when v(out)=$&vh rise=1 td=$&ti_r
  meas tran ti_f when vid=0 fall=1 td=4n
  meas tran to_f when v(out)=$&vh fall=1 td=$&ti_f
  let delay_rise_ps = (to_r - ti_r)*1e12
  let delay_fall_ps = (to_f - ti_f)*1e12
  let delay_ps = (delay_rise_ps + delay_fall_ps)/2
* duty from the edge times of one whole period after 4 ns (the input is
* periodic and the output settled: every period is alike)
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta when v(out)=$&vh rise=1 td=4n
  meas tran tb when v(out)=$&vh fall=1 td=$&ta
  meas tran tc when v(out)=$&vh rise=2 td=4n
  let duty = (tb - ta)/(tc - ta)
  if ta < 0
    let duty = -1
  end
  if $k = 0
    let r20 = -1
    let r80 = -1
    let f80 = -1
    let f20 = -1
    meas tran r20 when v(out)=$&v20 rise=1 td=4n
    meas tran r80 when v(out)=$&v80 rise=1 td=4n
    meas tran f80 when v(out)=$&v80 fall=1 td=4n
    meas tran f20 when v(out)=$&v20 fall=1 td=4n
    let t_rise_ps = (r80 - r20)*1e12
    let t_fall_ps = (f20 - f80)*1e12
    let idd = -i(vdd)
    let iin = i(vsp) + i(vsn)
    meas tran iddav avg idd from=4n to=24n
    meas tran iinav avg iin from=4n to=24n
    let p_vdd_mw = v(vdd)[0]*iddav*1e3
    let p_vcc_mw = v(vcc)[0]*iinav*1e3
    let p_mw = p_vdd_mw + p_vcc_mw
    print delay_ps delay_rise_ps delay_fall_ps duty t_rise_ps t_fall_ps
    print p_vdd_mw p_vcc_mw p_mw
  end
  if $k = 1
    let duty_550m = duty
    let delay_550m_ps = delay_ps
    print duty_550m delay_550m_ps
  end
  if $k = 2
    let duty_200mv = duty
    let delay_200mv_ps = delay_ps
    print duty_200mv delay_200mv_ps
  end
  destroy all
end
.endc
.end
