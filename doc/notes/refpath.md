# Notes: reference buffer, pulse generator and bang-bang sampler (task refpath)

Files: blocks/refbuf.sp, blocks/pulsegen.sp, blocks/sampler.sp,
benches/blk_refbuf.sp, benches/blk_pulsegen.sp, benches/blk_sampler.sp,
behav/refbuf.sp, behav/pulsegen.sp, behav/sampler.sp.

All figures below come from `signoff sim signoff/kabel_octa.toml BENCH
--corner C` on 2026-12-20 (machine date), with the blocks as they are now,
unless a line says "scratch". Scratch runs were plain ngspice decks under
/tmp with the same kit libraries (corner sections copied from the run.sp that
signoff writes); they are not kept in the repository and are named as such.
Every bench uses the stand-in for vcs that the task prescribes (0.5 mA into
an Nx=1 npn13G2 over 600 ohm of rppd, 1 pF of cap_cmim). With it, vcs - Vbe
follows the rppd sheet, so CML swings move with the res corner (-7 to -9%
at fast_cold, +5 to +7% at slow_hot); the bias block of the buf task holds
R_E's voltage instead, and would keep the swings flat. The corner runs were
made one at a time after the last change to the blocks and benches (a
second full pass of all nine runs gave the same figures).

## 1. Blocks

Port orders:

| block | ports |
|---|---|
| refbuf | `inp inn ref_p ref_n vcs vcc gnd` |
| pulsegen | `ref_p ref_n en trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vcc gnd` |
| sampler | `d_p d_n ck_p ck_n q_p q_n vcs vcc gnd` |

### refbuf

- Pads: 50 ohm rppd a side to a centre node decoupled by 0.94 pF; 100 ohm
  differential.
- AC coupling: 1 pF cap_cmim a side into 2.5 kohm rppd to vb = 0.88 vcc
  (a 3k/22k divider, 0.1 mA). Time constant 2.5 ns: the coupled square tilts
  by a third over a half period (the limiting stages remove it) and any
  start-up offset decays within 20 ns.
- Stage 1: pair Nx=1, 450 ohm loads, tail Nx=2 with R_E 300 ohm: 1 mA,
  0.45 V swing (a steeper edge into stage 2; its Vbc stays 0.25 V).
- Stage 2 (output): pair Nx=2, 150 ohm loads, tail Nx=4 with R_E 150 ohm:
  2 mA, CML vcc / vcc-0.3 V. ref_p follows inp.
- 6 npn13G2 (budget 10), 12 rppd, 3 cap_cmim. 3.1 mA from vcc, 7.7 mW at tt
  (target 10 mW). No enable: the tails hang on vcs (on from power-on, DR-6).

### pulsegen (x2)

- Followers a (Nx=1, 0.25 mA each into 6 kohm): ref one Vbe down.
- Delay line S1 -> S2 from a: S1 3.36 kohm loads at 0.09 mA, S2 1.68 kohm at
  0.18 mA, 0.3 V swing, outputs 0.3 V under vcc (shift resistors). About
  18 + 17 ps at tt.
- Pulse gate: series-gated AND with 2 mA into 358 ohm (0.72 V a side):
  lower pair on a, upper pair on NOT s2; under NOT a a second "rest" pair on
  s2 whose two collectors both go to the rest side. en switches the gate's
  tail with a 20 um nMOS under R_E.
- Mid: its own followers g (0.3 mA each into 5 kohm), 0.7 kohm rppd into
  ga, stage G (1.16 kohm, 0.26 mA), then a 2 mA, 358 ohm pair like the
  pulse gate's output. G is a copy of the line's first half: its delay
  (with the trim at 1000) is the mean of S1 and S2, so mid's rising crossing
  sits at the pulse centre.
