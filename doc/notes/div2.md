# Notes: the divide-by-28 chain over the whole tuning range (task div, second round; design review F10)

Files: blocks/div4.sp, blocks/div7.sp, blocks/cml2cmos.sp,
benches/blk_div.sp, benches/blk_cml2cmos.sp. Ports of all three blocks are
unchanged. These notes supersede the sizes and figures of the dividers' notes of the
first round where they differ; their topology notes (latch style,
div7's count, behavioural views) still hold. The behavioural views
(behav/div4.sp, behav/div7.sp, behav/cml2cmos.sp) were not touched: their
delays are the first round's (cml2cmos 370 ps; the transistors now take
174-291 ps), which their owner should update.

Figures marked "blk_div" or "blk_cml2cmos" come from `signoff sim
signoff/kabel_octa.toml BENCH --corner C --out build/h_div/BENCH_C`, one
corner at a time, on 2026-12-21 (machine date), with the final netlists of
the three blocks and the tree's tapbuf, bias and presc4 of that time (md5 of
blocks/tapbuf.sp 4d5be969, blocks/bias.sp 10145baa, blocks/presc4.sp
7d56608a; other helpers were editing tapbuf and bias during this work).
Lines marked "scratch" come from plain ngspice decks under /tmp/h_div with
the kit's corner libraries and the corner's temperature and rails; they
sized the blocks, and where a netlist changed after them they say so.

## 1. What F10 asks and how blk_div shows it

The band search drives the oscillator over 12.2-16.3 GHz (the tune bench's
extremes over the corners); the chain core 0's tap buffer -> div4 -> div7 ->
cml2cmos -> presc4 must divide by exactly 28 over that range at every
corner. blk_div (rewritten):

- Wiring as in the whole multiplier: the product's tapbuf drives div4's
  pins (its own swing, common mode and source), div7, cml2cmos, and the
  product's presc4 (out of reset) with 10 fF of wiring as the converter's
  load. vcs comes from the bias block, not from the old stand-in: the real
  bias keeps 0.3 V on R_E, so tail currents follow the rppd corner (lower
  at wcs) where the stand-in held them.
- Start as in the product: en (osc_en) low at the operating point (logic in
  reset), rising at 1 ns; the oscillator's tap (ideal differential sine on
  1.0 V into tapbuf's inputs) grows linearly from zero over 2 ns from en.
- Cases: 12.2, 13.72, 14.28 and 16.3 GHz with tapbuf's least input
  (0.3 Vppd); 12.2 and 16.3 GHz with its largest (1.0 Vppd). Each run:
  3 ns + 1 ns + 13 output periods, 0.5 ps step, trap.
- The count: in every output period (CMOS rising edge to rising edge) the
  bench counts the rising zero crossings of the input at div4's pins. The
  boundaries are shifted by one fixed offset so that they sit half an input
  period from the input crossings at the run's last edge (the chain's delay
  drifts a few ps after the start; a boundary on a crossing would read 27
  then 29). count_min/count_max over every period that starts after the tap
  is at full amplitude; exact = 1 only when both are 28 over at least 12
  periods. The same count at the prescaler's output (112 a period).
- A measure that finds nothing prints nan and the bench exits 1.

## 2. Blocks: what changed and why

### div4 (ports unchanged: `in_p in_n out_p out_n en vcs vcc gnd`)

The first round's sizes already divided exactly in all six cases at
slow_hot and slow_cold, and at 12.2 GHz at tt and fast_cold (scratch runs
of this bench's first form, 2026-12-20; slow_hot still with the earlier
tapbuf and bias; the other tt and fast_cold cases were lost to a bench
fault, section 4, failure 3), but drew 15.58 mW at tt with the bias block
(12.2 GHz), over the 15 mW budget. Changes:
- stage 2 (at most 8.15 GHz): latches from 1 mA to 0.75 mA (R_E 300 -> 400
  ohm, loads 263 -> 350 ohm, the same R_L/R_E);
- stage 1: latches from 2 mA to 1.875 mA (R_E 150 -> 160 ohm, loads 131 ->
  141 ohm), after a scratch probe with stage 1 still at 2 mA found exact
  division up to 22 GHz at slow_hot (0.3 Vppd tap input, 18/20/22 GHz);
