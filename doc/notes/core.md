# core: the oscillator cores (osc_core) and the start and tune benches

Scope (design review F4, DR-5, F5's second half, F11's tune cost): the
osc_core subcircuit of blocks/osc_array.sp, benches/start.py and
benches/tune.py. All runs of 2026-12-20, ngspice 45, one thread, one ngspice
process at a time. Scratch work in /tmp/h_core (not in the repository).

State: the injection pairs' change (core 0's pair and the idle pairs, osc_array
above osc_core) had not landed when this record was written, and the bias
block in the tree held the vtn reference's drain at 0.10 V, not at the
0.175 V this core needs (section 3). Every start, tune and passive figure
below is therefore from the ideal bias of section 1, unless a line says
"bias block"; none is from the finished bias block or the new pairs.

## 1. How the core was developed

While the bias block was being rebuilt, the core was sized against ideal
sources (scratch harness, not in the repository), with the benches' own deck
text (start.deck, tune.deck, passive.loop_deck) and those sources in place of
bias_block():
- vbb = Vbe of a diode-connected npn13G2 Nx=1 at 0.5 mA (a DC run at the
  corner) + 0.15 V, a voltage source;
- vtn = the gate voltage at which a sg13_lv_nmos w=4u l=0.26u carries
  0.25 mA (or 0.25 mA times a factor, to stand for the bias block's corner
  error) with its drain at a given voltage (a DC run at the corner): 0.175 V
  for the final design;
- vcs = that Vbe + 0.3 V; vbi = vbb through 50 ohm onto 4 pF.
A small-signal figure, the passive bench's mode-forced loop gain of the
wanted (-45 degree) pattern at bank code 31, DAC code 0, slow_hot (the
weakest start), ranked variants before the start bench's transients judged
them (fast_cold and slow_cold at code 0 for forward bias, slow_hot at code 31
for the start).

## 2. The sinks are resistors at 0.1-0.2 V

At the contract's density (0.25 mA in w=4u l=0.26u) the sink needs 0.3-0.5 V
of overdrive: with its drain at 0.12 V the gate is 0.82 V (tt), 1.03 V
(slow_hot), 0.83 V (slow_cold), 0.72 V (fast_cold); at 0.10 V, 1.15 V at
slow_hot, above the 1.14 V rail. The sink is in triode: a 16-unit sink is
30-45 ohm incremental at 0.10-0.12 V, 50-70 ohm at 0.15 V, 80-135 ohm at
0.20 V (DC runs, the four corners). No width at l=0.26u saturates at 0.1 V:
even 16 times wider (weak inversion) carries 74% of its 0.3 V current at
0.10 V. Two consequences:
- The mean current is set only where the reference's drain equals the sinks'
  (0.3-0.4% a millivolt at 0.175 V), and it still rises with the amplitude:
  the emitters' mean climbs with the swing (the pair's tail rectifies), and
  the triode sink follows. With the first loop's core (16 units, one Nx=8)
  on ideal sources at 0.12 V, code 0 ran 11.7-12.3 mA (set: 8 mA), 1.3-1.6
  Vppd, 0.61 V of base-collector forward bias at fast_cold (start bench).
- The sink's resistance shunts the degeneration to ground and eats its
  phase lead (the mode selection, failures 1): the same core did not start
  at slow_hot, code 31 (0.011 Vppd after 8 ns; loop gain 0.89).

## 3. What the core became (osc_core, blocks/osc_array.sp)

| device | first loop | now | why |
|---|---|---|---|
| Xqp/Xqn (+Xqp2/Xqn2) | one Nx=8 a side | two Nx=8 a side | ohmic emitter 3.6 ohm of Nx=8 took a third of the gain; loop gain at slow_hot code 31 0.79 -> 1.07 (one against two, same sinks); the model is valid to Nx=10 only (Nx=16 in one device failed the transient) |
| Xsp/Xsn | 16 units, 4 mA | 10 units, 2.5 mA | amplitude and forward bias at code 0 (section 4) |
| Xre | 110 ohm (w=2u l=0.75u, 132 ohm at tt) | 190 ohm (l=1.2u) | keeps the lead against the sinks' shunt |
| Xce | 400 fF | 400 fF | swept against 600 fF: same start, +45 pattern further up |
| Xrsn/Xcsn | - | 300 ohm + 15 fF between the collectors | damps the collector's 45 GHz resonance (section 4) |
| Xrbt | 18 ohm (w=8u) | 6 ohm (w=24u) | 37 mV of drop with 1.6 mA, 60 mV with 3.2 mA tails |
| bank, Cf | 296 fF, bank as first loop | 269 fF, bank x1.04 | range re-centred (section 5) |

