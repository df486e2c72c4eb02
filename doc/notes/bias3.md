# Notes: bias block without reset (task bias3; design review F1, F4, F8, F9)

Files: blocks/bias.sp, benches/blk_bias.sp, benches/kabel_bench.py (SHUNT,
BIAS_SEED, bias_nodeset removed; bias_block() with the new ports),
benches/powerup.sp and top/kabel_octa.sp (the Xbias line only).

Figures marked "blk_bias", "powerup", "passive", "start", "tune" come from
`signoff sim signoff/kabel_octa.toml BENCH --corner C --out
build/h_bias/BENCH_C` on 2026-12-20 (machine date), one run at a time, on the
netlist committed with these notes. Lines marked "scratch" come from plain
ngspice decks under /tmp/h_bias (the kit's corner libraries, the corner's
temperature and rails); they are not kept in the repository.

Section 7 (2026-12-21, second pass) moves the vtn reference's drain from
0.10 V to 0.175 V and records the operating-point work; where sections 1-6
give vtn, i_ref or ref_drain figures, section 7's supersede them.

## 1. Block

Ports (new): `.subckt bias vcs vbb vbi vtn vdd vcc gnd`. No reset input; por_n
no longer reaches the block (top/kabel_octa.sp, benches/powerup.sp).

| output | what it is | made by |
|---|---|---|
| vcs | CML tail bias, Vbe + 0.3 V | the earlier loop, its reset devices removed; cascodes Qx1/Qx2 (base on x) on Q1/Q2, Rc 7 kohm, 500 ohm in Q3's collector (F9) |
| vbb | Vbe (0.5 mA per unit) + 0.15 V (F4), 0 to 16 mA | replica pair Qr/Qs and follower Qf from vcc (holds the voltage); pMOS pass device Mps from vdd carries the DC load, set by a share loop that keeps Qf at about 1 mA (F8) |
| vbi | vbb through 50 ohm onto 4 pF | unchanged; nothing in the block hangs on it (F1) |
| vtn | gate voltage of a w=4u l=0.26u at a quarter of a tail current (0.25 mA at tt) with its drain at 0.10 V | Mr fed by a pMOS copy of a tail current; npn Qc (common base, its own reference Qq/Rq, not vbi) holds Mr's drain at 0.10 V; Qc's collector is vtn |

- Devices: 28 transistors (21 npn13G2, 6 sg13_lv_pmos, 1 sg13_lv_nmos), no
  lv MOS on vcc. Every pMOS mirror output uses Mp1's 5u finger (section 5,
  failure 6).
- The share loop: Qs1 (base x2, emitter bdn, 0.25 mA from the tail Qt) and
  Qrn (a second replica on vbb, 0.25 mA) make Vbe(Qn) = Vbe(Qf) - Vbe(Qs1) +
  Vbe(Qrn), so Qn carries a tenth of Qf's current whatever vbb is. Qn pulls
  Mps's gate gp against 10 kohm from vdd; 15 pF from gp to vdd is the share
  loop's dominant pole and holds Mps off while the rails ramp.
- Pass device: w=1000u l=0.13u (200 fingers). Scratch: at slow_cold (ss,
  -40 C, vdd 1.14 V) a w=100u at Vsg 0.99 V and 60 mV carried 1.87 mA, so
  1000u carries 16 mA with the 70 mV that vdd - vbb leaves there.

## 2. Figures, blk_bias (2026-12-20)

DC points: vbb loaded by 16 mA (osc_array lumped: 3.75 ohm + 8 pF on vbb,
5 kohm + 3.6 pF on vtn). Reference for vbb_err_mv: npn13G2 Nx=8, diode, on
an ideal 0.15 V, at twice the bench's test-tail current (4.0 mA at tt, the
core's density following the tails' corner); vbb_err_4ma_mv at a fixed 4 mA.

