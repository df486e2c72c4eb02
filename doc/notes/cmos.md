# Notes: the transistor-level CMOS blocks (task cmos)

Files: blocks/presc4.sp, blocks/deser4.sp, blocks/dac.sp, blocks/por.sp,
benches/blk_presc4.sp, benches/blk_deser4.sp, benches/blk_dac.sp,
benches/blk_por.sp, behav/presc4.sp, behav/deser4.sp, behav/dac.sp,
behav/por.sp.

Every figure below comes from `signoff sim signoff/kabel_octa.toml BENCH
--corner C` on 2026-12-20 (machine date), one ngspice at a time, on the
netlists as they stand in these files. Where a figure comes from an earlier
state of a netlist (the failures in section 3), it says so. All blocks are on
vdd (1.2 V; 1.14 V at slow_hot, 1.26 V at fast_cold) with sg13_lv_nmos,
sg13_lv_pmos, rppd and cap_cmim only.

## 1. Blocks

Port orders:

| subcircuit | ports |
|---|---|
| presc4 | `clk rst_n out state1 state0 vdd gnd` |
| deser4 | `d clk500 clk125 q3 q2 q1 q0 vdd gnd` |
| dac | `code7 code6 code5 code4 code3 code2 code1 code0 vtune vdd gnd` |
| por | `vdd vcc por_n gnd` |

Device counts and cost in the whole deck (at the brief's 6 us a MOS and
2.3 us an rppd per iteration):

| block | MOS (limit) | rppd | cap_cmim | per iteration | instances |
|---|---|---|---|---|---|
| presc4 | 26 (28) | 0 | 0 | 0.16 ms | 2 |
| deser4 | 84 (100) | 0 | 0 | 0.50 ms | 1 |
| dac | 200 (220) | 48 (48) | 1 | 1.31 ms | 1 |
| por | 18 (20) | 7 | 1 | 0.12 ms | 1 |

Together 354 MOS and 55 rppd, about 2.25 ms an iteration; the DAC is over
half of it (section 4).

### presc4

Two true-single-phase-clock (TSPC) rising-edge flip-flops of nine MOS
(p-latch, precharged n-stage, clocked output stage), each giving ~D, and three
static inverters: state0 = ~s0b, state1 = ~s1b, out = ~s1b (its own
inverter). Next state: state0 <= ~state1 AND rst_n (the reset is a NAND in
the first stage of flip-flop 0, two extra MOS), state1 <= state0. Sequence
00, 01, 11, 10; out rises on the edge that enters 11, 50% duty. The reset is
synchronous: rst_n low gives 00 after two rising clk edges and holds it while
clk runs. No static current; power is switching only: 12.2 uW at 500 MHz, tt
(the clock input, 5.3 fF, is charged by its driver). Dynamic nodes hold at most
half a clock period.

### deser4

d is sampled on the falling edge of clk500: d changes shortly after a rising
edge, so the falling edge, 1 ns later, is the middle of its 2 ns bit (the
stream may lag the rising edge by up to about 0.7 ns and still leave 0.3 ns of
setup, shown at every corner below). A 4-stage shift register of falling-edge
TSPC flip-flops on clk500, then a 4-bit load register of the same flip-flops on
clk125's falling edge, then static output buffers (two inverters on q0 and q2,
one on q1 and q3, to undo the flip-flops' inversions). clk125 falls on a
rising clk500 edge plus presc4's delay (0.11 to 0.21 ns), which is 1 ns from the
shift register's changes on either side; q then changes 3.6 ns or more
before each rising clk125 edge and holds 4.1 ns or more after it (all
corners, section 2). At a rising
clk125 edge, q0..q3 hold the decisions launched on rising clk500 edges m-1 to
m-4, where m is the clk500 edge on which clk125 last fell (q3 the oldest). The
load register's output stages hold their level as dynamic nodes for clk125's
high half (4 ns) behind the static buffers. No static current: 16 uW at tt
(PRBS7 data).

### dac

Header of blocks/dac.sp gives the reasons in full. In short:
- coarse string: 16 rppd of 1.6 kohm (16 units of 100 ohm each; no tap
  inside a segment is used), 25.6 kohm, 47 uA, 56.8 uW at tt;
