# Notes: the one pulse generator and core 0's injection pair (task inject2)

Status: UNFINISHED at the session's time limit. The pulse generator is
rewritten to the new port list and works (DC-coupled fully steered pulse,
mid running with injection off, inj_en gating, inj_skip retiming that drops
exactly one pulse, 7-bit trim), but several of its figures are not met (list
at the end). Design review findings touched: F2, F3, F7, F8, F15, F17, F18.

Files: blocks/pulsegen.sp (rewritten), blocks/osc_array.sp (injection
section and the header lines of pls, mid, rk, vbi only), benches/blk_pulsegen.sp
(rewritten), benches/blk_inject.py (updated: refc port, vtn reference drain
0.175 V, replica loads now inside osc_array). Scratch: /tmp/h_inject2 (not
in the repository).

Runs: blk_pulsegen with `signoff sim signoff/kabel_octa.toml blk_pulsegen
--corner C --out build/h_inject2/blk_pulsegen_C` (2026-12-21). blk_inject is
not a [[bench]] in signoff/kabel_octa.toml, so it was run by hand with the
environment signoff gives a command bench (SIGNOFF_HEADER: the corner's
.lib lines, .temp and .params as signoff writes them; SIGNOFF_NETLIST:
blocks/{pulsegen,osc_array,outbuf,tapbuf}.sp concatenated; SIGNOFF_DIR,
_CORNER, _VDD, _VCC, _TEMP; a .spiceinit with num_threads=1, xtrtol=7 and
the kit's OSDI loads): script /tmp/h_inject2/inj/run_inj.sh.

## 1. Ports

    .subckt pulsegen ref_p ref_n refc inj_en inj_skip trim6 trim5 trim4 trim3
    + trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vdd vcc gnd

as the task fixed it (the top already wires it). osc_array's ports are
unchanged.

## 2. Design (blocks/pulsegen.sp header has the details)

- Line of eight CML buffers s0..s7 (0.25 mA, 800 ohm, 0.2 V).
- Three two-pair interpolators over three stages each: xA (s0, s3) and xB
  (s4, s7) at a fixed split, xM (s2, s5) at the trim code, a 7-bit binary
  nMOS DAC (1.04 uA units, l = 2 um) steered by npn switches whose bases
  take the CMOS trim bits directly.
- Pulse gate xA AND NOT xB as two series-gated halves with swapped inputs
  (each edge the mean of an upper and a lower input's delay); the mid gate
  is the same cell with static levels. The pulse gate's sinks are steered by
  nMOS switches into the gate or, through an npn cascode, into the rest
  side: inj_en low or a skipped period holds the rest state exactly.
- Outputs: npn follower, 4 kohm rppd bypassed by 1 pF, npn sink at the port;
  a level loop sets the sinks so that pls_n's rest level (its mean) is vbi.
  pls and mid have the same stage; mid's sinks take the loop's bias through
  2 kohm and 2 pF.
- inj_skip: two static transmission-gate flops on refc's falling edge
  (about 1.2 ns after the pulse); gen = inj_en AND NOT (q1 AND NOT q2).
  A level launched 0.6 ns after a reference edge (as CLK125 launches it)
  drops the very next pulse, and only that one.
- osc_array: core 0's pair npn13G2 Nx=4 on a 14-unit tail (3.5 mA at the
  reference's 0.175 V drain; the emitters sit 20-40 mV lower, about 3.2 mA);
  neutralisation cross capacitors of 7.6 fF; identical idle pairs on cores
  1-3 with their n bases on vbi and their p bases on pls_p's mean (20 kohm,
  0.2 pF), so they rest as core 0's pair rests and no pulse reaches them
  (F15); the replica stage is the same pair and tail on mid into 120 ohm
  loads on vdd_osc.

## 3. Figures

blk_pulsegen (benches/blk_pulsegen.sp, files as this task leaves them,
2026-12-21). Limits from the task: width 30-40 ps, |mid_err| <= 1 ps,
trim_range_lo <= -10, trim_range_hi >= +10, trim step <= 0.2 ps and
monotonic, skip_dropped = 1, power <= 12 mW.

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| pulse_width_ps (30-40) | 56.52 | 79.16 | 66.06 | op failed: nan |
| mid_err_ps (magnitude <= 1) | -1.33 | -3.42 | +0.08 | op failed: nan |
| trim_range_lo_ps (<= -10) | -13.02 | -17.40 | -15.06 | op failed: nan |
| trim_range_hi_ps (>= +10) | +10.96 | +15.09 | +12.12 | op failed: nan |
| trim_step_max_ps (<= 0.2) | 0.303 | 1.02 (skip periods) | 0.32 | op failed: nan |
| trim_step_min_ps (> 0) | -1.13 (skip periods) | -0.075 (0/1) | -5.09 (skip periods) | op failed: nan |
| pls_move_ps | 1.58 | 14.56 (period after the skip) | 8.36 (period after the skip) | op failed: nan |
| skip_dropped (= 1) | 1 | 1 | 1 | op failed: nan |
| skip_first (= 1) | 1 | 1 | 1 | op failed: nan |
| en_off_leak_mv | 16.25 | 17.79 | 11.57 | op failed: nan |
| pls_amp_mv | 573.5 | 578.9 | 502.9 | op failed: nan |
| rest_mv (pls_n - pls_p at rest, >= 250) | 539.0 | 520.7 | 480.0 | op failed: nan |
| rest_vs_vbi_mv | -35.7 | -27.1 | -5.9 | op failed: nan |
| power_mw (<= 12) | 17.95 | 15.50 | 14.14 | op failed: nan |

fast_cold: the bench's operating point failed (dynamic gmin, true gmin and
source stepping all failed; singular at x1.s4p and x1.da1), so every figure
printed nan and the bench exited 1 (build/h_inject2/blk_pulsegen_fast_cold).
An earlier version of the block ran at fast_cold in scratch (width 34.2 ps,
trim -8.9/+8.5 ps about code 64, 21.9 mW): not the final files.

