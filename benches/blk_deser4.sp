* blk_deser4: deser4 with a PRBS7 decision stream, clk125 from presc4
*
* clk500 is an ideal 500 MHz clock (30 ps edges, first rising edge at 1 ns).
* clk125 comes from a presc4 instance on clk500 (its reset released at 6 ns),
* as in the multiplier. Two deser4 instances take the same 60-bit stream,
* PRBS7 (x^7 + x^6 + 1, register all ones at the start): bit n is launched
* td after the rising clk500 edge n (50% points), with td = 0.1 ns (instance
* 1, the expected lag of the sampler's decision behind clk500) and td = 0.7 ns
* (instance 2, a late stream). Each q output carries 10 fF.
*
* Expected contents: clk125 falls on rising clk500 edge m (plus presc4's
* delay) and deser4 loads the decisions sampled on the four falling clk500
* edges before it, so at the next rising clk125 edge q0..q3 must be bits
* m-1..m-4 (q3 the oldest). Each rising clk125 edge from 24 ns on is checked.
* Figures (k = 1, 2 for the instance):
*   errors          wrong q bits at the checked rising clk125 edges, both instances
*   nchecked        q bits checked
*   win_err         q changes within 0.5 ns of a checked rising clk125 edge
*   q_setup_ns_k    smallest time from a q change to the next rising clk125 edge
*   q_hold_ns_k     smallest time from a rising clk125 edge to the next q change
*   d_setup_ns_k    smallest time from a d change to the falling clk500 edge
*                   that samples it (offered by the stimulus)
*   d_hold_ns_k     smallest time from a falling clk500 edge to the next d change
*   pwr_uw          mean power of instance 1 from vdd over 8 clk125 periods, in uW
*                   (the clock inputs' charge comes from the clock sources)

.param tr=30p tb=2n t0=1n td1=0.1n td2=0.7n

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddp vddp 0 {vdd}
Vck c500 0 PULSE(0 {vdd} 1n {tr} {tr} {tb/2-tr} {tb})
Vrst rst 0 PWL(0 0 6n 0 {6n+tr} {vdd})
Xp c500 rst c125 ps1 ps0 vddp 0 presc4
Cp1 ps1 0 10f
Cp0 ps0 0 10f

* decision streams (transitions of the PRBS7 bits above)
Vd1 d1 0 PWL(
+ 0 0 {t0+0*tb+td1} 0 {t0+0*tb+td1+tr} {vdd} {t0+7*tb+td1} {vdd} {t0+7*tb+td1+tr} 0
+ {t0+13*tb+td1} 0 {t0+13*tb+td1+tr} {vdd} {t0+14*tb+td1} {vdd} {t0+14*tb+td1+tr} 0
+ {t0+19*tb+td1} 0 {t0+19*tb+td1+tr} {vdd} {t0+21*tb+td1} {vdd} {t0+21*tb+td1+tr} 0
+ {t0+25*tb+td1} 0 {t0+25*tb+td1+tr} {vdd} {t0+26*tb+td1} {vdd} {t0+26*tb+td1+tr} 0
+ {t0+27*tb+td1} 0 {t0+27*tb+td1+tr} {vdd} {t0+28*tb+td1} {vdd} {t0+28*tb+td1+tr} 0
+ {t0+31*tb+td1} 0 {t0+31*tb+td1+tr} {vdd} {t0+35*tb+td1} {vdd} {t0+35*tb+td1+tr} 0
+ {t0+37*tb+td1} 0 {t0+37*tb+td1+tr} {vdd} {t0+38*tb+td1} {vdd} {t0+38*tb+td1+tr} 0
+ {t0+41*tb+td1} 0 {t0+41*tb+td1+tr} {vdd} {t0+42*tb+td1} {vdd} {t0+42*tb+td1+tr} 0
+ {t0+43*tb+td1} 0 {t0+43*tb+td1+tr} {vdd} {t0+45*tb+td1} {vdd} {t0+45*tb+td1+tr} 0
+ {t0+47*tb+td1} 0 {t0+47*tb+td1+tr} {vdd} {t0+50*tb+td1} {vdd} {t0+50*tb+td1+tr} 0
+ {t0+51*tb+td1} 0 {t0+51*tb+td1+tr} {vdd} {t0+52*tb+td1} {vdd} {t0+52*tb+td1+tr} 0
+ {t0+53*tb+td1} 0 {t0+53*tb+td1+tr} {vdd} {t0+54*tb+td1} {vdd} {t0+54*tb+td1+tr} 0
+ {t0+56*tb+td1} 0 {t0+56*tb+td1+tr} {vdd} )
Vd2 d2 0 PWL(
+ 0 0 {t0+0*tb+td2} 0 {t0+0*tb+td2+tr} {vdd} {t0+7*tb+td2} {vdd} {t0+7*tb+td2+tr} 0
+ {t0+13*tb+td2} 0 {t0+13*tb+td2+tr} {vdd} {t0+14*tb+td2} {vdd} {t0+14*tb+td2+tr} 0
+ {t0+19*tb+td2} 0 {t0+19*tb+td2+tr} {vdd} {t0+21*tb+td2} {vdd} {t0+21*tb+td2+tr} 0
+ {t0+25*tb+td2} 0 {t0+25*tb+td2+tr} {vdd} {t0+26*tb+td2} {vdd} {t0+26*tb+td2+tr} 0
+ {t0+27*tb+td2} 0 {t0+27*tb+td2+tr} {vdd} {t0+28*tb+td2} {vdd} {t0+28*tb+td2+tr} 0
+ {t0+31*tb+td2} 0 {t0+31*tb+td2+tr} {vdd} {t0+35*tb+td2} {vdd} {t0+35*tb+td2+tr} 0
+ {t0+37*tb+td2} 0 {t0+37*tb+td2+tr} {vdd} {t0+38*tb+td2} {vdd} {t0+38*tb+td2+tr} 0
+ {t0+41*tb+td2} 0 {t0+41*tb+td2+tr} {vdd} {t0+42*tb+td2} {vdd} {t0+42*tb+td2+tr} 0
+ {t0+43*tb+td2} 0 {t0+43*tb+td2+tr} {vdd} {t0+45*tb+td2} {vdd} {t0+45*tb+td2+tr} 0
+ {t0+47*tb+td2} 0 {t0+47*tb+td2+tr} {vdd} {t0+50*tb+td2} {vdd} {t0+50*tb+td2+tr} 0
+ {t0+51*tb+td2} 0 {t0+51*tb+td2+tr} {vdd} {t0+52*tb+td2} {vdd} {t0+52*tb+td2+tr} 0
+ {t0+53*tb+td2} 0 {t0+53*tb+td2+tr} {vdd} {t0+54*tb+td2} {vdd} {t0+54*tb+td2+tr} 0
+ {t0+56*tb+td2} 0 {t0+56*tb+td2+tr} {vdd} )

X1 d1 c500 c125 rst q13 q12 q11 q10 vdd1 0 deser4
X2 d2 c500 c125 rst q23 q22 q21 q20 vdd2 0 deser4
C13 q13 0 10f
C12 q12 0 10f
C11 q11 0 10f
C10 q10 0 10f
C23 q23 0 10f
C22 q22 0 10f
C21 q21 0 10f
C20 q20 0 10f

.options method=trap
.tran 10p 124n 0 5p

.control
run
linearize
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1
let vdd_v = v(vdd1)[0]
let vh = vdd_v/2
let dt = time[1] - time[0]
let np = length(time)
let tck0 = 1n + 15p
* edge searches start at 20 ns (the first checked clk125 edge is after 24 ns)
let i0 = floor(20n/dt)
* ---- edges of clk125 and clk500, as 50% crossing times ----
let ck = v(c125)
let c5 = v(c500)
let t125r = vector(100)*0
let t125f = vector(100)*0
let t500f = vector(100)*0
let nr = 0
let nf = 0
let n5 = 0
let i = i0
while i lt np
  if ck[i-1] lt vh
    if ck[i] ge vh
      let t125r[nr] = time[i-1] + dt*(vh - ck[i-1])/(ck[i] - ck[i-1])
      let nr = nr + 1
    end
  else
    if ck[i] lt vh
      let t125f[nf] = time[i-1] + dt*(ck[i-1] - vh)/(ck[i-1] - ck[i])
      let nf = nf + 1
    end
  end
  if c5[i-1] ge vh
    if c5[i] lt vh
      let t500f[n5] = time[i-1] + dt*(c5[i-1] - vh)/(c5[i-1] - c5[i])
      let n5 = n5 + 1
    end
  end
  let i = i + 1
end
let errors = 0
let nchecked = 0
let win_err = 0
foreach k 1 2
  let qs = vector(4)*0
  let q_setup = 1
  let q_hold = 1
  * change times of q0..q3, merged: the smallest distance to each checked edge
  let tq = vector(400)*0
  let nq = 0
  foreach b 0 1 2 3
    let qv = v(q$k$b)
    let i = i0
    while i lt np
      if (qv[i-1] - vh)*(qv[i] - vh) le 0
        if qv[i] ne qv[i-1]
          let tq[nq] = time[i-1] + dt*(vh - qv[i-1])/(qv[i] - qv[i-1])
          let nq = nq + 1
        end
      end
      let i = i + 1
    end
  end
  let j = 0
  while j lt nr
    let tr_ = t125r[j]
    if tr_ gt 24n
      * the falling clk125 edge before this rising one, and its clk500 edge m
      let tf_ = 0
      let jf = 0
      while jf lt nf
        if t125f[jf] lt tr_
          let tf_ = t125f[jf]
        end
        let jf = jf + 1
      end
      let m = floor((tf_ - tck0)/2n + 0.5)
      let idx = floor(tr_/dt + 0.5)
      foreach b 0 1 2 3
        let qv = v(q$k$b)
        let got = qv[idx] gt vh
        let want = bits[m - 1 - $b]
        if got ne want
          let errors = errors + 1
        end
        let nchecked = nchecked + 1
      end
      let jq = 0
      while jq lt nq
        let dq = tq[jq] - tr_
        if dq lt 0
          if -dq lt q_setup
            let q_setup = -dq
          end
        else
          if dq lt q_hold
            let q_hold = dq
          end
        end
        if abs(dq) lt 0.5n
          let win_err = win_err + 1
        end
        let jq = jq + 1
      end
    end
    let j = j + 1
  end
  * ---- margins offered to the sampling flip-flop: d changes against falling clk500 edges ----
  let dv = v(d$k)
  let d_setup = 1
  let d_hold = 1
  let i = i0
  while i lt np
    if dv[i-1] lt vh
      let up = dv[i] ge vh
    else
      let up = dv[i] lt vh
    end
    if up
      let tc = time[i-1] + dt*(vh - dv[i-1])/(dv[i] - dv[i-1])
      let jf = 0
      while jf lt n5
        let df = t500f[jf] - tc
        if df gt 0
          if df lt d_setup
            let d_setup = df
          end
        else
          if -df lt d_hold
            let d_hold = -df
          end
        end
        let jf = jf + 1
      end
    end
    let i = i + 1
  end
  let q_setup_ns_$k = q_setup*1e9
  let q_hold_ns_$k = q_hold*1e9
  let d_setup_ns_$k = d_setup*1e9
  let d_hold_ns_$k = d_hold*1e9
  print q_setup_ns_$k q_hold_ns_$k d_setup_ns_$k d_hold_ns_$k
end
* ---- power of instance 1 over 8 whole clk125 periods ----
let tp0 = t125r[3]
let tp1 = t125r[11]
meas tran idd1 avg i(Vdd1) from=$&tp0 to=$&tp1
let pwr_uw = -idd1*vdd_v*1e6
print errors nchecked win_err pwr_uw
.endc
.end