- folded fine string: segment k lies between an even node E and an odd node
  O; a fine string of 15 x 25 kohm plus two shorter end resistors runs from E
  to O with taps at (p + 1/2)/16 from E; odd segments read it backwards;
- Gray-coded trees: g = code ^ (code >> 1) from 7 pairs of TG multiplexers
  (XOR and XNOR); the even tree is a 16-leaf tree over Gray(k) (leaf k on
  E(k)), the odd tree an 8-leaf tree over Gray(k >> 1), the fine tree a
  16-leaf tree over g[3:0] (the Gray reflection does the folding);
- equalising resistors on the fine taps, so that every code sees about
  100 kohm of source; 20 kohm and 0.49 pF at the output;
- switches: TGs at mid-rail, nMOS only up to 0.3 V, pMOS only from 0.9 V.
This is not the literal plan of the brief (a plain fine string across the
picked segment, binary trees): that form was built first and failed on the
averaging of the sigma-delta's toggling (section 3, DAC-1). The two-level
string, the 16-segment coarse string of 100 ohm units, the 16-tap fine
string and switch-tree decoding are kept.

### por

Two detectors: a divider of each rail (rppd, 240 kohm on vdd, 500 kohm on
vcc; only resistors see vcc) into an nMOS of 1 um x 1 um against a 300 kohm
rppd load from vdd. At about 1.7 uA this nMOS sits near its
zero-temperature-coefficient point (its gate voltage at 1.7 uA: 0.340 V tt,
0.340 V slow_hot, 0.323 V fast_cold, from a scratch deck run through the same
bench entry on 2026-12-20, not kept). A small switched detector per rail
(0.15/2 um, on while por_n is high) gives hysteresis. A NOR of the two
detector outputs with 180 kohm in its pull-up charges 1 pF (the delay), and
empties it through 4 um nMOS when either rail drops; a 6-MOS Schmitt
trigger and an inverter give por_n. 27.7 uW at tt with both rails up.

## 2. Figures

### presc4 (blk_presc4; three instances at 460, 500, 560 MHz; 10 fF loads)

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| errors (reset, first state, sequence, extra edges; all three clocks) | 0 | 0 | 0 |
| duty of out, % (460 / 500 / 560 MHz) | 50.22 / 50.24 / 50.27 | 50.25 / 50.27 / 50.30 | 50.15 / 50.16 / 50.18 |
| clk to out delay, ps | 149.6 | 211.7 | 112.0 |
| power from vdd, uW (460 / 500 / 560 MHz) | 11.2 / 12.2 / 13.6 | 10.0 / 10.9 / 12.2 | 12.4 / 13.6 / 15.1 |
| clk input capacitance, fF (500 MHz) | 5.3 | 5.1 | 5.6 |

The bench's checks were shown to catch a fault: with state1 and state0
swapped at the 460 MHz instance it printed first_err_460 = 1 and
seq_err_460 = 44 (tt, 2026-12-20; the bench was then restored).

### deser4 (blk_deser4; clk125 from a presc4 instance; 60-bit PRBS7; 10 fF)

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| errors (wrong q bits of 104 checked, 13 edges x 4 bits x 2 instances) | 0 | 0 | 0 |
| win_err (q changes within 0.5 ns of a rising clk125 edge) | 0 | 0 | 0 |
| q setup to the rising clk125 edge, ns (smallest) | 3.74 | 3.62 | 3.82 |
| q hold after the rising clk125 edge, ns (smallest) | 4.18 | 4.26 | 4.12 |
| d setup / hold offered, instance 1 (d lags clk500 by 0.1 ns), ns | 0.9 / 1.1 | 0.9 / 1.1 | 0.9 / 1.1 |
| d setup / hold offered, instance 2 (lag 0.7 ns), ns | 0.3 / 1.7 | 0.3 / 1.7 | 0.3 / 1.7 |
| power from vdd, instance 1, uW | 16.2 | 14.5 | 19.0 |