| figure | tt | slow_hot | slow_cold | fast_cold | limit |
|---|---|---|---|---|---|
| vcs_v (V) | 1.1470 | 1.0665 | 1.1986 | 1.2034 | |
| i_tail_ma | 2.009 | 1.802 | 1.794 | 2.268 | |
| rout_ohm (vcs) | 3.57 | 9.55 | 3.70 | 1.57 | |
| zout_max_ohm / GHz (vcs) | 66.5 / 0.36 | 98.1 / 0.22 | 57.3 / 0.32 | 47.5 / 0.50 | |
| recover_high_mv (vcs held at 1.5 V) | 0.001 | 0.002 | 0.003 | 0.005 | |
| vbb_v (V) | 0.9902 | 0.9049 | 1.0670 | 1.0420 | |
| vbb_err_mv | -3.8 | -12.1 | +13.6 | -0.6 | +-20 |
| vbb_err_4ma_mv | -3.6 | -17.6 | +9.5 | +3.3 | |
| vbb_drop_mv (0 to 16 mA, DC) | 0.14 | 0.33 | 0.23 | 0.07 | |
| vbi_drop_mv (0.2 mA) | 10.2 | 10.7 | 11.1 | 9.7 | |
| vtn_v (V) | 0.8836 | 1.0007 | 0.8504 | 0.8079 | |
| i_ref_ma (4u/0.26u, drain 0.10 V) | 0.2489 | **0.2044** | 0.2339 | 0.2839 | 0.2125-0.2875 |
| i_ref against 0.25 mA | -0.4% | **-18.2%** | -6.4% | +13.6% | +-15% |
| i_ref_130mv_ma (drain 0.13 V) | 0.308 | 0.256 | 0.281 | 0.348 | |
| i_vtn_ref_ma (Mr) | 0.2437 | 0.2137 | 0.2140 | 0.2802 | |
| ref_drain_mv (Mr's drain) | 97.5 | 105.2 | 89.0 | 98.4 | 100 |
| i_follower_ma (Qf, vcc) | 0.85 | 0.79 | 1.04 | 0.90 | |
| i_pass_ma (Mps, vdd) | 15.60 | 15.58 | 15.41 | 15.63 | |
| zout_vbb_max_ohm / GHz (to 1 GHz, no tap caps) | 9.4 / 0.54 | 14.1 / 0.30 | 3.7 / 0.96 | 6.5 / 0.96 | |
| zout_vbb_14g_ohm | 4.3 | 4.0 | 3.0 | 4.9 | |
| vce_max_v | 1.090 | 1.073 | 1.286 | 1.187 | 1.6 (vce_limit_v) |
| ib_min_ua | +0.0197 | +0.0432 | +0.0163 | +0.0066 | > 0 |
| mos_vmax_v | 0.884 | 1.001 | 0.867 | 0.808 | vdd |
| power_mw (16 mA on vbb) | 26.32 | 24.39 | 24.65 | 28.44 | |
| power_noload_mw (the block's own) | 6.50 | 5.55 | 5.65 | 7.63 | 10 (architecture, Blocks) |
| load_share_mw | 19.82 | 18.84 | 19.00 | 20.80 | |
| start_vcs_mv / start_vbb_mv / start_vtn_mv | 0.001 / 0.0001 / 0.0002 | 0.001 / 0.002 / 0.032 | 0.003 / 0.005 / 0.0002 | 0.005 / 0.004 / 0.0005 | |
| settle_vcs_ns / vbb / vtn (from the ramp's start) | 194 / 204 / 678 | 196 / 192 / 866 | 207 / 233 / 658 | 193 / 205 / 521 | |
| start_vtn_max_v | 0.884 | 1.001 | 0.850 | 0.808 | |
| vbb_step_dip_mv (0-16 mA in 1 ns) | 70.4 | 145.5 | 110.6 | 26.1 | |
| vbb_step_settle_ns (2 mV) | 25.5 | 46.0 | 45.5 | 2.3 | |
| vbb_release_mv (16-0 mA in 1 ns) | 206 | 232 | 71 | 214 | |
| vbb_recover_high_mv | 0.0004 | 0.003 | 0.001 | 0.002 | |

- Start-up from zero volts: with the rails ramped from 0 V in 200 ns and no
  help, every output ends within 0.04 mV of the DC point at 1.2 us. vcs and
  vbb settle by the end of the ramp; vtn is slow (Mpv's 15 uA charging Ct and
  osc_array's gate network: 0.3-0.7 us after the ramp).
- Power: own 5.5-7.6 mW (no load), under the plan's 10 mW. The 16 mA on vbb
  adds 18.8-20.8 mW, of which 16 mA x vdd (18.2-20.2 mW) comes from vdd
  through Mps; Qf's standing 0.8-1.0 mA from vcc is in the own power.
  Before (bias2, 7 mA from vcc): 23.1 mW at tt with 17.5 mW of load.
- The bench prints a few intermediate measures too (tscs, tsbb, tstn,
  vtnmax, vb0, vb1, dip, tsst, rel); only the figures in its header are meant.

## 3. One operating point (scratch, 2026-12-20)

Method as in the earlier block: each loop broken at one node, the others
closed, the node swept by a source over the rail's range; the loop's own
output minus the swept input crosses zero once where the loop can rest.
Deck per condition: the block alone, vbb with no load or with 62 ohm to
ground (16 mA at 1 V); sweep step 1-2 mV.

| loop | broken at | swept | conditions | crossings | where |
|---|---|---|---|---|---|
| vcs | Q3's base (x) | 0 to vcc | 16 | one each | x = 1.76-2.07 V |
| vtn | Mr's gate | 0 to vdd | 16 | one each | 0.81-1.04 V |
| vbb (replica, follower) | x2 into Qf and Qs1 | 0 to vcc | 16 x 2 loads | one each | 1.52-1.93 V |
| share (pass device) | Mps's gate gp | 0 to vdd | 16 x 2 loads | one each | 0.70-1.03 V (no load), 0.26-0.69 V (16 mA) |

The 16 conditions: tt, slow_hot, slow_cold and fast_cold at their own
rails, and tt models at -40, 27 and 125 C with (vdd, vcc) at (1.14, 2.375),
(1.26, 2.625), (1.14, 2.625), (1.26, 2.375). 96 sweeps, 96 single crossings.
The loops are nested in one direction only (vcs feeds vtn and vbb; vbb's
follower loop and the share loop meet at vbb), so one crossing in each,
with the others closed, leaves the block one operating point.

Also scratch: the block's op alone converged in 84 of 84 conditions (the
four corners at -40, 27 and 125 C with loads 0, 4, 12 and 16 mA; tt models
at the rail grid above with 0 and 16 mA; the four corners with 0, 8 and
16 mA), and blk_bias's start-up from 0 V ends on the DC point at all four
corners (section 2).

## 4. The whole oscillator and the reference path without aids

SHUNT and the .nodeset are gone from benches/kabel_bench.py; the benches
below ran with nothing but the circuit.

| bench | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| powerup (row powerup_clk125, at most 1000 ns) | clk125_first_ns 164.2, met; see below | not run (tt row) | not run | not run |
| passive, operating point of its 7 decks | converged (dynamic gmin) | converged (dynamic gmin) | converged (true gmin) | converged (true gmin) |
| start, operating point of its 4 runs (codes 0 and 31, both kicks) | converged | converged | converged | converged |
| tune, codes 0, 1, 2 at both DAC ends, then stopped | converged | converged | converged | converged |

- powerup: CLK125 shows a 2 ns pulse at 164.2-166.3 ns while por_n is still
  low (vdd about 0.98 V on its ramp); its regular edges start at 381.6 ns,
  2.8 ns after por_n rises (378.8 ns), 8.0 ns apart (scratch copy of the
  run's deck with crossings printed, 500 ns). The bench's clk125_first_ns
  takes the pulse, and its clk125_period_ns reads 60.3 ns for the same
  reason. The bias and the reference path now run before por_n releases
  the prescaler (vcs at 1.0 V at 171 ns); before this change vcs waited for
  por_n and the first edge came at 385.7 ns. The pulse comes from presc4
  while its reset is asserted on a ramping vdd (not a file of this task),
  and the bench's measure is not either: both are for the lead.
- passive (figures unchanged in meaning; at tt: coil_q 10.82-10.90,
  gain_ratio 1.063, lg_margin 1.51; slow_hot lg_margin 0.87; slow_cold
  1.58; fast_cold 2.55).
- start (bank codes 0 and 31, four runs a corner, full bench):
  wanted_mode 1 at every corner; core_current 9.0-14.5 mA (tt), 6.6-9.1
  (slow_hot), 8.9-11.8 (slow_cold), 11.3-19.2 (fast_cold); vbc_fwd_max_v
  0.522 (tt), 0.068 (slow_hot), 0.484 (slow_cold), 0.854 (fast_cold);
  headroom_min_v 0.043 / 0.062 / 0.054 / 0.005; amp_min_vppd 0.525 / 0.005 /
  0.541 / 0.770. The sinks' DC drain at tt is 0.104 V (start_b0_p's
  initial solution), as this block's reference assumes. These runs use
  osc_array as it stood (its sinks and pairs not yet changed by the other
  helpers): the core currents and the forward bias at fast_cold, and the
  slow_hot swing of 5 mV at code 31 (cores at 6.6 mA), are osc_array's
  figures with the old sinks at the new 0.1 V drain and the slow_hot vtn
  short by 18% (section 6).
- tune: codes 0-2 at both DAC ends ran and gave frequencies (tt 14.65-15.30
  GHz; slow_hot 13.94-14.47; slow_cold 14.16-14.72; fast_cold 15.39-16.14);
  the bench was then stopped by hand (its process group), so no tune figure
  or row is claimed.
- Other helpers changed files in the same tree during these runs:
  outbuf and tapbuf (21:49-21:50, before the start runs), dac (22:32) and
  start.py/tune.py (22:39: KLU and a .save list), during the tune runs.
  The start bench was therefore run again at fast_cold and slow_cold with
  the KLU version (build/h_bias/start2_C, 23:00-23:10): its operating points
  converged again (fast_cold: the same figures within rounding,
  vbc_fwd_max_v 0.845, headroom_min_v 0.0065); slow_cold converged too, with other figures (core current 8.0-9.3 mA, vbc_fwd_max_v 0.595, headroom_min_v 0.090), because osc_array had meanwhile been changed by its helper (23:01: a second device a side, sinks 44u, 5 ohm centre-tap feeds), an edit in progress that is theirs. The tune
  partial runs were repeated at slow_cold and fast_cold with the KLU
  version for the same reason (23:07-23:12, with osc_array as changed at 23:01): codes 0-2 at both ends converged at both corners (slow_cold 13.90-14.40 GHz, fast_cold 15.17-15.65 GHz).
- The loop bench (the whole multiplier) was not run: it is the lead's, and
  the lead removes the same aids there.

## 5. Design failures (symptom / cause / fix)

1. Whole-deck operating point with the reset (failures 21, 22, 26; F1).
   Cause: por_n clamped the loops; leaving the clamp was one Newton jump.
   Fix: no reset input; each loop starts from the rails (vcs: the
   amplifier's tail on vcs; vbb: Qs takes all of Rt's current while Qr is
   off, so g falls and x2 rises; share loop: Mps's gate held at vdd by Rup
   and Cg; vtn: Mpv charges Ct until Mr conducts).
2. First cascode of Qg with its base on x (the vcs loop's node). Symptom
   (scratch transient from 0 V, tt): vcs rose to 0.89 V, then fell to 0.35 V
   and stayed. Cause: with vcs still low, Mpu was off, g floated up, Qg
   saturated and Qk's base current pulled x, hence vcs, down: a latch
   between the two loops. Fix: Qk's base on cf (vcc - Vbe, a diode node of
   vbb's own follower).
3. Share loop sensing Qf's current against ground (Qs1, 0.15 V on a
   resistor, Qn's emitter on gnd). Symptom (scratch transient, slow_cold,
   0-16 mA step in 1 ns): vbb fell to 0.84 V and stayed; Qf saturated
   (16 mA through the diode Qfd), Mps off. Cause: the sense read x2 - Vbe -
   0.15 V, which assumes vbb at its target; with vbb 0.2 V low it read "no
   current" and kept Mps off. Fix: Qn's emitter on a second replica of vbb
   (Qrn), so the sense is Vbe(Qf) - Vbe(Qs1) + Vbe(Qrn) whatever vbb is;
   the same step now dips 111 mV and settles in 45 ns (blk_bias, slow_cold).
4. Operating point of the block alone failing in some conditions. Symptom
   (scratch, op at 36 and 48 conditions of corner, temperature, rails and
   load): 6 of 36 failed with the share loop's gate pulled up by a pMOS
   copy of the tail current (every ngspice route, "temperature limiting
   function received NaN"); it converged without the share loop. Causes:
   high-impedance nodes with no DC path of their own (Mps's gate between two
   current sources; g; later Qc's collector), and the diode Qfd straight
   from vcc. Fix: Rup (10 kohm from vdd) as gp's pull-up, Rgl (200 kohm) on
   g, about 8 ohm in series with Qfd: 84 of 84 converged, and the bench
   decks converge at all four corners.
5. vtn with a pMOS follower (Qc's collector into the follower's gate, vtn
   at its source). It gave Mpv 0.5 V of headroom at slow_hot (i_ref -14.4%
   there, blk_bias run before the change). Symptom: the passive bench's
   operating point failed by every route at fast_cold (passive_wanted);
   with a 500 kohm leak on the follower's gate node it failed at fast_cold
   (loop_gain_-1) and slow_cold (passive_wanted). Without the follower
   those decks converged (scratch copies of them). Fix: follower removed;
   Qc's collector is vtn. Cost: i_ref at slow_hot -18.2% (section 6).
6. pMOS mirror ratio off by 11%. Symptom (scratch): Mp2 at w=74.6u ng=4
   carried 0.258 mA where 74.6/160 of Mp1's 0.5 mA is 0.233 mA; a 4u single
   finger gave 17 uA for 12.5 uA. Cause: the finger width falls in another
   of the model's bins (18.65u or 4u against Mp1's 20u). Fix: every mirror
   device is made of Mp1's own 5u x 0.5u finger; ratios by finger count.
7. Mirror ratio falling with the output's Vsd. Symptom (scratch, slow_hot):
   Mp2 at 0.22 V gave 7.5% less than at 0.5 V (0.5u, 1u and 2u lengths
   alike). Fix: Mp1's drain lowered by Rm (450 ohm) and Mp2's raised by Rp2
   (3.2 kohm) so that Mp1, Mp2 and Mpu sit at 0.3-0.5 V.
8. vcs held at 1.8 V in the latch test. Symptom (blk_bias, slow_hot): the
   transient stopped at 1 ns ("timestep too small", Q1; the temperature
   function received NaN). Cause: with vcs forced to 1.8 V, 1.8 V on the
   bases of Q1/Q2/Qi/Qs/Qt drives mA into 0.5-0.6 kohm emitters and the
   solver's thermal nodes diverge. Fix in the bench: the test holds vcs at
   1.5 V (0.3 V above its highest corner value); the loop comes back to
   within 0.005 mV.
9. vbb's offset sensitive to the mirror: with 0.15 V instead of 0.25 V, Rd +
   Re grew to 370 ohm and the replica's current moves 3.9 times any change
   of Qs's current (about 460 ohm of vbb per amp). Symptom (scratch): Rm
   from 200 to 600 ohm moved vbb_err by 26 mV. Handled by matching the
   mirrors' Vsd (7); not removed.

## 6. Not met, not done, finds outside these files

- (Superseded by section 7: with the drain at 0.175 V, i_ref at slow_hot
  is 0.2127 mA, -14.9%.) i_ref at slow_hot: 0.2044 mA, -18.2% against
  0.25 mA +-15% (blk_bias, slow_hot). Of that, -9.9% is the contract's own tracking of the tails'
  rppd corner and -3% the centring of the mirror ratio (16/33); the rest is
  Mpv (the 1/33 that sets Qc's current) having 0.1 V across it when vtn is
  1.00 V on a 1.14 V rail: Qc then carries less than its reference Qq, and
  Mr's drain sits at 105 mV instead of 100 mV. The 4u/0.26u reference with
  its drain at 0.10 V needs 1.15 V of gate for 0.25 mA at slow_hot (scratch:
  above vdd) and 1.03-1.07 V for the tail-tracked 0.225 mA. A follower that
  gave Mpv its headroom (-14.4%) broke the whole oscillator's operating
  point at the cold corners (section 5, failure 5). Best figure kept:
  -18.2%. Other corners: -0.4% (tt), -6.4% (slow_cold), +13.6% (fast_cold).
  Ways on: a drain target of 0.11-0.12 V (the sinks' helper would size for
  it), or the reference's contract widened (w=8u at 0.25 mA), or an error
  amplifier with a pMOS input pair for Mr's drain; none tried.
- vbb's release: 16 mA to 0 in 1 ns overshoots vbb by 71-232 mV for tens of
  ns (blk_bias): Mps keeps sourcing until gp rises and nothing but the
  0.5 mA bleed pulls vbb down. Happens when the oscillator is disabled.
  An active pull-down from g (a second output stage on the replica loop)
  was thought of, not built.
- vtn settles slowly after the rails: 0.3-0.7 us after the ramp's end
  (settle_vtn_ns 521-866 from the start of the ramp); DR-6's 200 ns was the
  old reset-to-settle figure and no row holds it now.
- vbb_err spans -12.1 (slow_hot) to +13.6 mV (slow_cold), inside +-20 mV;
  the temperature slope (-0.15 mV/K) comes mostly from Qi, whose Vce is
  0.2-0.3 V at -40 C (soft saturation under a pMOS diode on a 1.14 V rail),
  which lowers the mirrored current and so raises vbb. Rails at +-5% were
  not swept for vbb_err (only for the single operating point).
- vbb's impedance up to 1 GHz peaks at 3.7-14.1 ohm (was 1.6-5.5 at 7 mA):
  the follower now stands at 0.8-1.0 mA instead of carrying the load.
- Not run: mismatch (replica pairs, the 1/33 mirror fingers, Qq/Qc), noise,
  the loop bench, the powerup bench at corners other than tt, the tune
  bench beyond code 2, extraction. AC loop margins of the changed vbb loop
  and of the share and vtn loops were not measured; the load-step and
  start-up transients (blk_bias) show no ringing beyond the settle times
  above.
- Outside these files: the CLK125 pulse during reset (section 4, presc4
  and the powerup bench's measure); osc_array's sinks at the new 0.1 V
  drain (core currents and forward bias in the start bench, section 4);
  powerup.sp's header still says that the power-on reset enables the bias
  (only its Xbias line was this task's); doc/failures.md items 21, 22 and
  26, the datasheet's bias and power-up lines, review.md's F1/F4/F8/F9
  rows and signoff/pending (bias_reset_op) still describe the old block and
  aids: for the lead.
- benches/loop.py and benches/loop_deck.py were not touched; in the working
  tree at the time of this task they no longer used kb.SHUNT or
  kb.bias_nodeset (checked with grep), so removing them from
  kabel_bench.py breaks neither.

## 7. Second pass (2026-12-21): vtn drain at 0.175 V; operating point

Figures marked "blk_bias" here come from `signoff sim
signoff/kabel_octa.toml blk_bias --corner C --out build/h_bias3/blk_bias_C`
on 2026-12-21 (machine date), on the bias.sp and blk_bias.sp of this pass.
"whole_op" is the scratch tool /work/helpers/whole_op.py (the whole
multiplier as the product wires it, from a frozen copy of the top and of
pulsegen, today's other blocks, no aids); "scratch" are plain ngspice decks
under /tmp/h_bias3. None of the scratch files is kept.

### 7.1 Change: the vtn reference's drain at 0.175 V

osc_array's emitter sinks (osc_core: w=40u l=0.26u ng=10, 10 units) run in
triode with their drains at 0.16-0.19 V; the reference must hold its drain
where theirs are (osc_core's header). Before, Mr's drain was held at
0.10 V, so vtn was set for a drain 75 mV lower than the sinks' and the
cores ran 8.5-11.2 mA instead of 5.3-6.6 mA at tt (the task's figure).

| device | before | now | why |
|---|---|---|---|
| Rq | 6.4 kohm (l=12.3u) | 11.7 kohm (rppd w=0.5u l=22.6u) | vq = Vbe + 0.175 V at 1/33 of Qi's current, a ratio of rppd |
| Qc, Qq | Nx=1 | Nx=8 | vq a Vt ln 8 lower, so Mpq keeps about 0.2 V at slow_cold (it gave 9% less than its share at 0.17 V; 6% less at 0.2 V) |
| Rp2 | 3.2 kohm (l=6.1u) | 2.87 kohm (l=5.47u) | Mp2's drain back near vdd - 0.35 V with ec 75 mV higher |

Scratch steps (block alone, 16 mA on vbb): Rq alone to 11.3 kohm gave ec
166.6 / 170.3 / 149.2 / 168.3 mV at tt / slow_hot / slow_cold / fast_cold,
with Mpq at 0.17 V giving 12.4 uA against Mpv's 13.5 uA at slow_cold; Qc
and Qq at Nx=8 raised slow_cold to 154 mV; Rq then set for 175 mV at tt.

### 7.2 Figures, blk_bias (2026-12-21)

| figure | tt | slow_hot | slow_cold | fast_cold | limit |
|---|---|---|---|---|---|
| vtn_drain_mv (Mr's drain) | 175.2 | 179.1 | **159.1** | 176.7 | 175 (design) |
| vtn_v (V) | 0.7366 | 0.8129 | 0.7572 | 0.6909 | |
| i_ref_ma (4u/0.26u, drain 0.175 V) | 0.2438 | 0.2127 | 0.2235 | 0.2791 | 0.2125-0.2875 |
| i_ref against 0.25 mA | -2.5% | -14.9% | -10.6% | +11.6% | +-15% |
| i_ref_160mv_ma / i_ref_190mv_ma | 0.2318 / 0.2545 | 0.2005 / 0.2239 | 0.2149 / 0.2309 | 0.2665 / 0.2901 | |
| i_vtn_ref_ma (Mr) | 0.2440 | 0.2159 | 0.2144 | 0.2804 | |
| vbb_err_mv | -3.76 | -12.13 | +13.60 | -0.58 | +-20 |
| vce_max_v | 1.090 | 1.073 | 1.286 | 1.187 | 1.6 (vce_limit_v) |
| ib_min_ua | +0.0216 | +0.0544 | +0.0172 | +0.0073 | > 0 |
| mos_vmax_v | 0.737 | 0.813 | 0.867 | 0.691 | vdd |
| power_noload_mw (own) | 6.50 | 5.55 | 5.65 | 7.63 | 10 (architecture, Blocks) |
| power_mw (16 mA on vbb) | 26.32 | 24.39 | 24.65 | 28.44 | |
| settle_vtn_ns (from the ramp's start) | 453 | 570 | 508 | 387 | |
| start_vtn_mv | 0.0003 | 0.0002 | 0.0002 | 0.0002 | |

All other blk_bias figures (vcs, vbb, loads, impedances, steps, start-up of
vcs and vbb, latch tests) are those of section 2 within rounding: the vcs
and vbb parts were not changed. i_ref now holds +-15% at every corner;
slow_hot is at the edge (0.2127 against 0.2125 mA): -9.9% of it is the
contract's own tracking of the tails' rppd corner, -3% the 16/33 centring,
and 4 mV of Mr's drain above 175 mV costs another -1.5%. slow_cold's drain
is 16 mV low (Mpq at 0.2 V, section 7.1).

In the whole multiplier (whole_op decks with one line of prints added):
- slow_hot, this block: the cores' sink drains (emitters) at 0.182 V, Mr's
  drain at 0.178 V; the injection tail's drain (ei0) 0.158 V, the replica
  tail's (er) 0.159 V, an idle pair's (ed1) 0.170 V.
- tt, with a scratch variant of this block (Qc, Qq at Nx=1, Rq 11.8 kohm;
  vtn 0.737 V, within 0.5 mV of this block's at tt; this block's own whole
  deck found no operating point at tt, 7.3): sinks' drains 0.177 V, Mr's
  drain 0.174 V; each core sink 2.459 mA, 10.1 times Mr's 0.2435 mA (10
  units by design), so 4.92 mA a core at DC. The injection tail carries
  1.486 mA and an idle pair's 1.507 mA, 4.6% and 3.3% under 6.4 units of
  Mr's current: their drains (0.166 and 0.171 V) sit under the reference's.

### 7.3 The operating point without aids

The target was the whole multiplier's operating point at every corner in
the simulator's own op (no .nodeset, no rshunt, no gmin options,
self-heating on) and blk_bias's op at every corner.

blk_bias (the bench's first op, 16 mA on vbb): converges at all four
corners, through dynamic gmin stepping at tt and slow_hot and through true
gmin stepping at slow_cold and fast_cold (after dynamic gmin stepping
failed); the first Newton run fails at every corner ("temperature limiting
function received NaN"). The block before this pass behaved the same
(scratch, same routes).

whole_op, 2026-12-21, the same frozen top and pulsegen, today's other
blocks; CONVERGED means any of ngspice's own routes:

| bias in the deck | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| this block (blocks/bias.sp now) | FAILED | CONVERGED | FAILED | FAILED |
| the block before this pass | FAILED | CONVERGED | FAILED | CONVERGED |
| scratch variant (Qc, Qq Nx=1, Rq 11.8 kohm, Rp2 2.87 kohm) | CONVERGED | CONVERGED | FAILED | FAILED |
| Rq alone changed (11.3 kohm) | CONVERGED | not run | FAILED | not run |
| no block: ideal sources at the block's own DC values | CONVERGED (dynamic gmin) | FAILED | FAILED | FAILED |
| ideal sources, and self-heating off in every npn13G2 of the deck (diagnosis only) | not run | not run | FAILED | not run |

- The task's premise, that the whole deck converges in plain Newton once
  the bias is replaced by ideal sources, does not hold for the blocks of
  2026-12-21 (nor, at slow_cold, for the 02:07 snapshot of the blocks kept
  by the previous helper; scratch): with four ideal sources in place of this
  block the deck fails at slow_hot, slow_cold and fast_cold by every route
  (direct, dynamic and true gmin, source stepping, transient op), and at
  slow_cold even with self-heating off in every npn13G2. The last routes
  stop in other blocks: singular matrices at dac nodes (fh2, g0, t3),
  osc_array's xrvt and xk0 nodes, pulsegen's xmen; "trouble with
  xtop.xref.xq1a" (refbuf). So the slow_cold failure is not this block's
  to fix, and which of the variants above converges where changes from one
  small change to the next: the deck sits at the edge of convergence.
- The block alone: the first Newton run fails even in the vcs loop alone
  (scratch: sections vcs core, amplifier and follower only, open ports tied
  by 1 Gohm) at slow_cold and at 75 C and above with tt models, with
  self-heating off in the block's npn13G2 too. ngspice's last-iterate dump
  shows a two-cycle with tens to hundreds of volts on c2, t2, ea and x (Q2,
  Nx=8, takes its first-iteration current of some 20 mA through Rc2's
  7 kohm). Tried in scratch, none made the first Newton run converge at all
  corners (each helped some conditions and broke others): Q4's collector
  on vcc (no load), the cascodes' bases on a separate diode node,
  RL4/RL5 at 5 kohm with a 200 uA tail, Q6 replaced by a resistor, Rk3
  removed, 1 Mohm diagnosis resistors on ea, k1, k2, x, a4, vtn, ec, g,
  vq, Qi's collector moved above Rm, a two-diode clamp on vcs (with and
  without a reverse diode). Self-heating off per device (diagnosis): Q4 in
  the vcs loop at slow_cold, Qi in the vcs + vtn sections at tt removed the
  failure of that subset only. None kept.
- Qi (the tail copy under Mp1) runs at Vce 0.25 V at slow_cold (pg 0.54 V,
  ei 0.29 V): Rm's 0.22 V for the mirror's Vsd match comes out of its
  headroom. A device at the edge, not changed in this pass (moving its
  collector above Rm needs another current to pull Rm, section above).

### 7.4 Not met in this pass

- The whole multiplier's operating point: FAILED at tt, slow_cold and
  fast_cold with this block (whole_op, 2026-12-21); with ideal sources in
  its place it fails at three corners, so the cause is outside this block
  (7.3). For the lead and the other blocks' helpers.
- blk_bias's op needs the simulator's gmin stepping at every corner (true
  gmin at slow_cold and fast_cold); the first Newton run fails (7.3).
- vtn_drain_mv at slow_cold: 159.1 mV against 175 (Mpq's headroom); the
  sinks' own drains are also lowest at cold (about one Vt of the core's
  density under vbb's replica), which was not measured at slow_cold
  because the whole deck has no operating point there.
- i_ref at slow_hot: -14.9%, 0.0002 mA inside the +-15%.
- The single-crossing sweeps of section 3 were not repeated for the
  changed vtn loop; the start-up transients (blk_bias) end on the DC point
  at all four corners.