- headers: 12.2-16.3 GHz in, 3.05-4.08 GHz out; device count unchanged (25).

### div7 (ports unchanged)

11.31 mW at tt with the first round's 0.5 mA latches and gates (blk_div
first form), over the 11 mW budget. Every latch and both OR gates to 0.4 mA:
R_E 600 -> 750 ohm, latch loads 500 -> 625 ohm, gate loads 600 -> 750 ohm.
The count's slowest path (slave, gate, master) has most of an input period
(245 ps at 4.08 GHz). Devices unchanged (48).

### cml2cmos (ports unchanged: `in_p in_n out vcs vcc vdd gnd`)

It limited the chain at the new corner slow_cold. First-cut netlist on this
bench's three uses (blk_cml2cmos, 2026-12-20, before the change): delay
597 ps (divider use), duty 0.390 against the input's 0.429, and no output
at all at 200 mVppd (nan, the bench exits 1); in blk_div's first form at
slow_cold, 16.3 GHz, the CMOS duty was 0.34. Cause: its 1/3 input divider
put the gates at 0.74 V; with ss MOS at -40 C the pair's Vgs left 74 mV on
the 1.2 kohm tail (58 uA). Changes:
- divider 27.5 k over 22.5 k (k = 0.45, 50 k in all): gates at 1.00-1.11 V
  over corners, 0.45 of the swing; the drivers' DC load falls from 78 to
  40-55 uA a side; compensation cap 6 -> 12 fF;
- tail 1.2 -> 1.5 kohm (0.15-0.23 mA over corners);
- first inverter nMOS 0.5u -> 0.6u to centre its threshold on node a's
  new level.
Tried and dropped (scratch): a 4u/0.26u pair (loads the divider's tap;
lost the 200 mVppd input at slow_cold and slow_hot), first-inverter nMOS
0.7u and 1u (better at 200 mVppd, 2-3% duty error at 600 mVppd), k = 0.4
(slower, lower gain).
Still 8 MOS (budget 8).

## 3. Figures

### blk_div (2026-12-21): the /28 count at each frequency and corner

Each cell: least-most count a period over the counted periods (how many),
exact; then the prescaler's count, 112 a period (how many whole prescaler
periods), exact.

| case (tap input) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 12.2 GHz, 0.3 Vppd | 28-28 x13, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 |
| 13.72 GHz, 0.3 Vppd | 28-28 x13, exact 1; /112 x3 1 | 28-28 x12, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 |
| 14.28 GHz, 0.3 Vppd | 28-28 x13, exact 1; /112 x3 1 | 28-28 x12, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 |
| 16.3 GHz, 0.3 Vppd | 28-28 x12, exact 1; /112 x3 1 | 28-28 x12, exact 1; /112 x2 1 | 28-28 x13, exact 1; /112 x3 1 | 28-28 x12, exact 1; /112 x3 1 |
| 12.2 GHz, 1.0 Vppd | 28-28 x12, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 | 28-28 x12, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 |
| 16.3 GHz, 1.0 Vppd | 28-28 x13, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 | 28-28 x13, exact 1; /112 x3 1 |

| power (mW) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| div4 | 13.77-14.39 | 11.07-11.56 | 11.74-12.22 | 16.98-17.63 |
| div7 | 9.27-9.42 | 7.49-7.63 | 7.82-7.96 | 11.34-11.50 |
| cml2cmos | 0.47-0.48 | 0.37-0.38 | 0.35-0.36 | 0.61-0.61 |

The counts of every whole output period from en on (first one inside the
oscillator's 2 ns start): the first period reads 15-28 (the divider starts
while the tap grows), every later one 28, at every corner and case. From en
to the first period of the unbroken run of 28: 0.48-2.93 ns (t_exact_ns).
Power by block over the counted periods: div4 13.77-14.39 mW at tt (budget
15), div7 9.27-9.42 mW at tt (budget 11), cml2cmos 0.47-0.48 mW at tt
(budget 1). At fast_cold (+5% rails, bcs rppd: the bias keeps 0.3 V on a
lower R_E) div4 takes 16.98-17.63 mW and div7 11.34-11.50 mW, above the
typical budget figures; see section 5.