The d margins are those the stimulus offers; both instances decode without
error, so the sampling flip-flop works with 0.3 ns of setup and 1.1 ns of hold
at every corner. Its own limit was not searched. The checks were shown to
catch a fault: with q1 and q0 swapped at instance 1 the bench printed
errors = 14 (tt, 2026-12-20; restored).

### dac (blk_dac; no load on vtune beyond the block's capacitor)

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| monotonic (255 steps) | 1 | 1 | 1 |
| worst DNL, lsb (max abs; most negative) | 0.177; -0.077 | 0.272; -0.175 | 0.103; -0.103 |
| worst DNL at segment boundaries / inside segments, lsb | 0.177 / 0.077 | 0.272 / 0.175 | 0.069 / 0.103 |
| smallest step, lsb | 0.92 | 0.83 | 0.90 |
| worst INL (endpoint line), lsb | 0.125 | 0.242 | 0.109 |
| v(code 0), mV | 2.007 | 2.126 | 2.122 |
| v(code 255), V | 1.19789 | 1.13790 | 1.25784 |
| lsb, mV | 4.690 | 4.454 | 4.924 |
| pole from the step 64 -> 128 / 128 -> 72 / 72 -> 136, MHz | 2.12 / 2.18 / 1.96 | 1.63 / 1.75 / 1.52 | 2.75 / 2.72 / 2.54 |
| mean error toggling 127 / 128 each 8 ns, lsb | -0.154 | -0.207 | -0.054 |
| mean error toggling 133 / 134 each 8 ns, lsb | +0.125 | +0.139 | +0.132 |
| vtune ripple toggling 127 / 128, 133 / 134, mV p-p | 1.76 / 0.46 | 1.68 / 0.41 | 1.76 / 0.62 |
| power from vdd: static (mean of 256 codes) / toggling 127-128 / 133-134, uW | 56.8 / 71.6 / 59.8 | 46.1 / 59.0 / 48.8 | 69.6 / 86.9 / 73.2 |

The ideal ends are vdd/512 = 2.34 mV (tt) and 255.5/256 vdd. The pole moves
with the corner's rppd and cap_cmim (both +10% at slow_hot, -10% at
fast_cold) and, less, with the switch resistance: -20% / +30% of the tt
value. The toggling power leaves out the code inputs' gate charge, which the
logic's drivers supply.

### por (blk_por; rails ramped from 0 V over 1 us; dips to 60% of the rail)

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| por_n at the DC operating point, V (= vdd) | 1.200 | 1.140 | 1.260 |
| vdd threshold on / off, % of 1.2 V | 85.5 / 80.2 | 85.7 / 79.0 | 80.8 / 75.3 |
| vcc threshold on / off, % of 2.5 V | 87.0 / 83.4 | 86.4 / 82.4 | 84.2 / 80.3 |
| first rise of por_n, us | 1.061 | 1.148 | 0.952 |
| delay after both rails pass 85% at power-up, ns | 211 | 253 | 142 |
| delay after vcc / vdd comes back over 85%, ns | 211 / 206 | 263 / 256 | 162 / 159 |
| fall after vcc / vdd drops under 85%, ns | 35 / 64 | 46 / 92 | 36 / 64 |
| highest por_n before 0.8 us, mV | 32 | 36 | 31 |
| rises / falls of por_n (3 / 2 expected) | 3 / 2 | 3 / 2 | 3 / 2 |
| power with both rails up, uW | 27.7 | 22.0 | 34.7 |

The falls include the time the falling rail takes from 85% down to the off
threshold (the dips fall at 0.4 of the rail in 100 ns).

### Behavioural views (plain ngspice, no kit, 2026-12-20)