Emitter (sink drain) DC at the operating point with the ideal vbb (start
deck, the final core, 1.6 mA pairs): 0.172 V fast_cold, 0.176 V slow_cold,
0.180 V tt, 0.191 V slow_hot (two Nx=8 at 0.16 mA a unit sit about one Vt
under vbb's replica at 0.5 mA a unit; the 6 ohm feed drops 10 mV). **The vtn
reference must hold its drain at about 0.175 V** (the contract's "drain at
the sinks' drain voltage"); the bias block in the tree holds 0.10 V. vtn for
0.25 mA at a 0.175 V drain: 0.743 V tt, 0.875 V slow_hot, 0.780 V slow_cold,
0.667 V fast_cold (DC runs). At a 0.10 V drain slow_hot needs 1.15 V for
0.25 mA, above its 1.14 V rail; the bias block reached 1.00 V there and
fell 18% short (its notes). With the tree's bias block (0.10 V) the
final core ran 8.5-11.2 mA at tt (set 5 mA) and 0.67 V of forward bias
(start bench, tt, bias block of the tree at 2026-12-20 evening): section 4.

The core current should not follow the rppd corner. The bias block's
reference read -0.4% (tt), -18.2% (slow_hot), -6.4% (slow_cold), +13.6%
(fast_cold) against 0.25 mA (its notes). The two ends fall the wrong way for
this core: fast_cold, code 0 has the largest swing and slow_hot, code 31 the
weakest start. Section 4 gives the core's figures with those errors applied.

## 4. Start (start bench, ideal bias, reference drain 0.175 V)

Final core, ideal bias, reference drain 0.175 V, reference current exactly
0.25 mA (start bench, each corner; codes 0 and 31, both kick signs):

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| wanted_mode | 1 | 1 | 1 | 1 |
| core current min / max (mA) | 5.48 / 6.31 | 5.59 / 6.57 | 5.31 / 5.90 | 5.41 / 6.19 |
| osc_current_ma (vdd_osc, with 8 mA of pairs and replica) | 26.8 | 27.9 | 25.2 | 26.3 |
| vbc_fwd_max_v | 0.307 | 0.225 | 0.380 | 0.341 |
| headroom_min_v | 0.124 | 0.145 | 0.117 | 0.110 |
| amp_min_vppd (code 31) | 0.513 | 0.402 | 0.473 | 0.576 |
| frequency code 0 / code 31 (GHz, start bench) | 15.35 / 12.80 | 14.53 / 12.15 | 14.71 / 12.27 | 16.19 / 13.50 |

Core current over the corners: mean of the eight figures 5.84 mA, least
5.31 (-9%), largest 6.57 (+12%): inside DR-5's +-25%. Every run settled with
lags of 45.0 degrees at all four cores.

With the bias block's measured reference errors applied to vtn (same
harness, one run each, final core): fast_cold, code 0, +13.6%: 0.431 V of
forward bias, 7.2 mA (10 units; 0.524 V with 11 units); slow_hot, code 31,
-18%: starts, 0.281 Vppd after 8 ns, 4.56 mA. Core current then spans
4.6-7.2 mA, -22%/+22% about its mid-range, at the edge of DR-5.

With the tree's bias block (vtn reference at a 0.10 V drain), tt: wanted_mode
1, core current 8.50-11.22 mA, vdd_osc 47.3 mA, vbc_fwd_max_v 0.674, headroom
0.084 V, amp_min 0.80 Vppd (start bench body, tt; `signoff sim ... start --corner
tt` on the tree printed the same figures). Not met: the reference's
drain must move to the sinks' 0.175 V (section 3).

Passive bench at tt, final core, ideal bias: lg_wanted 2.44 at 14.30 GHz,
lg_parasitic 0.42, lg_margin 2.02 (row mode_loop_gain: at least 0.5);
coil Q 10.82 / 10.90. The first loop's core on the same ideal bias (drain
0.12 V): lg_margin 1.59; on the first loop's bias block: 1.76.