- Trim: 150 fF cap_cmim from ga_n and ga_p to nodes held at 0 V by 20 kohm;
  nMOS gate capacitors (L 0.3 um) on them, gates on trim0..trim3. Bits 0-2
  (0.315, 0.64, 1.29 um) on ga_n, bit 3 (4.3 um) on ga_p, so both sides of
  the RC carry similar load at every code. Higher code, later mid. The trim
  sits after G's own followers, so no code reaches the pulse path.
- Output coupling (pls and mid alike, DR-4): 1 pF cap_cmim from each driver
  collector (DC near vcc-0.36 V) to the port, 5 kohm rppd from the port to
  vbi; time constant 5 ns. Port DC level = vbi.
- 23 npn13G2 + 5 sg13_lv_nmos = 28 transistors (budget 28), 30 rppd,
  6 cap_cmim. 5.4 mA from vcc at tt: 2 + 2 mA output stages, 1.1 mA
  followers, 0.53 mA line and G. 13.5 mW at tt (target 8 mW: missed, see 4).

### sampler

- Clock followers (Nx=1, 6.2 kohm pull-downs, about 0.25 mA each) shift ck
  one Vbe down to the latches' clock pairs.
- Master latch (1 mA: track pair on d, cross-coupled hold pair, clock pair,
  tail Nx=2 with R_E 300 ohm; 300 ohm loads) tracks while ck is low and holds
  from the rising edge; slave latch (0.5 mA, 600 ohm loads) tracks the held
  master while ck is high and holds while ck is low: q keeps the decision for
  the whole period.
- d enters through 35 ohm rppd a side: with the track pair's input
  capacitance this delays d like the clock follower delays ck and sets the
  time offset to zero at tt (100 ohm gave +0.48 ps, 50 ohm +0.11 ps).
- 16 npn13G2 (budget 16), 10 rppd. 1.97 mA from vcc, 4.9 mW at tt (target
  5 mW).
- Mismatch (estimate from the kit's mismatch models, not a run; mismatch runs
  come later): the npn13G2 mismatch model varies the emitter area with a
  sigma of 10% per device (any Nx), 2.6 mV of Vbe; rppd sheet sigma 1.5%.
  Track pair 3.7 mV, hold pair and loads referred through the track gain
  (about 6) 0.8 mV: 3.8 mV sigma at the input, 0.14 ps at the 26.4 mV/ps of
  the 14 GHz, 300 mV-a-side data. Clock followers and clock pair 5.2 mV
  against a 30 mV/ps clock edge (12 ps 20-80%): 0.17 ps. Total 0.22 ps
  sigma, 0.67 ps at 3 sigma untrimmed: over the 0.6 ps budget by itself; the
  replica trim (steps 0.22-0.45 ps) brings the residue under 0.25 ps.

## 2. Figures

### blk_refbuf (20-80% edge of the differential output, pads at 0.4 Vppd)

| corner | edge_ps | delay_ps | swing_mv (a side) | duty_pct | power_mw |
|---|---|---|---|---|---|
| tt | 9.68 | 6.86 | 316 | 50.000 | 7.71 |
| slow_hot | 12.59 | 11.06 | 339 | 49.999 | 7.15 |
| fast_cold | 7.77 | 3.02 | 289 | 50.001 | 8.22 |

### blk_pulsegen (pulse after the ref edge at 22 ns; trim sweep at 4 ns)

| corner | width_ps | pls_amp_mv | mid_amp_mv | mid_vs_centre_ps | trim_step_ps (min..max) | trim_range_ps | pls_move_ps | pls_off_mv | vbc_max_mv | ve_min_mv | power_mw |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 35.68 | 542 | 655 | +0.04 | 0.35 (0.22..0.45) | 5.28 | 0.003 | 9.3 | 488 | 160 | 13.47 |
| slow_hot | 48.17 | 553 | 696 | -2.45 | 0.41 (0.27..0.50) | 6.08 | 0.004 | 9.5 | 475 | 216 | 12.11 |
| fast_cold | 26.40 | 507 | 603 | +1.79 | 0.31 (0.21..0.40) | 4.61 | 0.003 | 8.8 | 457 | 123 | 14.74 |