Notes on the table: the trim steps are read at the pairs 0/1, 15/16, 31/32
and 63/64. The 15/16 pair sits in the two periods around the skip (periods
6 and 7), and the skip disturbs them (section 4, item 6): at slow_cold mid
moved +5 ps in the skipped period and the next pulse was 741 mV high and
8 ps early; trim_step_min there is that disturbance, not the DAC. Away
from the skip the steps read: tt 0/1 +0.30, 31/32 +0.26, 63/64 +0.01 ps;
slow_cold +0.17, +0.32, +0.09 ps; slow_hot -0.08, +0.21, +0.13 ps (the
run logs' per-period lines). With
inj_en low (periods 13-14) mid sits 0.24 ps (tt) and 0.31 ps (slow_cold)
later than with it high at the same code (period 12).

blk_inject (benches/blk_inject.py, run by hand as said above, tt only,
2026-12-21, the final files): band 14, f_idle 14.0137 GHz; pull_mhz +1.21
(the ring unpulled by the generator's outputs: met); beta 0.0317 (limit
0.2-0.3: NOT met); lock_phase_ps -4.37 (core 2's falling crossing; core 0's
rising +13.21 ps); kick amplitude 0.35 ps; width seen by the bench 55.6 ps.
A run with xM on (s1, s4) before the last change gave the same (beta
0.0316, pull +1.21 MHz): the pulse path did not change.

Why beta is small: the pulse at the pair's bases rises from -0.54 V
(differential rest) to only about +0.04 V: the pair is half steered for a
moment instead of fully steered for 30-40 ps. The gate's pulse is about
20 ps wide at its 1 kohm loads and never reaches full swing there (scratch
G.sp: 333 ohm loads and three times the gate current raise the peak to
+0.13 V; three times the follower sink current alone changes nothing,
scratch F3.sp).

## 4. Failures met (symptom, cause, fix)

1. Operating point: "temperature limiting function received NaN", then
   every gmin and source step fails (scratch decks, tt). Causes found one by
   one, each confirmed by a variant that converged:
   a. npn bases tied straight to ideal rails (vcc, vdd): fed through a
      resistor instead (vdh, sh).
   b. rppd shorter than about 4 um: the op failed with them and converged
      with the same ratios at twice the length (field in the r3_cmc model in
      Newton's first steps); every rppd here is at least 4 um long.
   c. The level loop could not turn its sinks off (feed 50 uA, steal 94 uA
      but a stuck state with the ports near 0 V): feed and steal now both
      0.15 mA.
   d. The bench's stand-ins as behavioural sources of a diode's voltage
      (E sources): with plain voltage sources, set from a first op in
      .control, the op converges.
   e. The gate's tails switched by series nMOS with gen from dynamic
      (C2MOS) flops: floating nodes; static flops and steering switches
      (sink always conducting, into the gate or the hold cascode) converge.
   The op still converges only through dynamic gmin stepping, and one
   change of a few capacitors (the last round) made the tt op fail once
   (build/h_inject2/blk_pulsegen_tt, before the last change): it is fragile.
2. Width stretched: the pulse is about 20 ps wide at the gate's output and
   45-70 ps at the port. Cause: the falling side of each output is the
   follower turning off, so the port falls at (follower sink + port sink
   current) / (the injection pair's input capacitance), an RC-like slew;
   Nx=8 pairs were worse, Nx=4 are used. Not fixed (section 5).
3. Gate-delay spread: a CML stage's delay moves 1.8x from fast_cold to
   slow_hot (chain of six stages, scratch, 0.25-0.6 mA): no fixed number of
   gate delays holds 30-40 ps at every corner, and the interpolator's span
   (three stages) cannot give +-10 ps at fast_cold and 0.2 ps steps at
   slow_hot at once (needs a span ratio under 1.27).
4. Trim carry 63/64 went backwards (-0.29 ps at tt): the binary nMOS units'
   drains differed by their npn switches' Vbe (64 units through one Nx=1
   device). Fix: units at l = 2 um, Nx=2 and 4 switches on bits 5 and 6.
5. inj_en low leaked 36-65 mV pulses: the upper pairs' keep-alive (20 uA)
   was steered into the pulse side, and the reference's edges came through
   the upper devices' Cbc. Fix: 5 uA keep-alive and 2 fF cross capacitors.
6. Skip glitches: gen took 400 ps to switch and reached the next pulse.
   Fix: 4x inverters drive the switches. A disturbance remains in the two
   periods around a skip (mid moves 1-1.7 ps, the next pulse is 15% higher):
   shared bias nodes (vgn, vdh, the level loop); decoupled by 1 pF each,
   not removed.

## 5. Not met, and what would meet it

- pulse_width_ps 30-40 at every corner (F7): NOT met (table). Causes:
  the output stage's slew and the gate's slow 1 kohm loads stretch a
  20 ps gate pulse; and an HBT CML stage's delay spreads 1.8x over the
  corners, so no fixed count of gate delays holds 30-40 ps anyway. What
  would meet it: a delay line locked to the reference (the line's tail
  currents servoed so that a replica of N stages spans a fixed fraction of
  the reference period), and an output stage whose both edges are driven
  (a differential pair with resistor loads on a regulated rail at vbi, or
  followers with pull-downs kicked by the opposite phase).
- beta 0.2-0.3 (F3): NOT met, 0.032 at tt (the pulse is not full swing,
  above). Other corners not run.
- trim: +-10 ps about code 64 met at tt, slow_hot and slow_cold (table),
  the 0.2 ps step not (0.26-0.32 ps at the measured carries away from the
  skip, -0.08 ps at 0/1 at slow_hot), and not monotonic across the skip
  periods; the step and the range cannot both hold over the
  corners with an interpolator whose span is a fixed number of stages
  (1.8x spread against the 1.27x that 20-25.4 ps allows).
- mid_err within 1 ps: NOT met at tt (-1.33) and slow_hot (-3.42), met at
  slow_cold (+0.08); set at tt by the
  32/96 split of xA and xB, not by a structure that tracks (the mid gate's
  static half against the pulse gate).
- power 12 mW: NOT met (table): eight line stages, three interpolators, two
  gates, four 0.4 mA output followers with their sinks and the level loop.
- The skip disturbs mid and the next pulse (section 4, item 6).
- pls_n's rest level sits 36 mV under vbi at tt (the loop compares the mean,
  pulses included, through 21 kohm that carries Qc1's base current).
- Operating point fragile (section 4, item 1); it FAILS at fast_cold with
  the final files.
- blk_inject at slow_hot, slow_cold and fast_cold: not run (time).
- blk_inject stays out of signoff/kabel_octa.toml (not added).

## pgout: the pulse made full swing (design review F3, F7)

Files: blocks/pulsegen.sp only (port list unchanged, level loop still on
vbi). Runs: blk_pulsegen with `signoff sim signoff/kabel_octa.toml
blk_pulsegen --corner C --out build/h_pgout/blk_pulsegen_C`; blk_inject by
hand with a copy of the script above pointed at /tmp/h_pgout/inj
(2026-12-21). Scratch: /tmp/h_pgout/sc (short 6.3 ns transients of the
bench, not in the repository).

Cause found: the output stage was not the main limit. In scratch at tt
(old files) the gate's own output pr - pq went only from -0.58 V to
+0.04 V (54 ps at 50%), and the port followed it (fe +0.03 V, port
+0.05 V). The gate was fed by the interpolators' slow edges (2.25 kohm
with 30 fF, kept for the trim's linearity): the AND of two slow ramps four
stages apart never reaches full swing. Its 1 kohm loads at 0.4 mA added
their own time constant.

Changes:
1. A pg_buf (0.25 mA, 800 ohm, the line's stage) after each interpolator,
   xA, xB and xM alike, so the gates see sharp edges and mid passes the
   same stage as the pulse. Scratch tt: peak +0.22 V with this alone.
2. The gates (pulse and mid, the same cell) at 0.4 mA a half (384 units)
   into 0.5 kohm loads (0.4 V swing, half the time constant). Scratch tt
   with 1 and 2: peak +0.31 V, 36.6 ps at the port.
3. The xA/xB split 32/96 -> 48/80 (both taps 0.37 stage earlier): the
   pulse centre on mid at code 64 (with 32/96 the full run at tt gave
   mid_err -2.79 ps, build/h_pgout/blk_pulsegen_tt before the change).
Tried and not kept (scratch tt): the followers' sinks 0.15 mA instead of
0.05 mA, the pg_out follower's pull-down at 1.3 mA instead of 0.3 mA
(+0.05 V of peak for about 11 mW), a 0.5 mA sharpener (+0.03 V for 2 mW).
pg_out is unchanged: with a sharp gate pulse its fall no longer stretches
the pulse (gate 35.0 ps, port 36.5 ps at 50%, scratch tt).

blk_pulsegen (files as left here, 2026-12-21):

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| pulse_width_ps (30-40) | 37.07 | 53.72 (NOT met) | 42.12 (NOT met) | op failed: nan |
| mid_err_ps (magnitude <= 1) | +0.045 | -0.56 | +0.96 | op failed: nan |
| trim_range_lo_ps (<= -10) | -13.11 | -17.58 | -15.12 | op failed: nan |
| trim_range_hi_ps (>= +10) | +10.74 | +14.92 | +11.90 | op failed: nan |
| trim_step_max_ps (<= 0.2) | 0.293 | 4.61 (skip periods) | 0.30 | op failed: nan |
| trim_step_min_ps (> 0) | -1.01 (skip periods) | -0.01 | -2.58 (skip periods) | op failed: nan |
| pls_move_ps | 0.63 | 1.92 | 4.62 | op failed: nan |
| skip_dropped (= 1) / skip_first | 1 / 1 | 1 / 1 | 1 / 1 | op failed: nan |
| en_off_leak_mv | 7.49 | 10.20 | 4.69 | op failed: nan |
| pls_amp_mv (rest to peak) | 802.2 | 765.9 | 703.4 | op failed: nan |
| rest_mv | 520.2 | 497.5 | 461.4 | op failed: nan |
| rest_vs_vbi_mv | -40.4 | -29.7 | -9.4 | op failed: nan |
| power_mw (<= 12) | 22.85 | 19.83 | 18.14 | op failed: nan |

So at tt the differential pulse at the pair's bases goes from -0.52 V to
+0.28 V (period 11; the shorter scratch run reads +0.31 V), 37 ps wide.
Steps away from the skip (per-period lines): tt 0/1 +0.29, 31/32 +0.22,
63/64 -0.06 ps; slow_hot +0.02, +0.18, -0.01 ps; slow_cold +0.19, +0.30,
-0.04 ps (the 0.2 ps step is not met, and 63/64 is slightly backwards). The 15/16 pair sits in
the skip periods (section 4, item 6: still there).

blk_inject at tt (/tmp/h_pgout/inj/tt, files with the 32/96 split, i.e.
before change 3, which moves the pulse by under 3 ps): beta 0.0765 (was
0.032; limit 0.2-0.3: NOT met), width seen 36.4 ps, kick amplitude
0.92 ps, lock_phase -6.19 ps (core 0's rising crossing +11.39 ps), pull
+1.04 MHz, band 14 (14.013 GHz idle). Other corners not run (time).

Failures met:
- Gate partial pulse (symptom: the gate's output peaks at +0.04 V; cause:
  slow interpolator edges and 1 kohm gate loads; fix: changes 1 and 2;
  scratch tt runs p1-p5).
- mid_err -2.79 ps at tt after changes 1-2 (the sharpener and gate shift
  the pulse against mid; fix: change 3; build/h_pgout/blk_pulsegen_tt).
- fast_cold operating point: still fails ("temperature limiting function
  received NaN", then dynamic gmin, true gmin and source stepping fail;
  build/h_pgout/blk_pulsegen_fast_cold). Diagnosis (scratch, the bench's
  first op only): tt models at -40 C and 1.2/2.5 V fail the same way, with
  the old files as well; ff at 27 C converges; ff at -40 C with 1.2/2.5 V
  converges only after true gmin stepping. So it is the cold, not the ff
  models; its cause in the circuit is not found. NOT fixed.

Not met: beta (0.077 at tt against 0.2-0.3): with the pulse now at full
swing for 37 ps, the charge moved is set by the pair's tail (3.2 mA,
osc_array, not changed here); the kick is 0.92 ps at tt. A larger kick
needs a larger injection tail or pair in osc_array (not measured here).
Width at slow_hot 53.7 ps and slow_cold 42.1 ps (the line's 1.8x gate-delay spread, F7: the
split only sets it at one corner). Power 22.85 mW at tt (18.1-19.8 at the slow corners) against 12 mW
(17.95 at tt before): the three sharpeners (0.75 mA) and the gates' extra
0.8 mA; nothing was cut elsewhere. fast_cold op, above.