One deck included all four behav files with vdd = 1.2 and vcc = 2.5 and ran
2 us: presc4 on a 500 MHz clock with rst_n released at 6 ns; deser4 on the
same clock, clk125 from that presc4, d = 1 1 0 1 0 0 1 0 1 1 1 0 0 0 1 0
launched 0.1 ns after each rising edge; the DAC stepped from code 0 to 128 at
100 ns and to 255 at 1 us; por on its own rails ramped from 0 V over 1 us.
The deck (in /tmp, not kept) was:

    .param vdd=1.2 vcc=2.5
    .include behav/presc4.sp, deser4.sp, dac.sp, por.sp (one line each)
    Vck c500 0 PULSE(0 {vdd} 1n 30p 30p 970p 2n)
    Vrst rst 0 PWL(0 0 6n 0 6.03n {vdd})
    Xp c500 rst c125 s1 s0 vdd 0 presc4
    Xd d c500 c125 q3 q2 q1 q0 vdd 0 deser4        (d: the PWL of the bits above)
    Xdac c7 c0 c0 c0 c0 c0 c0 c0 vt vdd 0 dac      (c7 up at 100 ns, c0 up at 1 us)
    Xpor pvdd pvcc pn 0 por                        (pvdd, pvcc: 0 to 1.2 / 2.5 V in 1 us)
    .tran 5p 2u

Results: presc4 states at 12.5, 14.5, ... 22.5 ns: 2, 0, 1, 3, 2, 0 (Gray
order), clock to out 145 ps; deser4 q[3:0] at 26, 34, 42 ns: 11, 8, 8, the
expected groups (bits 6-9, 10-13, 14-17, q3 the oldest); DAC 0.60234 V at code
128 and 1.19766 V at code 255 (exact), time constant 77.7 ns (2.05 MHz); por
rose at 1.088 us (218 ns after the rails passed 86-87%).

## 3. Design failures (symptom / cause / fix)

**DAC-1, averaging across a segment boundary.** Symptom: the first DAC
(binary trees on code[7:4] picking bot = s(k) and top = s(k+1), a fine string
of 16 x 50 kohm from bot to top, equalisers, 20 kohm and 0.34 pF) was
monotonic with DNL 0.19 and INL 0.10 lsb at DC (blk_dac, tt), but toggling
codes 127 / 128 each 8 ns its mean output was 4.37 lsb low, and toggling
133 / 134 it was 0.57 lsb low (blk_dac, tt; the first run toggled each 4 ns,
twice the logic's rate, and gave -7.4 lsb: the bench was corrected to 8 ns).
A sigma-delta dithering across a boundary would have seen a dip of several
lsb, a non-monotonic averaged transfer. Cause: at each boundary both ends of
the fine string moved a segment and the binary trees' unselected inner nodes,
parked at far string nodes, were switched in: bot and top swung by 0.3 V and
settled over several ns through the fine string's own capacitance. Fix: the
folded fine string (one end stays at each boundary) and Gray-coded trees
(the newly selected branch already sits on the next node): -0.15 lsb and
+0.13 lsb.

**DAC-2, ripple at the boundary.** Symptom: with the folded string, Gray
fine and odd trees, but the even tree's leaf pairs picked by code4,
vtune rippled 4.9 mV p-p toggling 127 / 128 (blk_dac, tt). Cause: at odd to
even boundaries the even end stays on the same node, but its path moved to
a branch parked one even node away, 150 mV off, and the far end's 150 mV
step settled slowly through the 800 kohm fine string and its equalisers.
Fix: first the fine string went from 50 to 25 kohm (about 4x faster, with
0.49 pF instead of 0.24 pF at the output): 4.2 mV, with the boundary DNL up
to 0.37 lsb (DAC-3); then the even tree became a 16-leaf Gray tree over k
itself (leaf k on E(k), one more Gray bit, 8 MOS): 1.8 mV.

**DAC-3, boundary DNL from the switch paths.** Symptom: at 25 kohm the
boundary steps were 0.10 to 0.37 lsb wide of the mean (blk_dac, tt). Cause:
the fine string's current in three or four coarse switches in series (1 to
5 kohm at mid-rail) adds twice the path over R at each boundary that pivots on
that end. Fix: the two end resistors are R/2 less the mean path of their tree
(9.4 and 10.2 kohm): DNL 0.18 lsb at tt, 0.27 at slow_hot.

**DAC-4, pole low.** Symptom: 1.4 to 1.7 MHz with 0.34 pF (blk_dac, tt, first
DAC). Cause: the strings' and equalisers' own rppd capacitance (several
hundred um of rppd) adds to the output capacitor. Fix: the capacitor was
sized from the measured step: now 0.49 pF with the final strings.