Per case (all figures the bench prints, final netlists):

Case _12g2:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| count_min_12g2 | 28 | 28 | 28 | 28 |
| count_max_12g2 | 28 | 28 | 28 | 28 |
| n_periods_12g2 | 13 | 13 | 13 | 13 |
| exact_12g2 | 1 | 1 | 1 | 1 |
| count_first_12g2 | 21 | 16 | 25 | 26 |
| t_exact_ns_12g2 | 2.263 | 2.036 | 2.763 | 2.523 |
| phase_dev_12g2 | 0.0229 | 0.104 | 0.0411 | 0.0062 |
| fout_mhz_12g2 | 435.7 | 435.9 | 435.8 | 435.7 |
| duty_12g2 | 0.438 | 0.432 | 0.433 | 0.443 |
| swing_in_mvppd_12g2 | 446.3 | 347.3 | 432.3 | 516.5 |
| cm_in_v_12g2 | 2.345 | 2.222 | 2.225 | 2.467 |
| p_div4_mw_12g2 | 13.99 | 11.19 | 11.95 | 17.23 |
| p_div7_mw_12g2 | 9.392 | 7.583 | 7.945 | 11.47 |
| p_cml2cmos_mw_12g2 | 0.473 | 0.371 | 0.352 | 0.606 |
| vbc_max_div4_12g2 | 0.325 | 0.285 | 0.311 | 0.353 |
| vbc_max_div7_12g2 | 0.365 | 0.330 | 0.355 | 0.391 |
| count_presc_min_12g2 | 112 | 112 | 112 | 112 |
| count_presc_max_12g2 | 112 | 112 | 112 | 112 |
| n_presc_12g2 | 3 | 3 | 3 | 3 |
| exact_presc_12g2 | 1 | 1 | 1 | 1 |

Case _13g72:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| count_min_13g72 | 28 | 28 | 28 | 28 |
| count_max_13g72 | 28 | 28 | 28 | 28 |
| n_periods_13g72 | 13 | 12 | 13 | 13 |
| exact_13g72 | 1 | 1 | 1 | 1 |
| count_first_13g72 | 21 | 15 | 25 | 25 |
| t_exact_ns_13g72 | 2.080 | 1.886 | 2.533 | 2.230 |
| phase_dev_13g72 | 0.0423 | 0.0100 | 0.0604 | 0.0081 |
| fout_mhz_13g72 | 490.1 | 490.0 | 490.1 | 490.0 |
| duty_13g72 | 0.439 | 0.433 | 0.433 | 0.444 |
| swing_in_mvppd_13g72 | 427.5 | 327.8 | 413.6 | 505.3 |
| cm_in_v_13g72 | 2.345 | 2.222 | 2.225 | 2.467 |
| p_div4_mw_13g72 | 13.90 | 11.14 | 11.87 | 17.13 |
| p_div7_mw_13g72 | 9.344 | 7.553 | 7.898 | 11.42 |
| p_cml2cmos_mw_13g72 | 0.476 | 0.374 | 0.355 | 0.609 |
| vbc_max_div4_13g72 | 0.320 | 0.279 | 0.308 | 0.352 |
| vbc_max_div7_13g72 | 0.363 | 0.326 | 0.353 | 0.390 |
| count_presc_min_13g72 | 112 | 112 | 112 | 112 |
| count_presc_max_13g72 | 112 | 112 | 112 | 112 |
| n_presc_13g72 | 3 | 3 | 3 | 3 |
| exact_presc_13g72 | 1 | 1 | 1 | 1 |

