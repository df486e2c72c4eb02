# Notes: output buffers, tap buffers and CML bias (task buf)

Files: blocks/outbuf.sp, blocks/tapbuf.sp, blocks/bias.sp,
benches/blk_outbuf.sp, benches/blk_tapbuf.sp, benches/blk_bias.sp,
behav/outbuf.sp, behav/tapbuf.sp, behav/bias.sp.

All figures below come from `signoff sim signoff/kabel_octa.toml BENCH
--corner C` on 2026-12-20 (machine date), unless a line says "scratch".
Scratch runs were plain ngspice decks under /tmp that are not kept in the
repository; they are named as such.

## 1. Blocks

Port orders:

| block | ports |
|---|---|
| outbuf | `in_p in_n out_p out_n vcs vcc gnd` |
| tapbuf | `in_p in_n out_p out_n vcs vcc gnd` |
| bias | `por_n vcs vdd vcc gnd` (the oscillator's bias outputs go after vcs; a marked place is left at the end of the subcircuit) |

### outbuf (x8)

- Input: cap_cmim 50 fF per side (top plate on the oscillator side), 10 kohm
  rppd from each follower base to vcc: the followers' bases sit at vcc DC, a
  vcc-referred common mode made inside; the caps carry about 1.5 V DC.
- Emitter followers QF1/QF2 (Nx=1, 0.35 mA each into 4.7 kohm rppd), a
  switching pair Q1/Q2 (Nx=2) with 220 ohm rppd loads, tail QT (Nx=5) with
  R_E 120 ohm on vcs: 2.5 mA.
- Output CML: high vcc, low vcc - 0.55 V, common mode vcc - 0.28 V; in phase
  with the input.
- 5 transistors (budget 6), 7 rppd, 2 cap_cmim. 3.2 mA from vcc, 7.9 mW at
  tt (target 8 mW).

### tapbuf (x5)

- Input: cap_cmim 50 fF per side (top plate on the oscillator side), 10 kohm
  rppd to a node cm that a 15k/48k rppd divider holds at 0.76 vcc (1.9 V at
  tt); the caps carry about 0.9 V DC.
- No follower (budget 4): a switching pair Q1/Q2 (Nx=1) with split tails
  QT1/QT2 (Nx=2, R_E 400 ohm, 0.75 mA each) and Rdeg 80 ohm between the
  emitters; the degeneration divides the Cbe seen by the tank. Loads 320 ohm.
- Output CML: high vcc, low vcc - 0.48 V, common mode vcc - 0.24 V.
- 4 transistors (budget 4), 9 rppd, 2 cap_cmim. 1.54 mA from vcc, 3.9 mW at
  tt (target 4 mW). Tail density 0.375 mA per Nx ("near 0.5").

### bias

- A Brokaw-type core: replica Q1 (Nx=1, base on vcs) and Q2 (Nx=8, R1 in its
  emitter), both emitters into R2, plus R3 from vcs to the emitter node VE.
  The loop holds I1 = I2 = Vt ln 8 / R1 (PTAT, 0.087 mA at tt); R3 adds a
  CTAT current Vbe/R3; VE = R2 (I1 + I2 + Vbe/R3) is a ratio of rppd times a
  bandgap-like sum. vcs = Vbe(Q1) + VE, so a tail's Vbe cancels and its
  R_E sees VE (about 0.3 V) at every corner.
- What tracks what: Vbe and the hbt corner cancel between Q1 and the tails;
  VE does not move with the rppd sheet (ratio); R3/R1 is trimmed so that the
  tail current, not VE, is flat over temperature (covers Q1's lower current
  density, the tails' rppd TC and the loop's finite gain). Left over: the
  rppd sheet corner of R_E itself (+-10%), which moves tail currents but not
  CML swings (I_tail R_L = 0.3 V R_L/R_E).
- Error amplifier Q4/Q5 on the mid taps of equal collector loads (2 x 5
  kohm each), tail Q6 on vcs (7.2 kohm), load 20 kohm into node x; follower
  Q3 (Nx=4) drives vcs; Cc 1 pF on x, Cdec 3 pF on vcs.
- Reset (DR-6): Mp + Rr invert por_n; Qrx through the cascode Qcas pulls x
  to about 0.5 V, Mn clamps vcs to gnd.
- 10 transistors (budget 20): 8 npn13G2, 1 sg13_lv_pmos, 1 sg13_lv_nmos;
  13 rppd, 2 cap_cmim. No lv MOS on vcc.
- Currents at tt: core 2 x 0.087 mA, amplifier 0.05 mA, R3 0.5 mA through Q3
  (plus the tails' base currents): 0.76 mA from vcc, 1.90 mW (target for
  vcs's share about 2 mW of the block's 5 mW).

## 2. Figures

### blk_bias (2026-12-20)

Test tail npn13G2 Nx=4, R_E = 150 ohm rppd (150.0 ohm at tt), collector at
vcc - 1.5 V; design value 2.0 mA.

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| vcs_v (V) | 1.1456 | 1.0671 | 1.2010 |
| i_tail_ma | 2.0006 | 1.8054 | 2.2515 |
| tail current against tt | 0 | -9.8% | +12.5% |
| rout_ohm (DC, 0.25 mA step) | 2.47 | 6.92 | 1.00 |
| i_tail_load_ma (with 0.25 mA more load) | 1.9970 | 1.7965 | 2.2498 |
| power_mw | 1.898 | 1.675 | 2.179 |
| vcs_reset_mv (por_n low) | 0.09 | 2.30 | 0.04 |
| settle_ns (to 3 mV after por_n rises) | 13.6 | 15.2 | 15.4 |
| zout_max_ohm / at GHz | 64.3 / 0.45 | 95.4 / 0.28 | 45.7 / 0.63 |
| recover_high_mv (vcs held at 1.8 V until 5 ns) | 0.004 | 0.003 | 0.003 |

Tail current spread over the three corners: -9.8% / +12.5% (limit +-15%).
It is the rppd sheet corner of the test tail's own R_E (wcs +10%, bcs -10%)
plus the residual temperature and supply terms below.

Scratch checks of the bias (plain ngspice, models of the corner libraries,
2026-12-20):
- Temperature sweep at typical models, vcc 2.5 V: test tail 2.0059 mA at
  -40 C, 2.0007 at 20 C, 2.0102 at 125 C (+-0.25%).
- vcc sweep at tt, 27 C: 1.9771 / 2.0006 / 2.0235 mA at 2.375 / 2.5 /
  2.625 V (+-1.2% for +-5%).
- Loop gain broken at Q3's base: 28.7 dB, unity gain 213 MHz, phase margin
  75 deg (tt); 27.0 dB, 137 MHz, 76 deg (slow_hot); 30.4 dB, 327 MHz,
  73 deg (fast_cold).
- Uniqueness of the operating point, loop broken at Q3's base, 18
  conditions (tt/ss/ff models x -40/27/125 C x vcc 2.375/2.625 V): one
  crossing in each.
- Voltages at the DC point: npn Vce at most 1.57 V (Q1, fast_cold); in reset
  Q3 holds vcc across C-E with its base at 0.5 V; the block then draws
  0.57-0.70 mA from vcc and 0.05-0.07 mA from vdd.

### blk_outbuf (2026-12-20)

14 GHz sine on 1.0 V DC into the block's own coupling, 15 fF per side, vcs
from the stand-in of the block conventions (section CML). Suffix _lo: 0.3 Vppd input.

| figure | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| swing_mvppd | 1076 | 1130 | 992 | >= 600 |
| duty_pct | 49.93 | 49.92 | 49.95 | 50 +-1 |
| edge_ps | 7.50 | 9.15 | 6.20 | < 15 |
| delay_ps | 6.21 | 8.20 | 4.74 | |
| power_mw | 7.93 | 7.16 | 8.70 | target 8 (tt) |
| swing_mvppd_lo | 927 | 793 | 937 | >= 600 |
| duty_pct_lo | 49.93 | 49.89 | 49.95 | 50 +-1 |
| edge_ps_lo | 12.92 | 14.02 | 11.02 | < 15 |
| delay_ps_lo | 8.14 | 10.28 | 6.30 | |
| cin_ff (AC, 14 GHz) | 3.46 | 4.25 | 2.94 | <= 15 |
| rpar_kohm (1/Re Y_in, 14 GHz) | 82.3 | -90.2 | 24.1 | |

### blk_tapbuf (2026-12-20)

Same bench with 20 fF per side.

| figure | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| swing_mvppd | 912 | 953 | 855 | >= 400 |
| duty_pct | 49.93 | 49.91 | 49.95 | |
| edge_ps | 9.75 | 10.86 | 8.77 | |
| delay_ps | 5.81 | 6.83 | 4.92 | |
| power_mw | 3.93 | 3.65 | 4.18 | target 4 (tt) |
| swing_mvppd_lo | 562 | 502 | 614 | >= 400 |
| edge_ps_lo | 14.33 | 14.44 | 14.13 | |
| cin_ff (AC, 14 GHz) | 8.46 | 9.00 | 7.94 | <= 10 |
| rpar_kohm (1/Re Y_in, 14 GHz) | 3.89 | 3.43 | 4.26 | |

### Buffers with the bias block instead of the stand-in (scratch)

The stand-in (a fixed 0.5 mA into Nx=1 over 600 ohm) keeps tail currents
nearly constant over corners while the rppd loads move +-10%, so bench
swings read about 10% high at slow_hot and low at fast_cold against the
real bias, which keeps the swing and moves the current. Scratch copies of
the two benches with blocks/bias.sp in place of the stand-in (2026-12-20):

| | tt | slow_hot | fast_cold |
|---|---|---|---|
| outbuf swing_mvppd_lo | 936 | 765 | 1046 |
| outbuf edge_ps_lo | 12.95 | 13.93 | 11.42 |
| outbuf power_mw | 8.02 | 6.84 | 9.54 |
| tapbuf swing_mvppd_lo | 564 | 486 | 644 |
| tapbuf power_mw | 3.97 | 3.41 | 4.68 |

### Behavioural views (scratch, tt, 2026-12-20)

One tiny deck with behav/bias.sp driving behav/outbuf.sp (15 fF) and two
behav/tapbuf.sp (one with 20 fF), 14 GHz input, por_n rising at 0.5 ns:
vcs 0 V in reset and 1.145 V after; outbuf 913 mVppd and 12.2 ps edge at 0.3
Vppd (transistors: 927, 12.9), 1091 mVppd and 8.6 ps at 1.0 Vppd (1076,
7.5); tapbuf 571 / 901 mVppd (562 / 912); supply currents 3.2 and 1.55 mA,
zero in reset.

## 3. Design failures (symptom / cause / fix)

1. Bias, first cut (pMOS mirror M1/M2 loading Q1/Q2, follower from Q1's
   collector). Symptom: a temperature sweep at typical models jumped to a
   second operating point at -40 and -10 C (test tail 0.36 mA, vcs 0.90 V).
   Cause: a low-current equilibrium where Q3's base current balances the
   tiny I2 - I1; the first start-up transistor, keyed to vcs, was already
   off at 0.9 V. Fix then: a start-up keyed to the core current (a copy of
   Q1 against a resistor). Superseded by 3.
2. Bias, first cut. Symptom: with por_n low vcs stayed at 1.05 V. Cause: the
   reset nMOS on vcs fought the follower, which the loop supplies with beta
   times the core current. Fix: reset acts on the loop (the follower's base)
   instead of the output alone.
3. Bias, first cut. Symptom: pulling the follower's base low in reset puts
   about 2 V across the lv pMOS mirror output (Vds and Vgd), in reset and at
   every power-up. Cause: a pMOS mirror from vcc into a node that must go
   low. Fix: resistor collector loads and an npn error amplifier; no lv MOS
   on vcc.
4. Bias, second cut (amplifier on the collectors). Symptom: a temperature
   sweep found vcs 1.43 V, tail 3.4 mA at -25 C. Cause: with vcs too high Q1
   and Q2 saturate, the amplifier's inputs fall to 0.55 V, its tail
   saturates and x rises to vcc: a latch. Fix: the amplifier senses the mid
   taps of the collector loads (they stay above 1.5 V). blk_bias now holds
   vcs at 1.8 V for 5 ns and checks the return (recover_high_mv): a scratch
   copy of the final block with the amplifier moved back to the collectors
   and a resistor tail gives 336 mV there at tt, the final block 0.004 mV.
5. Bias, amplifier with a resistor tail. Symptom: three crossings (two
   extra operating points) at -40 C and vcc 2.375 V, at tt, ss and ff
   models. Cause: x rests at vcc - I_t R_L/2 = 1.76 V with the core off, so
   vcs = 0.9 V leaves the core too weak to pull. Fix: the amplifier's tail
   hangs on vcs (off while vcs is low, so x rests near vcc).
6. Bias bench. Symptom: zout_max_ghz missing at fast_cold. Cause: `meas ...
   when zo=zmax` touches the maximum without crossing it. Fix: a search loop
   over the AC points.
7. outbuf, first cut (pair Nx=1, R_L 160 ohm). Symptom: 623 mVppd at 0.3
   Vppd input at tt and 543 at slow_hot, sinusoidal output. Cause: re of
   Nx=1 (28.5 ohm) at 2.5 mA halves the pair's gain. Fix: pair Nx=2, R_L 220
   ohm.
8. tapbuf, first cut (Rdeg 150 ohm, R_L 270 ohm). Symptom: 405 mVppd at 0.3
   Vppd at tt. Fix: Rdeg 80 ohm, R_L 320 ohm (Cin 7.0 -> 8.5 fF). A 5 kohm
   input bias resistor was tried for less Cin; it loaded the tank with
   3.0 kohm per side and was put back to 10 kohm.

## 4. Unresolved, and finds outside these files

- outbuf edge at 0.3 Vppd input is 14.0 ps at slow_hot against the 15 ps
  limit (13.9 with the bias block): 1 ps of margin before extraction. One
  CML stage with a 0.3 Vppd sine at 125 C is close to a sine's own 14.6 ps;
  pair size, loads, follower current and a larger coupling cap moved it by
  0.3 ps at most. A gain stage more is outside the 6-transistor budget.
- Duty cycle was simulated without mismatch only.
- Tank loading: tapbuf has about 3.4-4.3 kohm parallel per side at 14 GHz
  (its 10 kohm bias resistors through the coupling caps); outbuf 24-82 kohm
  and -90 kohm at slow_hot (a follower with a capacitive load). The tune and
  spacing benches should see these through the buffers they include.
- cap_cmim in the kit's ngspice model has no plate-to-substrate parasitic;
  in both buffers the bottom plate is on the buffer side, so extraction will
  add it there, not on the tank.
- HBT Vce above the model card's vce_max of 1.6 V: the off transistor of
  outbuf's pair sees about vcc - 0.8 V (up to 1.8 V at fast_cold), with its
  base driven by a follower; bias's Q3 holds vcc across C-E in reset with
  its base held at 0.5 V.
- bias mid-band output impedance (45-95 ohm around 0.3-0.6 GHz) is the
  follower's 1/gm between the loop's bandwidth and Cdec; blocks with fast
  load steps on vcs may want local decoupling.
- In reset the bias block draws about 0.6 mA from vcc (Q4/Q5 base-collector
  conduction into x).
- Block conventions (section CML; not a file of this task): the vcs
  stand-in has about 680 ohm of output
  resistance and keeps the tail current, not the 0.3 V, over corners; block
  bench swings are therefore about 10% optimistic at slow_hot, and the
  stand-in would not do in a whole deck with 40 tail bases. behav/bias.sp
  buffers it (2.5 ohm) for that use.
- signoff sim prints intermediate `meas` results of these benches (mx1, ra1,
  vcs_reset, tset ...) as figures; only the figures listed in each bench's header
  are meant.
- The repository has no .gitignore, so build/ shows as untracked.
- At the start of this task blk_por was run once (to see how signoff sim
  writes its run folder); it wrote only under build/.

## 5. Later: the bias block's oscillator outputs (task bias2)

The bias block now has the ports `por_n vcs vbb vbi vtn vdd vcc gnd`; the vcs
loop is unchanged. blk_bias was rerun at the three corners on 2026-12-20
with the new outputs loaded (notes of the oscillator's bias outputs, section
2): the vcs figures of section 2 above hold within rounding (rout_ohm 2.44 /
6.90 / 1.00, settle_ns 13.7 / 15.3 / 15.4, zout_max_ohm 64.1 / 94.6 / 45.6
at tt / slow_hot / fast_cold). power_mw now is the whole block with vbb
loaded by 7 mA (23.05 mW at tt); the vcs loop's share is power_vcs_mw (1.90 /
1.68 / 2.18 mW).
