* blk_presc4: presc4 at 460, 500 and 560 MHz: division, Gray state order, duty, reset, power
*
* Three instances, each on its own clock and its own supply source, share one
* transient. rst_n is low for the first 20 ns, then high. Each output carries
* 10 fF (a logic input, an adc_bridge stand-in and wiring).
* Figures (k = 460, 500, 560 for the clock in MHz):
*   rst_err_k      samples during reset (after two edges) that are not 00
*   first_err_k    1 if the first state after the reset's release is not 01
*   seq_err_k      steps after the release that break 00 -> 01 -> 11 -> 10 -> 00
*   edge_err_k     crossings of vdd/2 on out, state1, state0 beyond two per four
*                  clock periods (a glitch that crosses vdd/2 counts)
*   duty_k         out's high time over its period, in percent
*   tcq_ps_k       delay from a rising clk to a rising out, both at vdd/2
*   pwr_uw_k       mean power from vdd while counting, in uW
*   cin_ff_k       clk input capacitance seen by the driver, from the charge
*                  it moves: C = mean(|i|) T / (2 vdd)
*   errors         the sum of all error counts above

.param tr=30p
.param per1={1/460e6} per2={1/500e6} per3={1/560e6}
.param trel=20n

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vrst rst 0 PWL(0 0 {trel} 0 {trel+tr} {vdd})
* clocks start low and rise first at 1 ns
Vck1 ck1 0 PULSE(0 {vdd} 1n {tr} {tr} {per1/2-tr} {per1})
Vck2 ck2 0 PULSE(0 {vdd} 1n {tr} {tr} {per2/2-tr} {per2})
Vck3 ck3 0 PULSE(0 {vdd} 1n {tr} {tr} {per3/2-tr} {per3})

X1 ck1 rst out1 sa1 sb1 vdd1 0 presc4
X2 ck2 rst out2 sa2 sb2 vdd2 0 presc4
X3 ck3 rst out3 sa3 sb3 vdd3 0 presc4
C1o out1 0 10f
C1a sa1 0 10f
C1b sb1 0 10f
C2o out2 0 10f
C2a sa2 0 10f
C2b sb2 0 10f
C3o out3 0 10f
C3a sa3 0 10f
C3b sb3 0 10f

.options method=trap
.tran 5p 120n

.control
run
linearize
let vdd_v = v(vdd1)[0]
let vh = vdd_v/2
let errors = 0
* clock period, first rising edge at 1 ns + tr/2
foreach k 1 2 3
  if $k = 1
    let per = 1/460e6
    set fn = 460
  end
  if $k = 2
    let per = 1/500e6
    set fn = 500
  end
  if $k = 3
    let per = 1/560e6
    set fn = 560
  end
  let s1 = v(sa$k) gt vh
  let s0 = v(sb$k) gt vh
  let ob = v(out$k) gt vh
  let st = 2*s1 + s0
  let dt = time[1] - time[0]
  * sample each clock period at its falling edge (mid-period)
  let nper = floor((time[length(time)-1] - 2n)/per)
  let rst_err = 0
  let first_err = 0
  let seq_err = 0
  let first_done = 0
  let n = 0
  while n < nper
    let ts = 1n + n*per + per/2 + 15p
    let idx = floor(ts/dt + 0.5)
    let sv = st[idx]
    let tedge = 1n + n*per
    if tedge < 20n
      if n ge 2
        if sv ne 0
          let rst_err = rst_err + 1
        end
      end
    end
    if tedge > 20.1n
      if first_done = 0
        if sv ne 1
          let first_err = 1
        end
      else
        let want = 1
        if prev = 1
          let want = 3
        end
        if prev = 3
          let want = 2
        end
        if prev = 2
          let want = 0
        end
        if sv ne want
          let seq_err = seq_err + 1
        end
      end
      let first_done = 1
    end
    let prev = sv
    let n = n + 1
  end
  * edges over 16 clock periods, well after the release
  let ia = floor((40n)/dt)
  let ib = floor((40n + 16*per)/dt)
  let ia1 = ia + 1
  let ib1 = ib - 1
  let d0 = abs(s0[$&ia1,$&ib] - s0[$&ia,$&ib1])
  let d1 = abs(s1[$&ia1,$&ib] - s1[$&ia,$&ib1])
  let dd = abs(ob[$&ia1,$&ib] - ob[$&ia,$&ib1])
  let ne0 = mean(d0)*length(d0)
  let ne1 = mean(d1)*length(d1)
  let neo = mean(dd)*length(dd)
  let edge_err = abs(ne0 - 8) + abs(ne1 - 8) + abs(neo - 8)
  meas tran tr1 when v(out$k)=$&vh rise=3
  meas tran tr2 when v(out$k)=$&vh rise=7
  meas tran tf1 when v(out$k)=$&vh fall=3
  let duty = 100*(tf1 - tr1)/((tr2 - tr1)/4)
  meas tran tco when v(out$k)=$&vh rise=5
  meas tran tck when v(ck$k)=$&vh rise=last from=0 to=tco
  let tcq = (tco - tck)*1e12
  let tstart = 40n
  let tstop = 40n + 16*per
  meas tran iavg avg i(Vdd$k) from=tstart to=tstop
  let pwr = -iavg*vdd_v*1e6
  let ick = abs(i(Vck$k))
  meas tran ickavg avg ick from=tstart to=tstop
  let cin_ff_$fn = ickavg*per/(2*vdd_v)*1e15
  let rst_err_$fn = rst_err
  let first_err_$fn = first_err
  let seq_err_$fn = seq_err
  let edge_err_$fn = edge_err
  let duty_$fn = duty
  let tcq_ps_$fn = tcq
  let pwr_uw_$fn = pwr
  print rst_err_$fn first_err_$fn seq_err_$fn edge_err_$fn
  print duty_$fn tcq_ps_$fn pwr_uw_$fn cin_ff_$fn
  let errors = errors + rst_err + first_err + seq_err + edge_err
end
print errors
.endc
.end