Case _14g28:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| count_min_14g28 | 28 | 28 | 28 | 28 |
| count_max_14g28 | 28 | 28 | 28 | 28 |
| n_periods_14g28 | 13 | 12 | 13 | 13 |
| exact_14g28 | 1 | 1 | 1 | 1 |
| count_first_14g28 | 21 | 16 | 24 | 25 |
| t_exact_ns_14g28 | 2.039 | 1.859 | 2.409 | 2.182 |
| phase_dev_14g28 | 0.0412 | 0.0103 | 0.0711 | 0.0098 |
| fout_mhz_14g28 | 510.1 | 510.0 | 510.1 | 510.0 |
| duty_14g28 | 0.439 | 0.433 | 0.434 | 0.445 |
| swing_in_mvppd_14g28 | 420.8 | 321.4 | 407.2 | 500.7 |
| cm_in_v_14g28 | 2.345 | 2.222 | 2.225 | 2.467 |
| p_div4_mw_14g28 | 13.87 | 11.13 | 11.84 | 17.10 |
| p_div7_mw_14g28 | 9.327 | 7.539 | 7.880 | 11.40 |
| p_cml2cmos_mw_14g28 | 0.477 | 0.374 | 0.356 | 0.611 |
| vbc_max_div4_14g28 | 0.318 | 0.278 | 0.307 | 0.351 |
| vbc_max_div7_14g28 | 0.362 | 0.325 | 0.352 | 0.389 |
| count_presc_min_14g28 | 112 | 112 | 112 | 112 |
| count_presc_max_14g28 | 112 | 112 | 112 | 112 |
| n_presc_14g28 | 3 | 3 | 3 | 3 |
| exact_presc_14g28 | 1 | 1 | 1 | 1 |

Case _16g3:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| count_min_16g3 | 28 | 28 | 28 | 28 |
| count_max_16g3 | 28 | 28 | 28 | 28 |
| n_periods_16g3 | 12 | 12 | 13 | 12 |
| exact_16g3 | 1 | 1 | 1 | 1 |
| count_first_16g3 | 22 | 17 | 25 | 25 |
| t_exact_ns_16g3 | 1.881 | 1.797 | 2.219 | 1.937 |
| phase_dev_16g3 | 0.0095 | 0.0126 | 0.112 | 0.0081 |
| fout_mhz_16g3 | 582.2 | 582.2 | 582.4 | 582.2 |
| duty_16g3 | 0.441 | 0.433 | 0.434 | 0.447 |
| swing_in_mvppd_16g3 | 396.9 | 300.6 | 386.0 | 482.5 |
| cm_in_v_16g3 | 2.345 | 2.222 | 2.225 | 2.467 |
| p_div4_mw_16g3 | 13.77 | 11.07 | 11.74 | 16.98 |
| p_div7_mw_16g3 | 9.274 | 7.491 | 7.818 | 11.34 |
| p_cml2cmos_mw_16g3 | 0.481 | 0.378 | 0.359 | 0.615 |
| vbc_max_div4_16g3 | 0.312 | 0.272 | 0.302 | 0.346 |
| vbc_max_div7_16g3 | 0.358 | 0.320 | 0.347 | 0.387 |
| count_presc_min_16g3 | 112 | 112 | 112 | 112 |
| count_presc_max_16g3 | 112 | 112 | 112 | 112 |
| n_presc_16g3 | 3 | 2 | 3 | 3 |
| exact_presc_16g3 | 1 | 1 | 1 | 1 |

Case _12g2_hi:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| count_min_12g2_hi | 28 | 28 | 28 | 28 |
| count_max_12g2_hi | 28 | 28 | 28 | 28 |
| n_periods_12g2_hi | 12 | 13 | 12 | 13 |
| exact_12g2_hi | 1 | 1 | 1 | 1 |
| count_first_12g2_hi | 28 | 27 | 28 | 28 |
| t_exact_ns_12g2_hi | 0.887 | 2.930 | 1.071 | 0.574 |
| phase_dev_12g2_hi | 0.0074 | 0.0265 | 0.0145 | 0.0062 |
| fout_mhz_12g2_hi | 435.7 | 435.8 | 435.7 | 435.7 |
| duty_12g2_hi | 0.438 | 0.432 | 0.433 | 0.443 |
| swing_in_mvppd_12g2_hi | 491.2 | 449.6 | 462.0 | 529.3 |
| cm_in_v_12g2_hi | 2.345 | 2.222 | 2.225 | 2.466 |
| p_div4_mw_12g2_hi | 14.39 | 11.56 | 12.22 | 17.63 |
| p_div7_mw_12g2_hi | 9.421 | 7.625 | 7.962 | 11.50 |
| p_cml2cmos_mw_12g2_hi | 0.473 | 0.371 | 0.352 | 0.606 |
| vbc_max_div4_12g2_hi | 0.328 | 0.288 | 0.313 | 0.356 |
| vbc_max_div7_12g2_hi | 0.366 | 0.332 | 0.356 | 0.392 |
| count_presc_min_12g2_hi | 112 | 112 | 112 | 112 |
| count_presc_max_12g2_hi | 112 | 112 | 112 | 112 |
| n_presc_12g2_hi | 3 | 3 | 3 | 3 |
| exact_presc_12g2_hi | 1 | 1 | 1 | 1 |

