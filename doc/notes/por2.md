# Notes: the power-on reset at every corner (task por2)

Design review, DR-6 (power-up) and F1 (por_n resets only presc4, deser4 and
the logic). Files: blocks/por.sp, benches/blk_por.sp. The port list of
`.subckt por vdd vcc por_n gnd` is unchanged. Every figure names its bench
and corner; all runs on 2026-12-21 (machine date), one ngspice at a time.
"signoff" means `signoff sim signoff/kabel_octa.toml BENCH --corner C --out
build/h_por2/BENCH_C`; "scratch" means a deck in /tmp with the same kit
libraries, not kept.

## 1. The failure

Symptom: blk_por slow_cold (signoff, the block as it was): no por_n edge;
every transient measure found nothing, the DC sweeps found no threshold,
por_n = 0 at the operating point with both rails at 1.14 V / 2.375 V.

Cause: each detector was a 1/1 um nMOS at 1.7 uA whose gate sat on 0.350
of vdd (0.173 of vcc). Its gate voltage at 1.7 uA (scratch, device alone,
drain at 0.6 V) is 0.331 V (tt), 0.329 V (slow_hot), 0.415 V (slow_cold),
0.314 V (fast_cold): the old header's "zero-temperature-coefficient point"
held between tt and slow_hot only. 0.350 x 1.14 V = 0.40 V never reaches
0.415 V, so por_n stayed low at every rail of the range.

## 2. The fix

- Detector current raised to 4-5 uA at the trip (loads 130 kohm for vdd,
  170 kohm for vcc). Over the four corners the 1/1 um device's gate
  voltage spreads max/min 1.36 at 1 uA, 1.28 at 4 uA, 1.24 at 8-12 uA
  (scratch sweeps of the device alone). In the whole detector (scratch DC
  sweeps of the block), 2/2 um spread 1.24 against 1/1 um's 1.26 over the
  four corners but fell lower at ff/125 C (0.754 against 0.852 V rising);
  1/2 um spread 1.34. 4-5 uA keeps the power at 29-46 uW.
- Dividers reset so that the highest rising threshold (slow_cold) sits
  68 mV under vdd's low end and 119 mV under vcc's: vdd tap 0.448, vcc tap
  0.207.