- The trim is monotonic at all three corners (every step positive). Its
  mid-vs-centre values at tt, codes 0..15 (ps): -2.29 -1.93 -1.58 -1.25
  -0.94 -0.63 -0.34 -0.06 0.16 0.61 1.04 1.46 1.86 2.25 2.63 2.99. The sweep
  uses the edge at 4 ns, before the output coupling has settled; only its
  differences are figures.
- pls_amp_mv is the smaller side's height above (below) its rest level after
  the coupling; mid_amp_mv the smaller side's step across the edge.
- vbc_max_mv and ve_min_mv are the bench's load pairs (collectors at 1.2 V
  through 50 ohm, ideal 2 mA tails): largest base-collector forward bias and
  lowest emitter node. See 4.
- Scratch (tt process, vcc 2.5 V, only the temperature moved, the bench's
  long run, final block): width 33.23 / 35.68 / 39.88 ps and
  mid_vs_centre +0.57 / +0.04 / -0.78 ps at -40 / 27 / 125 C.
- Rest levels at tt (bench log, vbi 1.05 V): pls_p 1.034 V, pls_n 1.052 V;
  the pulse's 1.75% duty and the load pair's base current through the
  5 kohm set them.

### blk_sampler (14 GHz sine, 300 mV a side; clock 12 ps 20-80%)

| corner | offset_ps | offset_fall_ps | flips | clk_to_q_ps | resolve50_ps | tau_ps | window_log10_ps | qswing_mv | power_mw |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.004 | -0.004 | 1 | 17.10 | 64.3 | 1.86 | -217.7 | 314 | 4.91 |
| slow_hot | -0.684 | -0.684 | 1 | 22.10 | 72.9 | 3.78 | -106.1 | 333 | 4.48 |
| fast_cold | +0.397 | +0.397 | 1 | 13.68 | 57.1 | 0.86 | -477.7 | 291 | 5.39 |

- offset_ps is the clock crossing minus the data crossing where the decision
  flips (bisection to 3 fs); a negative value means the sampler decides
  after its clock crossing. Rising and falling data crossings agree because
  the deck has no mismatch: the test is symmetric.
- resolve50_ps: clock crossing to q at 90% of its level for an input 50 mV
  beyond the flip; far under the 1 ns limit. window_log10_ps: the
  metastability window at 1 ns, from tau and resolve50 (it underflows a
  double, hence the logarithm). flips = 1: one clean sign change over
  -3..+3 ps in 0.5 ps steps.

### Behavioural views (scratch, one tiny deck each, tt, 2026-12-20)

- behav/refbuf.sp: delay 6.92 ps, levels 2.5 / 2.2 V, 3.1 mA.
- behav/pulsegen.sp: width 35.70 ps, 50% rise 8.45 ps after the ref
  crossing, mid 26.30 ps at code 1000 (23.50 at 0000, 28.76 at 1111,
  0.35 ps a step), no pulse with en low, 5.4 mA.
- behav/sampler.sp: q negative for the clock 1 or 0.3 ps before the rising
  data crossing, positive for 0.3, 1 and 15 ps after; clock to q 17.2 ps.
  The check decks are not in the repository (no file of this task holds
  them).

## 3. Design failures

- refbuf, duty: symptom 49.935% duty at 8-12 ns with a 7.7 ns coupling time
  constant; cause: the coupling caps' start-up offset had not decayed; fix:
  2.5 ns time constant, the bench's source starts at the middle of an edge
  (balanced .op), figures at 16-18 ns.
- refbuf, edge at slow_hot: symptom 14.95 ps, then 15.17 ps with stage 2 at
  2.5 mA; cause: the edge is set by stage 1's slope into stage 2, not by the
  output RC; fix: stage 2 back to 2 mA, stage 1's swing 0.3 -> 0.45 V
  (12.59 ps).