Case _16g3_hi:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| count_min_16g3_hi | 28 | 28 | 28 | 28 |
| count_max_16g3_hi | 28 | 28 | 28 | 28 |
| n_periods_16g3_hi | 13 | 13 | 13 | 13 |
| exact_16g3_hi | 1 | 1 | 1 | 1 |
| count_first_16g3_hi | 28 | 27 | 27 | 28 |
| t_exact_ns_16g3_hi | 0.737 | 2.344 | 2.582 | 0.483 |
| phase_dev_16g3_hi | 0.0191 | 0.0762 | 0.0625 | 0.0082 |
| fout_mhz_16g3_hi | 582.2 | 582.3 | 582.3 | 582.2 |
| duty_16g3_hi | 0.441 | 0.433 | 0.434 | 0.447 |
| swing_in_mvppd_16g3_hi | 455.5 | 406.6 | 426.1 | 501.8 |
| cm_in_v_16g3_hi | 2.345 | 2.222 | 2.225 | 2.466 |
| p_div4_mw_16g3_hi | 14.13 | 11.37 | 11.98 | 17.33 |
| p_div7_mw_16g3_hi | 9.295 | 7.520 | 7.836 | 11.36 |
| p_cml2cmos_mw_16g3_hi | 0.481 | 0.378 | 0.359 | 0.615 |
| vbc_max_div4_16g3_hi | 0.314 | 0.274 | 0.303 | 0.349 |
| vbc_max_div7_16g3_hi | 0.359 | 0.322 | 0.348 | 0.388 |
| count_presc_min_16g3_hi | 112 | 112 | 112 | 112 |
| count_presc_max_16g3_hi | 112 | 112 | 112 | 112 |
| n_presc_16g3_hi | 3 | 3 | 3 | 3 |
| exact_presc_16g3_hi | 1 | 1 | 1 | 1 |

### blk_cml2cmos (2026-12-21): the three uses at 500 MHz