**POR-1, threshold at half the rail and its temperature.** Symptom: first
detectors (a long weak pMOS load, about 0.5 uA, against a 1/1 um nMOS) turned
on at 55% of vcc and below 50% of vdd (blk_por, tt). The trip gate voltage was
about 0.25 V, in weak inversion, where a scratch run (same bench entry,
2026-12-20) gave 0.19 V at slow_hot and 0.26 V at fast_cold. Fix: a 300 kohm
rppd load (1.7 uA at the trip), where the 1/1 um nMOS's gate voltage is flat
over the corners (0.340 / 0.340 / 0.323 V), and the dividers set from the
measured trip.

**POR-2, hysteresis too large, slow fall.** Symptom: half-size hysteresis
devices gave 11.5% (vdd) and 9.3% (vcc) of hysteresis, and por_n fell 125 ns
after a vdd dip passed 85% (blk_por, tt). Cause: in moderate inversion 50% more
current is a larger gate-voltage step than in weak inversion; the NOR's 1 um
pull-down, driven by a detector only just past its threshold (0.55 V), emptied
1 pF slowly. Fix: 0.15/2 um hysteresis devices (5.3% and 3.7% now), 4 um NOR
pull-downs (64 ns, most of it the rail's own fall to the off threshold).

Bench faults found and fixed on the way (no design change): in .control, `<`
and `>` in a `let` are redirections (the deser4 bench looped on errors for
14 minutes; now `lt`/`gt`); `$&vec[i]` does not substitute an element (copied
to a scalar first); `log` is base 10 in ngspice (`ln` now); vectors made
before `linearize` or another analysis are not in the new plot (prints moved);
the presc4 bench first counted a sample between the reset's release and the
next clock edge as a sequence error.

## 4. Open points and finds for other files

- Cost (DR-10): these blocks take about 2.25 ms an iteration in the whole deck,
  the DAC 1.31 ms of it. Seven XOR/XNOR pairs (56 MOS, 0.34 ms) only turn the
  binary code into Gray code; if the logic sent the Gray code g = code ^
  (code >> 1) on the same eight wires, the DAC would drop to 144 MOS. That is a
  change of the plan's interface, for the lead and the logic to decide; it is
  not made here.
- The DAC pole is measured without a load on vtune. The step's time
  constant at tt is 75 ns, about 150 kohm over the 0.49 pF (the strings' own
  capacitance is in it); a load capacitance C_L on vtune (the varactor feed
  in osc_array) lowers the pole by about 0.49 pF / (0.49 pF + C_L). Its spread
  over corners, 1.5 to 2.75 MHz, is the RC's own (rppd and cap_cmim both +-10%);
  the tracking loop's design should take it, or the logic's filter should.
- DAC ripple and dither (dj budget line "tracking step and sign dither"): a
  1-lsb toggle every 8 ns gives 0.4 to 0.6 mV p-p on vtune inside a segment and
  1.7 to 1.8 mV p-p at a segment boundary (blk_dac, all corners); the loop
  bench should count it.
- presc4's reset is synchronous: it needs clk running to reach 00. At
  power-up the reference path runs from por (DR-6), so rst_n from por works;
  a stopped clock with rst_n low leaves the state as it was.
- deser4 needs clk125's falling edge well inside the 1 ns after the rising
  clk500 edge that it comes from, since the shift register changes 1 ns
  after that edge (an estimate from the construction; the limit was not
  simulated). With presc4 beside it (0.11 to 0.21 ns, section 2) there is
  room, but clk125 for deser4 should be taken before any large clock tree of
  the logic.
- The POR thresholds spread from 81% (fast_cold) to 86% (tt, slow_hot) of
  1.2 V, and 84% to 87% of 2.5 V: "about 85%". At fast_cold por_n can release
  at 0.97 V on vdd.
- signoff reads every printed `name = value`, also the helper measures of the
  benches (tr1, iavg, idd1, ...). They are harmless (no row reads the blk
  benches) but show in the summary line.
- No file outside this task's list was changed.
