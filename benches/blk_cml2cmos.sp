blk_cml2cmos: the CML-to-CMOS level converter of kabel-octa in its three uses
* Development bench (no row reads it). Four converters side by side, each
* driven as in the whole multiplier (architecture, section Signal flow) by a
* Thevenin model of its driver's CML output: a complementary pair of ideal
* sources between vcc and vcc - 0.3 V (the blocks' CML levels, single-ended)
* behind the driver's load resistance, with the driver's node capacitance:
*   _div  div7's output: 625 ohm loads, 10 fF a side, 30 ps edges (0-100%),
*         a 500 MHz square at div7's duty of 3/7 (857 ps high of 2 ns);
*   _ref  refbuf's output: 150 ohm loads, 35 fF a side (it also drives two
*         pulse generators), 15 ps edges, 500 MHz at 50% duty;
*   _sam  the sampler's output: 750 ohm loads, 10 fF a side, 30 ps edges;
*         decisions at the reference rate (one every 2 ns) that alternate,
*         so the output is high for one decision and low for the next
*         (a 250 MHz square of 2 ns bits);
*   _lo   the divider's input again at the least CML swing of the block
*         conventions, 100 mV single-ended (200 mVppd).
* The converter's input dividers (30 kohm a side to gnd) draw their current
* through the driver's resistance, as they do in the product. Each output
* carries 10 fF (a prescaler's or the deserialiser's input); each converter
* has its own vdd source.
* Figures of each use (suffix):
*   delay_rise_ps, delay_fall_ps  from the differential input's zero
*       crossing at the converter's pins to out at vdd/2, the mean over five
*       edges after 4 ns
*   delay_ps      the mean of the two
*   duty          the CMOS output's high time over its period, the mean of
*       five periods after 4 ns
*   duty_in       the same of the differential input at the pins
*   duty_err      duty - duty_in (the converter's own distortion)
*   t_rise_ps, t_fall_ps  20-80% of the CMOS edges (first after 4 ns)
*   p_mw          the converter's power: vdd, plus the current its dividers
*       take from the driver, times vcc (mean over 4-24 ns)
*   edge_err      rising crossings of the output at vdd/2 less rising zero
*       crossings of the input, 4-24 ns: 0 unless the output glitches or
*       misses an edge
* A measure that finds nothing turns the figures into nan and the bench
* exits with status 1.

.param tp=2n

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
* cml2cmos takes no current from vcs or vcc; a stand-in vcs is tied on anyway
Vvcs vcs 0 1.1
Vcc vcc 0 {vcc}

* ---- divider use: div7, 3/7 duty at 500 MHz
Vdp sdp 0 pulse({vcc-0.3} {vcc} 0.2n 30p 30p {3/7*tp-30p} {tp})
Vdn sdn 0 pulse({vcc} {vcc-0.3} 0.2n 30p 30p {3/7*tp-30p} {tp})
Rdp sdp dp 625
Rdn sdn dn 625
Cdp dp 0 10f
Cdn dn 0 10f
Vmdp dp cdp 0
Vmdn dn cdn 0
X1 cdp cdn out1 vcs vcc vdd1 0 cml2cmos
Cl1 out1 0 10f

* ---- reference use: refbuf, 50% at 500 MHz
Vrp srp 0 pulse({vcc-0.3} {vcc} 0.2n 15p 15p {0.5*tp-15p} {tp})
Vrn srn 0 pulse({vcc} {vcc-0.3} 0.2n 15p 15p {0.5*tp-15p} {tp})
Rrp srp rp 150
Rrn srn rn 150
Crp rp 0 35f
Crn rn 0 35f
Vmrp rp crp 0
Vmrn rn crn 0
X2 crp crn out2 vcs vcc vdd2 0 cml2cmos
Cl2 out2 0 10f

* ---- sampler use: decisions every 2 ns, alternating
Vsp ssp 0 pulse({vcc-0.3} {vcc} 0.2n 30p 30p {tp-30p} {2*tp})
Vsn ssn 0 pulse({vcc} {vcc-0.3} 0.2n 30p 30p {tp-30p} {2*tp})
Rsp ssp sp 750
Rsn ssn sn 750
Csp sp 0 10f
Csn sn 0 10f
Vmsp sp csp 0
Vmsn sn csn 0
X3 csp csn out3 vcs vcc vdd3 0 cml2cmos
Cl3 out3 0 10f

* ---- divider use at the least CML swing, 100 mV single-ended
Vlp slp 0 pulse({vcc-0.1} {vcc} 0.2n 30p 30p {3/7*tp-30p} {tp})
Vln sln 0 pulse({vcc} {vcc-0.1} 0.2n 30p 30p {3/7*tp-30p} {tp})
Rlp slp lp 625
Rln sln ln 625
Clp lp 0 10f
Cln ln 0 10f
Vmlp lp clp 0
Vmln ln cln 0
X4 clp cln out4 vcs vcc vdd4 0 cml2cmos
Cl4 out4 0 10f

.options method=trap
.tran 1p 26n 0 1p

.control
run
let bad = 0
let vdd_v = v(vdd1)[0]
let vcc_v = v(vcc)[0]
let vh = vdd_v/2
let v20 = vdd_v*0.2
let v80 = vdd_v*0.8
foreach u 1 2 3 4
  let badu = 0
  if $u = 1
    set sfx = _div
    let vid = v(cdp) - v(cdn)
    let vo = v(out1)
    let idd = -i(vdd1)
    let iin = i(vmdp) + i(vmdn)
  end
  if $u = 2
    set sfx = _ref
    let vid = v(crp) - v(crn)
    let vo = v(out2)
    let idd = -i(vdd2)
    let iin = i(vmrp) + i(vmrn)
  end
  if $u = 3
    set sfx = _sam
    let vid = v(csp) - v(csn)
    let vo = v(out3)
    let idd = -i(vdd3)
    let iin = i(vmsp) + i(vmsn)
  end
  if $u = 4
    set sfx = _lo
    let vid = v(clp) - v(cln)
    let vo = v(out4)
    let idd = -i(vdd4)
    let iin = i(vmlp) + i(vmln)
  end
* five rising and five falling edges after 4 ns, each with the input edge
* that made it
  let dr = vector(5)
  let df = vector(5)
  let dty = vector(5)
  let dti = vector(5)
  let q = 0
  while q < 5
    let q1 = q + 1
    let q2 = q + 2
    let ti_r = -1
    let to_r = -1
    let ti_f = -1
    let to_f = -1
    let ti_r2 = -1
    let to_r2 = -1
    meas tran ti_r when vid=0 rise=$&q1 td=4n
    meas tran to_r when vo=$&vh rise=1 td=$&ti_r
    meas tran ti_f when vid=0 fall=1 td=$&ti_r
    meas tran to_f when vo=$&vh fall=1 td=$&ti_f
    meas tran ti_r2 when vid=0 rise=$&q2 td=4n
    meas tran to_r2 when vo=$&vh rise=1 td=$&ti_r2
    if ti_r < 0
      let badu = 1
    end
    if to_r < 0
      let badu = 1
    end
    if ti_f < 0
      let badu = 1
    end
    if to_f < 0
      let badu = 1
    end
    if ti_r2 < 0
      let badu = 1
    end
    if to_r2 < 0
      let badu = 1
    end
    let dr[q] = to_r - ti_r
    let df[q] = to_f - ti_f
    let dty[q] = (to_f - to_r)/(to_r2 - to_r)
    let dti[q] = (ti_f - ti_r)/(ti_r2 - ti_r)
    let q = q + 1
  end
  let delay_rise_ps = mean(dr)*1e12
  let delay_fall_ps = mean(df)*1e12
  let delay_ps = (delay_rise_ps + delay_fall_ps)/2
  let duty = mean(dty)
  let duty_in = mean(dti)
  let duty_err = duty - duty_in
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
  meas tran r20 when vo=$&v20 rise=1 td=4n
  meas tran r80 when vo=$&v80 rise=1 td=$&r20
  meas tran f80 when vo=$&v80 fall=1 td=4n
  meas tran f20 when vo=$&v20 fall=1 td=$&f80
  if r20 < 0
    let badu = 1
  end
  if r80 < 0
    let badu = 1
  end
  if f80 < 0
    let badu = 1
  end
  if f20 < 0
    let badu = 1
  end
  let t_rise_ps = (r80 - r20)*1e12
  let t_fall_ps = (f20 - f80)*1e12
* glitches: rising crossings of out at vdd/2 against rising zero crossings
* of the input, 4-24 ns (each sampled at every time point)
  let nt = length(vo)
  let tv = time[1,nt-1]
  let w = (tv gt 4e-9) * (tv lt 24e-9)
  let so = vo gt vh
  let si = vid gt 0
  let eo = ((so[1,nt-1] - so[0,nt-2]) gt 0.5) * w
  let ei = ((si[1,nt-1] - si[0,nt-2]) gt 0.5) * w
  let edge_err = floor(mean(eo)*length(eo) + 0.5) - floor(mean(ei)*length(ei) + 0.5)
  meas tran iddav avg idd from=4n to=24n
  meas tran iinav avg iin from=4n to=24n
  let p_mw = (vdd_v*iddav + vcc_v*iinav)*1e3
  if badu > 0
    let bad = 1
    echo "delay_ps$sfx = nan"
    echo "delay_rise_ps$sfx = nan"
    echo "delay_fall_ps$sfx = nan"
    echo "duty$sfx = nan"
    echo "duty_in$sfx = nan"
    echo "duty_err$sfx = nan"
    echo "t_rise_ps$sfx = nan"
    echo "t_fall_ps$sfx = nan"
    echo "p_mw$sfx = nan"
    echo "edge_err$sfx = nan"
  else
    echo "delay_ps$sfx = $&delay_ps"
    echo "delay_rise_ps$sfx = $&delay_rise_ps"
    echo "delay_fall_ps$sfx = $&delay_fall_ps"
    echo "duty$sfx = $&duty"
    echo "duty_in$sfx = $&duty_in"
    echo "duty_err$sfx = $&duty_err"
    echo "t_rise_ps$sfx = $&t_rise_ps"
    echo "t_fall_ps$sfx = $&t_fall_ps"
    echo "p_mw$sfx = $&p_mw"
    echo "edge_err$sfx = $&edge_err"
  end
end
if bad > 0
  quit 1
end
.endc
.end
