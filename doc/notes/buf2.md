# Notes: CML buffers and sampler at four corners (task buf2)

Files: blocks/refbuf.sp (unchanged), blocks/tapbuf.sp, blocks/outbuf.sp,
blocks/sampler.sp, benches/blk_refbuf.sp, benches/blk_tapbuf.sp,
benches/blk_outbuf.sp, benches/blk_sampler.sp.

Every figure below comes from `signoff sim signoff/kabel_octa.toml BENCH
--corner C --out build/h_cml/BENCH_C` on 2026-12-20 (machine date), with the
files as this task leaves them (after the runs only comments changed),
unless a line says "scratch" or "before".
Scratch runs were plain ngspice decks under /tmp/h_cml made from the run.sp
that signoff writes (same kit libraries, corner, init lines); they are not
in the repository. "Before" rows are the benches and blocks as they were at
the start of this task, run the same way (same date). Corners: tt, slow_hot,
slow_cold (new: ss, wcs, 1.14/2.375 V, -40 C), fast_cold. All benches use
the block conventions' vcs stand-in (section CML), not the bias block.

## 1. What was found at the start (blocks as they were)

All four benches met their figures at all four corners (refbuf edge 7.8-12.6
ps; outbuf 992-1158 mVppd, 793-1003 at 0.3 Vppd in, duty 49.89-49.95%;
tapbuf 855-967 / 502-614 mVppd; sampler one clean flip, offset -0.68 to
+0.66 ps). The benches did not look at device stress. Scratch operating
points and transients of the same decks (base-collector voltage of every
npn, largest over the benches' measured windows):

| block | device | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| outbuf | tail QT, Vbc | +0.33 V | +0.26 | **+0.67** (Vce 0.25 V) | +0.31 |
| sampler | master tail, Vbc | +0.46 | +0.38 | **+0.80** (Vce 0.12 V) | +0.45 |
| sampler | slave tail, Vbc | +0.43 | +0.35 | **+0.77** (Vce 0.14 V) | +0.43 |
| tapbuf | tails QT1/QT2, Vbc | +0.16 | +0.23 | **+0.41** | +0.09 |
| refbuf | worst device | +0.31 | +0.32 | +0.34 (stage 2) | +0.28 |

Causes:
- outbuf: emitter followers from bases at vcc, DC-coupled to the pair, put
  the pair's emitters at vcc - 2 Vbe; the tail's base sits at Vbe + 0.3 V, so
  its base-collector bias is 3 Vbe + 0.3 V - vcc: 0.66 V with Vbe 0.91 V and
  vcc 2.375 V. Saturated tails also draw base current from the shared vcs.
- sampler: data pair over a clock pair (clock shifted by emitter followers)
  over a tail npn on vcs: the same three Vbe plus 0.3 V, and more.
- tapbuf: the pair's base bias was a ratio of vcc (0.76 vcc), which falls
  with vcc while Vbe rises in the cold.
- refbuf: its stage-1 bases sit 0.3 V under the rail and its tails have no
  follower above them; it fits.

Not matched: the sampler's data entered through 35 ohm rppd into the master's
track pair, its clock through emitter followers into both latches' clock
pairs (F2 asks for matched inputs). tapbuf was not a copy of outbuf's input
stage (a degenerated pair on the tank, no followers: 8.5 fF and 3.9 kohm per
side against outbuf's 3.5 fF and 82 kohm at tt).

## 2. Changes

### outbuf (ports unchanged)
- Input stage unchanged (50 fF, 10 kohm to vcc, followers Nx=1 at 0.35 mA).
- New: a second coupling, 215 fF per side from each follower to the pair's
  base, and 5 kohm to vq = 0.812 vcc (11.75k/50.75k rppd divider, 40 uA).
  The pair's bases now have their own level; vq splits the base-collector
  bias that the stack leaves at slow_cold between the pair (base high on
  the input peak, collector low) and the tail, each under 0.3 V.
- Tail 2.5 -> 2.4 mA (R_E 125 ohm), loads 220 -> 208 ohm: 0.5 V a side
  instead of 0.55 (50 mV less forward bias on the pair at slow_cold), and the
  power under 8 mW with the divider.
- Output levels: high vcc, low vcc - 0.5 V (were vcc - 0.55 V).

### tapbuf (ports unchanged, output levels changed)
- Now outbuf's input stage device for device (coupling, followers, second
  coupling, 5 kohm to its own vq = 0.84 vcc), then a pair Nx=1 with 375 ohm
  loads and a tail Nx=2 with R_E 375 ohm (0.8 mA). 5 transistors (was 4).
- Output levels: high vcc, low vcc - 0.3 V (the block conventions' CML), were
  vcc - 0.48 V. Both users take any level: div4 couples its input onto vcs
  (its notes: exact division down to 60 mV single-ended), and the new
  sampler takes CML at vcc / vcc - 0.3 V.
- Tank load per side at 14 GHz: 3.1 fF and 17 kohm at tt (was 8.5 fF and
  3.9 kohm); see section 4.

### sampler (ports unchanged)
- Latches with their clock pair as tail (the block conventions' vcs
  tail-bias rule, as div4 has it): the clock pair's two emitters on one rppd
  to gnd, its bases at vcs through 4 kohm, the clock brought there through
  0.5 pF cap_cmim. Stack: two Vbe and about 0.43 V of R_E.
- Data: DC into the master's track pair (Nx=1, 0.75 mA, 400 ohm loads).
  Clock: DC into a clock stage that copies that track stage (Nx=1 pair,
  0.75 mA tail npn on vcs, 400 ohm loads); its outputs drive the coupling
  caps. So data and clock enter the same device with the same current and
  loads (F2), and the clock is delayed as the track stage delays the data.
- Master 0.75 mA (was 1 mA), slave 0.4 mA (was 0.5 mA), the clock stage
  0.75 mA: 4.8 mW at tt. 15 npn13G2 (was 16), no followers, no 35 ohm.

### benches
- blk_refbuf, blk_tapbuf, blk_outbuf, blk_sampler: new figures
  vbc_fwd_max_mv (largest base-collector forward bias of any npn of the
  block over the measured window) and tail_vce_min_mv (least Vce of the
  tail npn). blk_tapbuf and blk_outbuf name the new internal nodes.
- blk_sampler rewritten for the coupled clock: a periodic 500 MHz, 50% clock
  that starts at the middle of an edge (the coupling starts at its mean),
  data with phase steps (zero at t = 0, the opposite peak on every edge from
  0.5 ns, the crossing dlt before the edge at 16 ns), q read at 16.95 ns.
  New figure offset_rs_ps: the rising-crossing offset with data and clock
  each driven through 375 ohm (the tapbuf's load resistor), which shows any
  loading difference between the two inputs.

## 3. Figures after the changes

vbc_fwd_max_mv is the largest base-collector forward bias of any npn of the
block over the bench's measured window; tail_vce_min_mv the least
collector-emitter voltage of its tail npn (outbuf, tapbuf: with the 1.0 Vppd
input).

### blk_refbuf (block unchanged; pads at 0.4 Vppd, 30 fF a side)

| figure | tt | slow_hot | slow_cold | fast_cold | target |
|---|---|---|---|---|---|
| edge_ps (20-80%, worse edge) | 9.68 | 12.59 | 9.39 | 7.77 | < 15 |
| delay_ps | 6.86 | 11.05 | 8.84 | 3.02 | |
| swing_mv (a side) | 316 | 339 | 346 | 289 | |
| duty_pct | 50.000 | 49.999 | 49.999 | 50.001 | |
| power_mw | 7.71 | 7.15 | 7.27 | 8.22 | 10 (tt) |
| vbc_fwd_max_mv | 305 | 325 | 333 | 280 | < about 400 |
| tail_vce_min_mv | 1049 | 977 | 850 | 1141 | |

### blk_outbuf (14 GHz, 15 fF a side; _lo: 0.3 Vppd input)

| figure | tt | slow_hot | slow_cold | fast_cold | target |
|---|---|---|---|---|---|
| swing_mvppd | 992 | 1039 | 1065 | 917 | >= 600 |
| swing_mvppd_lo | 818 | 691 | 890 | 850 | >= 600 |
| duty_pct | 49.96 | 49.91 | 49.91 | 50.00 | 50 +-1 |
| duty_pct_lo | 49.96 | 49.93 | 49.93 | 50.00 | 50 +-1 |
| edge_ps | 7.56 | 9.31 | 7.98 | 6.20 | |
| edge_ps_lo | 13.21 | 14.09 | 13.53 | 11.57 | |
| delay_ps | 5.84 | 7.82 | 6.52 | 4.36 | |
| delay_ps_lo | 7.32 | 9.36 | 8.21 | 5.59 | |
| power_mw | 7.85 | 7.06 | 7.13 | 8.64 | 8 (tt) |
| cin_ff (per side, 14 GHz) | 3.39 | 4.15 | 3.63 | 2.90 | <= 15 |
| rpar_kohm (per side) | 56.4 | -127.9 | 168.2 | 21.1 | |
| vbc_fwd_max_mv | 232 | 221 | 281 | 235 | < about 400 |
| tail_vce_min_mv | 836 | 690 | 642 | 950 | |

Before (same benches, old block): swing_mvppd_lo 927 / 793 / 1003 / 937,
edge_ps_lo 12.92 / 14.02 / 13.31 / 11.02, power 7.93 / 7.16 / 7.22 / 8.70 mW,
and the tail 0.67 V forward at slow_cold. The 0.3 Vppd swing lost 10-15% to
the second coupling and the 0.5 V loads; slow_hot keeps 15% over 600 mVppd.
The worst forward bias at slow_cold is the pair's (281 mV on the 1.0 Vppd
input's peaks); the tail's is 266 mV there (scratch: the same run deck, each
device apart, whole transient).

### blk_tapbuf (14 GHz, 20 fF a side; _lo: 0.3 Vppd input)

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| swing_mvppd | 550 | 579 | 580 | 515 |
| swing_mvppd_lo | 494 | 448 | 537 | 499 |
| duty_pct | 49.97 | 49.93 | 49.94 | 50.00 |
| duty_pct_lo | 49.96 | 49.92 | 49.93 | 50.00 |
| edge_ps | 9.23 | 10.15 | 9.53 | 8.52 |
| edge_ps_lo | 12.85 | 13.76 | 12.99 | 11.63 |
| delay_ps | 6.78 | 8.40 | 7.32 | 5.54 |
| delay_ps_lo | 8.54 | 10.33 | 9.29 | 7.02 |
| power_mw (budget 4 at tt) | 3.93 | 3.48 | 3.40 | 4.46 |
| cin_ff (per side) | 3.08 | 3.56 | 3.25 | 2.75 |
| rpar_kohm (per side) | 17.1 | 26.7 | 20.5 | 12.7 |
| vbc_fwd_max_mv | 232 | 223 | 234 | 235 |
| tail_vce_min_mv | 944 | 857 | 749 | 1038 |

The output is the block conventions' 0.3 V CML now (600 mVppd when fully
switched), so the swing figures are lower than before (855-967 and 502-614
mVppd with the old 0.48 V loads). The worst forward bias is the followers'
(+0.23 V on the input peaks, bases at vcc); the pair and tail stay under
0.16 V at slow_cold.

### blk_sampler (data 300 mV a side at 14 GHz, clock 500 MHz 300 mV a side)

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| offset_ps (ideal sources) | +0.174 | -0.731 | +0.497 | +0.696 |
| offset_fall_ps | +0.174 | -0.731 | +0.497 | +0.696 |
| offset_rs_ps (375 ohm sources) | -0.051 | -1.080 | +0.259 | +0.544 |
| flips | 1 | 1 | 1 | 1 |
| clk_to_q_ps | 22.46 | 28.57 | 25.00 | 17.85 |
| resolve50_ps | 57.5 | 73.1 | 66.9 | 45.8 |
| tau_ps | 1.94 | 4.16 | 1.61 | 0.87 |
| window_log10_ps | -210.7 | -96.3 | -250.9 | -476.5 |
| qswing_mv | 292 | 314 | 319 | 266 |
| power_mw (budget 5 at tt) | 4.80 | 4.43 | 4.55 | 5.12 |
| vbc_fwd_max_mv | 348 | 364 | 373 | 325 |
| tail_vce_min_mv (clock stage) | 1203 | 1124 | 989 | 1308 |

Before (same dates, old block and old bench: ideal sources, a two-edge
clock): offset -0.004 / -0.684 / +0.661 / +0.397 ps, clk_to_q 17.1 / 22.1 /
18.5 / 13.7 ps, tau 1.86 / 3.78 / 1.65 / 0.86 ps, power 4.91 / 4.48 / 4.43 /
5.39 mW, and the two tails 0.77-0.80 V forward at slow_cold.

- Input offset at each corner: offset_ps is the sampler's own (ideal
  sources); offset_rs_ps is what two identical tapbufs (375 ohm loads) see.
  The difference, -0.15 to -0.35 ps, is the clock input's slightly larger
  load (its collector node drives the coupling caps into two clock bases,
  the data's drives the master's latch node): through 375 ohm it delays the
  clock a quarter of a picosecond more than the data. Spread over the
  corners: 1.43 ps ideal, 1.62 ps through 375 ohm (old block, ideal: 1.35
  ps). It goes with the regeneration time: slow_hot, the slowest latch
  (tau 4.2 ps), decides latest after the clock crossing, fast_cold (0.9 ps)
  earliest. It is static for a corner and a die: the background trim
  calibration removes it (F17).
- Rising and falling data crossings agree because the deck has no mismatch.
- The worst forward bias (373 mV at slow_cold) is the slave's hold pair:
  a CML latch's base-collector sees its own swing, and the vcs stand-in
  makes the swing 9% large at the wcs resistor corner (qswing 319 mV); the
  master's latch pairs reach 0.36 V, the clock stage's pair 0.33 V, the
  clock pairs 0.10 V, the clock stage's tail stays 0.09 V reverse (scratch:
  the same run deck, each device apart).