Thevenin drivers between vcc and vcc - 0.3 V: _div div7 (625 ohm, 10 fF,
30 ps edges, duty 3/7), _ref refbuf (150 ohm, 35 fF, 15 ps, 50%), _sam the
sampler (750 ohm, 10 fF, 30 ps, alternating decisions every 2 ns); _lo the
divider use at 200 mVppd (the least CML swing of the block conventions).
Output 10 fF. Delays from the differential input's zero crossing at the
pins to out at vdd/2, the mean of five edges after 4 ns; duty the mean of
five periods; duty_err = duty - duty_in; edge_err = output rising edges
less input rising crossings over 4-24 ns.

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| delay_ps_div | 220.6 | 284.7 | 290.8 | 178.6 |
| delay_rise_ps_div | 209.5 | 278.7 | 285.3 | 162.3 |
| delay_fall_ps_div | 231.7 | 290.8 | 296.4 | 195.0 |
| duty_div | 0.440 | 0.435 | 0.434 | 0.445 |
| duty_in_div | 0.429 | 0.429 | 0.429 | 0.429 |
| duty_err_div | 0.0111 | 0.0061 | 0.0055 | 0.0164 |
| t_rise_ps_div | 39.52 | 54.67 | 46.48 | 29.78 |
| t_fall_ps_div | 36.63 | 51.61 | 44.92 | 28.50 |
| p_mw_div | 0.473 | 0.368 | 0.351 | 0.610 |
| edge_err_div | 0 | 0 | 0 | 0 |
| delay_ps_ref | 216.5 | 280.5 | 285.8 | 174.6 |
| delay_rise_ps_ref | 205.7 | 275.3 | 280.4 | 158.3 |
| delay_fall_ps_ref | 227.4 | 285.7 | 291.2 | 190.9 |
| duty_ref | 0.511 | 0.505 | 0.505 | 0.516 |
| duty_err_ref | 0.0108 | 0.0052 | 0.0054 | 0.0163 |
| p_mw_ref | 0.482 | 0.374 | 0.358 | 0.622 |
| edge_err_ref | 0 | 0 | 0 | 0 |
| delay_ps_sam | 222.1 | 285.1 | 291.9 | 180.5 |
| delay_rise_ps_sam | 210.9 | 279.4 | 286.5 | 163.9 |
| delay_fall_ps_sam | 233.3 | 290.8 | 297.3 | 197.0 |
| duty_sam | 0.506 | 0.503 | 0.503 | 0.508 |
| duty_err_sam | 0.0056 | 0.0029 | 0.0027 | 0.0083 |
| p_mw_sam | 0.464 | 0.360 | 0.343 | 0.599 |
| edge_err_sam | 0 | 0 | 0 | 0 |
| delay_ps_lo | 329.7 | 428.6 | 501.7 | 262.6 |
| delay_rise_ps_lo | 373.4 | 510.3 | 607.5 | 268.2 |
| delay_fall_ps_lo | 286.0 | 347.0 | 395.8 | 257.1 |
| duty_lo | 0.385 | 0.347 | 0.323 | 0.423 |
| duty_err_lo | -0.0437 | -0.0816 | -0.106 | -0.0055 |
| p_mw_lo | 0.513 | 0.400 | 0.383 | 0.663 |
| edge_err_lo | 0 | 0 | 0 | 0 |

Uses at 600 mVppd: delay 158-297 ps (rising or falling) over the corners,
duty within +1.6% of the input's at every corner (the first cut: -3.8% at
slow_cold); the sampler's delay is 4.6-6.1 ps longer than the
reference's at every corner (its 750 ohm source). At 200 mVppd the converter still switches at every corner
(edge_err 0) but with up to -10.6% duty error (slow_cold) and 0.6 ns
rising delay.

### Margin above the tuning range (scratch)

blk_div's deck with the input at 18, 20 and 22 GHz (0.3 Vppd tap input),
final netlists, 2026-12-21:

| | 18 GHz | 20 GHz | 22 GHz |
|---|---|---|---|
| slow_hot: exact /28, /112 | 1, 1 | 1, 1 | 1, 1 |
| slow_hot: swing at div4's pins (mVppd) | 285 | 269 | 254 |
| slow_cold: exact /28, /112 | 1, 1 | 1, 1 | 1, 1 |
| slow_cold: swing at div4's pins (mVppd) | 370 | 352 | 335 |

So div4 and div7 divide exactly 35% above the top of the tuning range at
the two slow corners, and presc4 counts at 786 MHz there. tt and fast_cold
were not probed. An earlier probe (div4 stage 1 still at 2 mA) gave the
same at slow_hot.

## 4. Design failures (symptom / cause / fix)

1. Power over budget at tt. Symptom: div4 15.58 mW, div7 11.31 mW at tt
   (blk_div first form, scratch, bias block as vcs, 12.2 GHz). Cause: the
   bias block keeps 0.3 V on R_E (the old stand-in held the current), and
   the clock-as-tail latches draw 5-10% above 0.3 V / R_E (final sizes, tt). Fix: div4 stage 2
   to 0.75 mA and stage 1 to 1.875 mA; div7 to 0.4 mA throughout: 14.39 and
   9.42 mW at the worst tt case.
2. cml2cmos at slow_cold. Symptom: 597 ps delay, duty 0.390 for a 0.429
   input, no output at 200 mVppd (blk_cml2cmos, first-cut netlist,
   2026-12-20). Cause: gates at 0.74 V, 58 uA of tail. Fix: k = 0.45
   divider, 1.5 kohm tail, first inverter 0.6u (section 2).