- Hysteresis moved from the MOS (a 0.15/2 um device switched beside each
  detector, a fraction of its current) to the dividers: a 6.2 kohm (vdd)
  and 4.1 kohm (vcc) rppd at each divider's foot, shorted by a 4/0.13 um
  nMOS (134-218 ohm over the four corners, scratch) while por_n is low (gate on the Schmitt's inner node sb). The taps
  rise 3% when por_n rises. In the MOS form, at the new current, the
  hysteresis ran from 1% (slow_cold) to 12% (ff/125 C) with a 0.1/4 um
  device and 4-14% with 0.15/2 um beside a 1/2 um detector (scratch DC
  sweeps); in this form it is 47-90 mV on vdd and 86-108 mV on vcc over
  the four corners.
  Two MOS fewer: 16 MOS, 9 rppd, 1 cap_cmim.
- Delay path (NOR, 180 kohm, 1 pF, Schmitt, inverter) unchanged.

## 3. The bench

benches/blk_por.sp now reads thresholds in volts (and in % of nominal),
hysteresis, margin under each rail's low end, and takes the delay from the
moment both ramping rails pass their own DC rising thresholds (the old
bench took fixed 1.02 V / 2.125 V levels, 85% of nominal, which no longer
are the thresholds). por_n is read against half the momentary vdd, and as
low while vdd is under 0.3 V (below 0.1 V por_n follows the rail at 0.8 of
it, all devices off: scratch DC sweep, slow_cold and fast_cold); the
drop-outs go to 50% of the corner's rail (at 60% vdd stayed above
fast-hot's falling threshold, see section 5). A measure that finds
nothing turns every figure into nan and the bench exits with status 1:
seen once, in scratch, at ff/bcs/125 C with the 60% drop-out (rc 1, all
figures nan), before the 50% change.

## 4. Figures (blk_por, signoff, 2026-12-21)

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| vdd_on_v (rising threshold) | 0.927 | 0.996 | 1.072 | 0.851 |
| vdd_off_v (falling) | 0.863 | 0.906 | 1.024 | 0.804 |
| vdd_hyst_mv | 64 | 90 | 48 | 47 |
| vdd_margin_mv (1140 mV - vdd_on) | 213 | 144 | 68 | 289 |
| vcc_on_v | 2.058 | 2.108 | 2.256 | 1.968 |
| vcc_off_v | 1.964 | 2.000 | 2.166 | 1.882 |
| vcc_hyst_mv | 94 | 108 | 90 | 86 |
| vcc_margin_mv (2375 mV - vcc_on) | 317 | 267 | 119 | 407 |
| delay_ns (rails ramped together in 1 us) | 194.4 | 243.5 | 299.4 | 137.1 |
| delay_vcc_ns / delay_vdd_ns (after a drop-out) | 209.0 / 213.8 | 265.5 / 263.3 | 299.1 / 297.7 | 165.3 / 177.3 |
| fall_vcc_ns / fall_vdd_ns | 24.2 / 59.2 | 31.4 / 88.1 | 26.2 / 40.0 | 19.4 / 46.5 |
| low_max_v (por_n before release) | 0.080 | 0.099 | 0.064 | 0.070 |
| n_rise, n_fall, edge_err | 3, 2, 0 | 3, 2, 0 | 3, 2, 0 | 3, 2, 0 |
| por_dc_v | 1.200 | 1.140 | 1.140 | 1.260 |
| pwr_uw | 36.7 | 28.7 | 28.9 | 46.1 |

Budget: 0.1 mW (architecture, section Blocks): met at every corner.
Scratch, the same deck at ff/bcs/125 C (no corner of the limits): vdd
0.811 / 0.705 V, vcc 1.956 / 1.828 V, delay 140.9 ns, fall_vdd 126.6 ns,
44.9 uW, edges 3 and 2.

## 5. Open points

- The thresholds follow the nMOS threshold: from 0.85 V (fast_cold) to
  1.07 V (slow_cold) on vdd, 0.81 / 0.71 V at ff/125 C (scratch). A
  threshold that holds near 85% at every corner needs a bandgap-grade
  reference, which is not done here; the CMOS that por_n resets needs
  more vdd exactly where the threshold is higher.
- Mismatch was not run (no Monte Carlo sample of blk_por): the vdd margin
  at slow_cold is 68 mV on the rail, about 30 mV at the detector's gate.
- por_n falls 19-88 ns after a rail passes its falling threshold on a
  100 ns fall (the detector has little overdrive just below it); a faster
  brown-out is not in the bench.

## 6. powerup (for the integrator; benches/powerup.sp is not a file of this task)

powerup tt (signoff, this por): por_rise_ns 371.69, clk125_first_ns
375.44, clk125_period_ns 8.0, row powerup_clk125 met (375.4 ns, at most
1000). The first CLK125 crossing (rise=1) comes after por_n's rise, so
this run measures no glitch. powerup slow_cold (signoff, this por;
with the block as it was, blk_por slow_cold showed no release at 1.14 V,
and powerup slow_cold was not run with it): por_rise_ns 489.61,
clk125_first_ns 493.60, clk125_period_ns 8.0, row met (493.6 ns); again
no crossing before por_n rises. The 164 ns pulse of the earlier tt run
(while por_n was low, vdd near 0.98 V) is not seen with today's presc4
and por. Crossings before por_rise were not listed (a scratch listing of
every crossing was stopped: its control loop over 127,000 points was too
slow); that rise=1 lies after por_rise shows there is none above 0.6 V.
The measure still takes any crossing, so a pulse while por_n is low would
be read as the first edge again. Fix in one line: `meas tran clk_first when
v(clk125)=0.6 rise=1 td=$&por_rise` (and the same td on clk_fifth).