- refbuf bench, fast_cold: symptom rise_ps -1991; cause: the 20% crossing of
  the edge at 16 ns fell before the search start, so the next cycle's was
  taken; fix: search from 15.9 ns.
- pulsegen, first cut (separate AND gate and output drivers): symptom pulse
  12 ps wide, AND output never crossed zero; cause: 0.3 mA CML stages with
  1 kohm loads gave 6-9 ps each, far from the estimate; fix: slower line
  stages (kohm loads, 0.1-0.2 mA).
- pulsegen, output stage levels: a 0.6 V output stage fed from vcc-level CML
  puts 0.6 V of forward bias on its base-collector junction; fix: the AND
  itself is the output stage (2 mA), fed from line outputs shifted 0.3 V
  under the rail, the lower pair from the followers.
- pulsegen, pulse height: symptom pulse at 77% of its height; cause: when a
  switches, the upper pair's emitters fall 0.5 V and the device turning on
  draws its base charge from the 2.4 kohm s2 node, which jumps 0.22 V; fix:
  rest pair under NOT a on the same s2 bases (charge moves between devices
  on one base).
- pulsegen, trim on G's output: symptom 0.03-0.1 ps per fF, steps shrinking
  from 0.25 to 0.12 ps, range 2.5 ps; cause: G's output edge is set by the
  fast falling side, the loaded side lags 50-100 ps behind and the crossing
  ignores it; fix: trim capacitance on an RC at G's input (0.7 kohm).
- pulsegen, trim moving the pulse: symptom pls_move 0.17 ps; cause: the
  trim's RC hung on the followers a that also drive the pulse gate; fix: G
  has its own followers g (the 27th and 28th transistors).
- pulsegen, trim monotonicity: symptom step 0111 -> 1000 of -0.21 ps, then
  +0.12 ps; cause: a capacitance on ga_p moves mid less than one on ga_n;
  fix: MSB 4.3 um (14 x LSB) on ga_p, bits 0-2 binary on ga_n.
- pulsegen, pulse height at fast_cold: symptom 478-484 mV; cause: the swing
  falls with the rppd sheet under the vcs stand-in (0.58 V instead of
  0.63 V at tt), and a 26 ps pulse is not full; more current (2.4 mA at the
  same swing) did not help; fix: 358 ohm loads (0.72 V), 507 mV at
  fast_cold.
- pulsegen, coupling start: an AND-type mid gate sits at -0.3 V, not at its
  square wave's mean, at a balanced .op, so mid starts with an offset that
  decays with the coupling; fix: mid's output stage is a plain pair
  (balanced at a balanced .op).
- sampler bench: `meas ... v(q_p,q_n)` is not accepted in .control; fix:
  `let` a difference vector first.
- behav/sampler.sp: symptom q changed 1 ns late; cause: d_dff's rise_delay
  and fall_delay default to 1 ns besides clk_delay; fix: set them.

## 4. Open items and finds