3. Bench: vector length from a sum. Symptom: a failed meas of a 16th
   output edge, then "double free or corruption" (ngspice crash) after
   "upper limit 15 should be 14" (scratch, fast_cold and tt). Cause: an
   edge count taken as mean x length came out a hair above 15, so
   `vector()` made 15 elements and the loop ran 16 times. Fix: every count
   is floor(x + 0.5); each edge is found on the sampled vector first (the
   sample just after it) and refined by meas from 3 ps before it, so no
   meas looks for an edge that may not exist.
4. Bench: `ne` is ngspice's not-equal operator. Symptom: `let ne = ...`
   printed garbage and every later expression failed. Fix: renamed (nedg).
5. Bench: a naive count (crossings between the output edges themselves)
   read 27 in the first period after the tap's ramp at slow_cold, 16.3 GHz
   (scratch, first-round sizes; that period was 27.93 input periods long):
   the chain's delay settles by a few ps after the start, and the output
   edge sat near an input crossing. Fix: the boundaries are shifted half
   an input period away from the crossings (section 1).

## 5. Not met, not done, finds for others

- Power at fast_cold: div4 16.98-17.63 mW and div7 11.34-11.50 mW against
  budgets of 15 and 11 mW. The architecture's power column is read here as
  typical (its "Power at typical" line); if the budgets hold at every
  corner, both blocks exceed them at fast_cold. Cause: vcc +5% and bcs
  rppd (R_E about 10% lower with 0.3 V kept on it). Best figure at
  fast_cold as built: 17.0 / 11.3 mW.
- cml2cmos at 200 mVppd: duty error -4.4% (tt) to -10.6% (slow_cold),
  best at fast_cold (-0.6%). The product's drivers give about 600 mVppd,
  where the error is within +1.6%. A centred threshold at small swings
  would need a replica bias for the first inverter, and the block has no
  device left in its budget of 8.
- presc4's header states 460-560 MHz; blk_div drives it at 436-582 MHz
  (12.2-16.3 GHz / 28) and it counted 112 exactly at every case and corner
  (2-3 prescaler periods each). Its owner should widen the stated range or
  check it on its own bench.
- Operating point: blk_div finds it with ngspice's dynamic gmin stepping
  at tt and slow_hot, and only with ngspice's transient op (gmin and
  source stepping fail) at slow_cold and fast_cold, in all six cases. The
  decks add no .nodeset, .ic or shunt. Pieces (scratch, 2026-12-21): the
  bias block alone needs dynamic gmin stepping at slow_cold and true gmin
  stepping at fast_cold; adding div7 (en low) makes slow_cold need true
  gmin stepping; div7 alone on a stand-in vcs needs dynamic gmin stepping
  at tt and slow_hot (en low or high), slow_cold (en low) and fast_cold
  (en high); div4 alone converges directly but at slow_hot. Suspected
  cause on the divider side: with en low every emitter node is held only
  by junction leakage, with en high the counter's DC point is near
  metastable; a 20 kohm rppd from div7's switch node to gnd did not help
  (scratch) and was not kept. On the bias side: for the bias block's owner (bias.sp md5
  10145baa).
- Behavioural views (behav/div4.sp, div7.sp, cml2cmos.sp) not updated: not
  in this task's files. cml2cmos's transistor delay is now 174-291 ps (the
  view has 370 ps); the dividers' delays were not re-measured.
- The dividers' notes of the first round are stale in their sizes, currents and
  figures; these notes supersede them (not in this task's files).
- Not run: mismatch, supply ripple, extracted parasitics (the ring-
  oscillator note of the tool notes suggests 0.45-0.8 of schematic speed:
  the chain divides exactly at 22 GHz at slow_hot and slow_cold, 35% above
  16.3 GHz; an extraction may take more than that), jitter, a second enable
  from a running state (the product raises osc_en once after each reset), the
  tapbuf at inputs other than 0.3 and 1.0 Vppd.
- blk_div prints its intermediate measures too (tx, ty, vdmax, i4, ...);
  signoff lists them with the figures. No row reads the two benches.
- Cost: blk_div 19-22 min a corner (six transient runs of 26-34 ns at
  0.5 ps; fast_cold longest with its transient op), one thread.