Forward bias at code 0: at fast_cold the collector carried 0.38 V of third
harmonic over 0.21 V of fundamental (16.2 GHz; the collector coil with the
collectors' capacitance resonates near 45 GHz, 160-210 ohm), and the peak
base-collector forward bias was 0.485 V with 11 units. 300 ohm + 15 fF between
the collectors: 0.40 V. 300 ohm + 30 fF: 0.32 V, but the +45 degree pattern's
zero-phase point came down to 19-25 GHz at loop gain 0.7; 150 ohm + 60 fF
started fast_cold, code 0 in the leading mode (mode 0 at 17.9 GHz).

## 5. Tuning (tune bench, ideal bias)

The corners move the band by about +-5.5%, so two ends bind: fmin at
fast_cold (code 31, DAC code 0) at most 13.583 GHz, fmax at slow_hot (code 0,
DAC code 255) at least 14.423 GHz. With the new core (more device
capacitance, 11 units, no snubber) and the first loop's bank the tune
bench's points read 12.69-15.02 GHz at tt, fmax 14.24 GHz at slow_hot and
fmin 13.38 GHz at fast_cold. Sensitivities from tune points at tt: 1 fF
less of Cf raises code 0 by 0.110% and code 31 by 0.073%; the bank 10%
larger (caps and switches) moves code 0 by -0.7% and code 31 by -1.7%. Cf
296 -> 269 fF and the bank x1.04 (switch widths with it):

| figure (tune bench, ideal bias) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| fmin_ghz (limit: at most 13.583) | 12.791 | 12.131 | 12.258 | 13.491 |
| fmax_ghz (limit: at least 14.423) | 15.331 | 14.517 | 14.700 | 16.168 |
| overlap_min_mhz (above 0) | 193.3 | 140.2 | 153.4 | 258.4 |
| step_max_mhz | 97.7 | 95.3 | 95.1 | 99.0 |
| fine_min_mhz | 244.6 | 190.8 | 204.2 | 310.8 |
| kvco_mhz_per_v (code 16) | 264.5 | 215.8 | 233.3 | 317.0 |
| minutes of ngspice a corner | 11.1 | 10.2 | 13.1 | 13.9 |

Spare at the binding ends: fast_cold fmin 0.7% under 13.583 GHz, slow_hot
fmax 0.65% over 14.423 GHz (1.7% and 1.6% beyond the band's edges). The
injection pairs' change will add capacitance on every base (the injection
helper's scratch cells had Nx=8 pairs against Nx=3) and pull the band down,
more at code 0: the re-centring must be redone once it lands (section 8).

## 6. Bench cost (F11)

- tune: KLU, `.save v(o0p) v(o0n)`, one transient a session (it already was),
  and the window cut from 13 periods to 8 after 2 ns (T_STOP 3.2 -> 2.9 ns).
  8 periods read within 100 ppm of 13 at four points (slow_hot code 31 lo
  -98 ppm, fast_cold code 0 hi +1, tt code 31 lo -4, slow_cold code 16 hi -2);
  starting at 1.6 ns instead read -738 ppm at slow_hot, code 31 (still
  settling: the output swing is within 2% of final only at 2-2.5 ns there).
- One tune point, rusage (tune deck, final core): tt code 16 DAC 255, tree's
  bias block: 2101 time points, 8230 iterations, 10.6 s transient, 11.1 s in
  all; fast_cold code 0 DAC 255, tree's bias block: 2100 points, 18053
  iterations (8.6 a point: the core at twice its current, section 4), 23.3 s.
  Same points on the ideal bias: 6.6-15 s. tt code 16 DAC 255 before the
  snubber: 9.8 s of transient with the default solver, 6.6 s with KLU (the
  ideal bias written as a B-source in the first, as plain sources in the
  second; the same core).
- Minutes a corner (ideal bias, whole tune bench, wall time of the 64 ngspice
  runs): 11.1 tt, 10.2 slow_hot, 13.1 slow_cold, 13.9 fast_cold. With the
  tree's bias block (core current twice its set) fast_cold would take about
  64 x 23 s = 25 minutes: the 15 minutes hold only with the core at its set
  current.
- start: KLU and a .save of the measured vectors (outputs 0-3, vdd_osc's
  current, core 1's collector-coil halves, every core's bases, collectors and
  emitters); 35-66 s a run, 3-4 minutes a corner (ideal bias).
- KLU's operating point: with the harness's ideal sources (plain voltage
  sources for vbb, vtn, vcs) KLU's dynamic and true gmin stepping failed at
  some points (tt, slow_hot) where the default solver converged; with the
  tree's bias block every operating point tried converged with KLU (start and
  tune decks at all four corners, codes 0, 16, 31). The 256 tune points with
  the bias block were not run; a failed operating point fails the bench.

## 7. Design failures met

1. **Sinks in triode at 0.1 V** (DR-5, F4). Symptom: with the first loop's
   core on ideal sources at vbb = Vbe + 0.15 V and vtn at a 0.12 V drain, code
   0 ran 11.7-12.3 mA against 8 mA set, 0.61 V of forward bias at fast_cold,
   and slow_hot code 31 did not start (0.011 Vppd; loop gain 0.89). Cause: at
   the contract's density the sink needs 0.3-0.5 V of overdrive, so at 0.1 V
   it is a 30-45 ohm resistor: the current rectifies with the swing and the
   resistance shunts the degeneration's phase lead. Fix: the emitters lifted
   to 0.17-0.19 V at the same vbb (two Nx=8 at 0.16 mA a unit, 6 ohm feed),
   10 sink units, Re 190 ohm; the reference's drain to follow (0.175 V).
2. **Nx=16 in one device** failed every transient (timestep too small in the
   npn13G2's VBIC): the model is valid for Nx 1-10. Fix: two Nx=8 in parallel.
3. **Forward bias from the collector's third harmonic.** Symptom: 0.485 V at
   fast_cold code 0 with 11 units after re-centring (higher code-0 frequency).
   Cause: the collector coil and collector capacitance resonate near 45 GHz;
   the collector's third harmonic (0.38 V) exceeded its fundamental (0.21 V).
   Fix: 300 ohm + 15 fF between the collectors (0.40 V), then 10 units
   (0.34 V). A larger snubber (150 ohm + 60 fF) started fast_cold code 0 in
   the leading mode.
4. **The sinks' current follows the reference's drain.** Symptom: the final
   core on the tree's bias block drew 8.5-11.2 mA at tt (set 5 mA), 0.67 V of
   forward bias. Cause: the bias block holds the reference's drain at 0.10 V,
   the core's emitters sit at 0.18 V. Fix: not in this block (section 8).
5. **KLU's operating point failed with ideal bias sources** (tune deck, tt
   and slow_hot) where the default solver converged; with the bias block it
   converged. Harness only: the scratch runs fell back to the default solver.
   The cause in the ideal-source deck was not found.

## 8. Not met, not done

- Not checked with the finished blocks: the injection pairs' change had not
  landed in blocks/osc_array.sp, and the tree's bias block holds vtn's
  reference drain at 0.10 V. Every acceptance figure above is from the ideal
  bias; on the tree's bias block the forward bias at tt is 0.67 V (not met).
  Needed from the bias block: the reference's drain at 0.175 V (the sinks'
  drain at DC, 0.172-0.191 V over the corners with 1.6 mA pairs, about 15 mV
  lower with 4 mA tails through the 6 ohm feed) and, better, a reference
  current that does not follow the rppd corner (+13.6% at fast_cold takes the
  forward bias from 0.34 to 0.43 V; -18% at slow_hot leaves 0.28 Vppd).
- The re-centring was done on the tree as it stood (first-loop injection
  pairs, Nx=3); it must be redone with the new pairs (their capacitance on the
  bases) and the finished bias block (the amplitude moves the frequency).
- The tune bench's 15 minutes a corner hold with the core at its set current
  (13.9 minutes at fast_cold, ideal bias); with the tree's bias block
  fast_cold would take about 25 minutes.
- amp_min at slow_hot code 31 is 0.40 Vppd (ideal bias), 0.28 Vppd with the
  bias block's -18%: the outbuf's input margin of 0.3 Vppd was not rechecked.
- The passive bench was run at tt only.