- clk_to_q is 5 ps longer than before: the clock stage's delay (5.0 ps at
  tt, scratch: clock-stage output crossing against ck crossing). q holds a
  whole reference period, so it costs nothing.
- Scratch, tt, clock duty 49% (high 0.98 ns) instead of 50%: offset
  +0.250 ps against +0.174: 0.08 ps per % of clock duty, through the clock
  coupling's mean. Static; calibrated with the rest of the null.

## 4. Checks beside the benches (scratch, 2026-12-20)

- vcs of the bias block as it stands in the tree today (under another
  task's edit; ports `vcs vbb vbi vtn vdd vcc gnd`) against the stand-in,
  both with a 2.4 mA test tail: 1.147 / 1.067 / 1.199 / 1.203 V against
  1.158 / 1.113 / 1.238 / 1.178 V (tt / slow_hot / slow_cold / fast_cold).
  At slow_cold the real vcs is 39 mV lower, so every tail above has 39 mV
  more headroom there than the bench shows; at fast_cold it is 26 mV higher
  (outbuf's tail there: 62 mV reverse in the bench's transient).
- outbuf: the pair's base currents pull vq from 0.812 vcc to 0.799 (tt),
  0.798 (slow_cold) and 0.768 vcc (slow_hot, beta about 230); 94% of the
  follower's 14 GHz swing reaches the pair's bases (tapbuf: 97%).
- sampler: master 0.72 mA and slave 0.41 mA (means over 12-16 ns, tt); the
  clock bases sit 3 mV under vcs on average.

## 5. Design failures (symptom, cause, fix)

1. outbuf, tail saturated at slow_cold (Vbc +0.67 V, Vce 0.25 V; scratch
   transient of blk_outbuf at slow_cold, old block). Cause: three Vbe and
   R_E's 0.3 V between vcc and gnd. Fix: a second coupling gives the pair
   its own base level (0.81 vcc).
2. outbuf, first cut of the fix (vq = 0.79 vcc from a 62.5 kohm divider,
   scratch): the tail still 0.31 V forward at slow_cold. Cause: the pair's
   3.2 uA of base current through the divider's 10 kohm took vq 51 mV under
   its ratio. Fix: ratio 0.812 (0.80 vcc loaded).
3. sampler, tails saturated at slow_cold (+0.80 / +0.77 V; scratch, old
   block). Cause: tail npn under the clock pair under the latch pairs. Fix:
   the clock pairs are the latches' tails (rppd to gnd), clock coupled onto
   vcs.
4. sampler, first cut of the fix (data and clock each AC-coupled the same
   way into the latch, scratch bench at tt): offset +4.84 ps, no flip in
   -3..+3 ps, and the clock input 2.2 ps slower through 375 ohm. Cause: the
   latch captures the master's nodes, which lag the data by the track
   stage's RC; the clock path had no such stage, and its two clock bases
   per side loaded it more. Fix: the clock passes a copy of the track stage
   (offset +0.17 ps, 0.23 ps of loading difference).
5. tapbuf, tails 0.41 V forward at slow_cold (old block). Cause: base bias
   a ratio of vcc (0.76). Fix: the new tapbuf (outbuf's input stage) has a
   pair with 0.3 V loads and its own vq; under 0.16 V.

## 6. Open items and finds

- The lower core base bias (vbb = Vbe + 0.15 V, another task) does not reach
  the buffers: outbuf and tapbuf take the cores' bases through their own
  cap_cmim, onto follower bases held at vcc. The benches still drive the
  taps on 1.0 V DC (the bias block's vbb is 0.91-1.07 V over the corners,
  scratch above); only the coupling caps' DC voltage depends on it.

- Tank load changes with tapbuf (F2 and the plan's "copy of outbuf's input
  stage"): per core side, 14 GHz, tt, the three buffers on a core now load
  it with 9.9 fF and 10.6 kohm (3.08 + 2 x 3.39 fF; 17.1 kohm || 2 x
  56.4 kohm) instead of 15.4 fF and 3.6 kohm (8.46 + 2 x 3.46 fF; 3.89 ||
  2 x 82.3 kohm); slow_hot 11.9 fF (was 17.5), fast_cold 8.6 fF (was 13.8).
  About 5.5 fF less on every base node and less loss: the oscillator's
  range moves up. The tune, start and spacing benches include the buffers
  and see it on their next run; they were not run by this task.
- tapbuf and outbuf load the tank alike but not identically (3.1 against
  3.4 fF, 17 against 56 kohm at tt): the followers' emitter loads differ
  (tapbuf's pair Nx=1 at 0.8 mA, outbuf's Nx=2 at 2.4 mA). Every core has
  the same set (two outbufs, one tapbuf), so the cores still load alike.
- tapbuf's output is 0.3 V CML now (was 0.48 V): div4 (its notes: exact
  division down to 60 mV single-ended) and the sampler take it; div4's
  bench still drives 300 mV ideal sines. The behavioural views
  (behav/tapbuf.sp, behav/outbuf.sp, behav/sampler.sp) are not files of
  this task and still describe the old levels and structure.
- The sampler's data comes from core 3 (top level); the top level's choice
  of core 3 rested on the old sampler's timing at tt. The new sampler's own
  offset at tt moved by +0.18 ps (ideal sources) and both tapbufs' delays
  changed alike; the locked placement against the replica trim's range was
  not rerun (loop bench not run).
- Device stress was checked in block benches with the vcs stand-in and
  ideal inputs: the 1.0 Vppd tap of the benches, not a larger one; mismatch,
  extraction, wiring and the cap_cmim bottom plate (the kit's model has
  none) were not run. The new 215 fF and 0.5 pF couplings add bottom-plate
  capacitance on the buffer side (followers' emitters, clock stage outputs).
- Transistor counts: tapbuf 5 (its earlier task's budget was 4), sampler 15
  (16), outbuf 5 (6). Five tapbufs add five npn to the whole deck; the
  sampler drops one.