- pulsegen power 13.5 mW at tt against a target of 8 mW (two instances
  27 mW against 16 mW in the plan's table: 11 mW out of the 41 mW reserve).
  The two 2 mA output stages alone take 10 mW: the outputs must move 0.5 V
  a side within a 35 ps pulse into about 30 fF (load pair plus the driver's
  own collectors), and mid's stage must equal the pulse's to track it.
- pulsegen tracking: mid_vs_centre moves -2.45 ps (slow_hot) and +1.79 ps
  (fast_cold) while the width moves -9 / +12 ps. The part from temperature
  alone is +0.57 / -0.78 ps (scratch, above); the rest is process and supply,
  which a one-time trim can take out. Cause: the trim RC in mid's path
  (rppd times gate capacitance, about 9.5 ps at code 1000) moves +13 / -9%
  over the corners, the HBT stages +35 / -25%. A fix that keeps the trim
  out of the pulse path: a copy of the trim network at code 1000 with twice
  the resistance, in front of S1 (the end of the pulse counts half in the
  centre), with one more nMOS (gate on en) for the code-1000 gate
  capacitance. That makes 29 transistors against the budget of 28, so it is
  not in; the lead decides.
- Injection interface after AC coupling (DR-4; block conventions, section
  Injection interface: "At rest pls_n is high and pls_p low"): the coupling
  holds the mean at vbi, so at rest pls_p and pls_n sit within 20 mV of vbi
  and the injection pair rests near balance; only before the coupling is
  pls_n high. The pair's base current through the 5 kohm also lowers the
  rest level. Consequences in the bench's load: the pair's emitters sit at vbi - Vbe, 123 mV (fast_cold) to
  216 mV (slow_hot), which leaves an npn tail in osc_array little headroom;
  at the pulse's peak the on-side base reaches vbi + 0.55 V and its
  base-collector junction 0.46-0.49 V forward (collectors at 1.2 V through
  50 ohm). Swing of 0.5 V a side and vbi = 1.05 V together give this; a
  lower vbi trades forward bias for tail headroom. Needs the oscillator
  designer and the lead.
- Whole-deck start: start the reference at the middle of an edge (balanced
  .op), as the benches do. Then mid's coupling starts at its mean; the pulse
  outputs start 0.36 V (differential) off their rest level and settle with
  the 5 ns coupling time constant (3e-4 of it left at 40 ns); refbuf's
  coupling settles with 2.5 ns. A reference started at one of its levels
  leaves 0.2 V on refbuf's coupling (gone by 20 ns) and 0.7 V on mid's
  (13 mV, about 0.2 ps, left at 20 ns).
- sampler: the untrimmed 3 sigma offset estimate (0.67 ps) is over 0.6 ps;
  its systematic offset moves -0.68 / +0.40 ps over the corners (it decides
  0.68 ps after its clock crossing at slow_hot, 0.40 ps before it at
  fast_cold). With mid's moves this puts the decision 1.8 ps before the
  pulse centre at slow_hot and 1.4 ps after it at fast_cold, before the
  tapbufs and the dummy injection stage. The
  tapbuf of the buf task swings 0.48 V a side, not the 0.3 V of this bench:
  a steeper data edge lowers the time offset per mV.
- The trim nMOS see the 1.2 V trim level plus the coupled swing on their
  channel (+-0.14 V): up to about 1.34 V across the gate oxide during edges.
- Not modelled: the cap_cmim bottom-plate capacitance (the kit's model has
  none; the 1 pF couplers would add tens of fF), wiring, noise. The slow line
  stages (1.7-3.4 kohm, 15-25 ps edges) make the pulsegen's edges the most
  noise-sensitive of the path: a kT/C estimate is 50-80 fs a stage before the
  injection lowpass. Not run.
- Plan tables (architecture, section Blocks) list refbuf, pulsegen and
  sampler without their vcs, vbi and trim ports; the ports above are the
  task's.
- Cost per iteration (6 us a transistor, 2.3 us an rppd): refbuf 64 us,
  pulsegen 237 us (x2), sampler 119 us.

## Addendum (after this record): output followers

Written by the lead after the helper's work. In the whole deck the pulse
generator's 370 ohm outputs behind 1 pF let the injection pair's Cbc pull
the ring 97 MHz; emitter followers (npn13G2 Nx=1, 0.6 mA each, 2.5 kohm
rppd) now drive the couplings of pls and of mid alike, and osc_array
neutralises the pair's Cbc (doc/failures.md, 17). blk_pulsegen at tt after
the change (2026-12-20): pulse 33.96 ps at 50%, 0.595 V differential peak,
mid edge 0.49 ps before the pulse centre, 5.36 mA from vcc (13.4 mW). The
corner runs of the tables above are from before the change and were not
repeated.
