# kabel-octa: datasheet (first closed loop)

Octa-phase injection-locked clock multiplier on IHP SG13G2: a 490-510 MHz
reference times 28 gives eight phases, 45 degrees apart, at 13.72-14.28 GHz,
for the transmitter of a 1/8-rate 112 Gb/s serial link.

State: every block is a transistor netlist (schematic only, no layout, no
extraction), with the first loop's review repaired in part (design review
F1-F19; doc/review.md). Every figure below names the run that made it; the
runs are of 2026-12-21 (the sign-off run of .ci/run on a clean clone unless
another run is named) on this project's benches (`signoff sim
signoff/kabel_octa.toml BENCH --corner CORNER`). The specification's rows
that are not met or not built yet stand in signoff/pending; this sheet does
not restate them as met.

## Operating conditions

| item | value |
|---|---|
| vdd (oscillator on its own pin vdd_osc, DAC, level converters, CMOS, logic) | 1.2 V +-5% |
| vcc (HBT CML blocks) | 2.5 V +-5% |
| temperature | -40 to 125 C |
| corners simulated | tt (27 C, 1.2/2.5 V); slow_hot (ss, wcs, 125 C, 1.14/2.375 V); slow_cold (ss, wcs, -40 C, 1.14/2.375 V: the headroom corner); fast_cold (ff, bcs, -40 C, 1.26/2.625 V) |
| reference | 490-510 MHz, 0.8 Vppd into 2 x 50 ohm on die, 1.25 V common mode |
| outputs | eight CML phases on vcc, each loaded by a serializer input of 15 fF a side |
| supplies in the whole deck | each rail through a bond wire of 1 nH and 0.2 ohm onto on-die decap: 22 pF (vdd), 44 pF (vdd_osc), 44 pF (vcc) (DR-11) |

## Ports of the whole multiplier (top/kabel_octa.sp)

| port | dir | level | function |
|---|---|---|---|
| inp inn | in | 1.25 V +- 0.2 V a side | reference pads, 100 ohm differential termination |
| o0p/o0n .. o7p/o7n | out | CML, vcc / vcc-0.3 V | the eight phases, phase k at 45k degrees |
| band4..band0 | in | 1.2 V CMOS | bank code of all four cores |
| dac7..dac0 | in | 1.2 V CMOS | varactor DAC code (from the logic's sigma-delta) |
| osc_en, inj_en | in | 1.2 V CMOS | oscillator and injection enables (inj_en gates the pulse only; the mid edge runs with the oscillator) |
| inj_skip | in | 1.2 V CMOS | a level from the 125 MHz logic; the pulse generator retimes it and drops the first pulse after it rises (design review F18) |
| trim6..trim0 | in | 1.2 V CMOS | the mid edge's trim, at least +-10 ps (a register of the next logic issue) |
| por_n | out | 1.2 V CMOS | power-on reset, to the logic |
| clk125, div125, ds1 ds0 | out | 1.2 V CMOS | CLK125 (reference / 4), divider / 4 and its Gray state (DR-1) |
| bb3..bb0 | out | 1.2 V CMOS | four sampler decisions a CLK125 cycle |
| vtune | probe | 0-1.2 V | the varactor control |
| vdd vcc vdd_osc gnd | supply | | |

## Frequency range (row 1: tune bench, free-running, transistors)

Figures of the present cores (a 200 fF capacitor between the emitters with
no resistor, the bank as widened in doc/failures.md, 51, 289 fF fixed):
tune, in the sign-off run of 6be35c8 (2026-12-22). Row 1 holds at every corner, with
adjacent codes overlapping.

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| lowest frequency, code 31, DAC code 0 (fmin_ghz) | 12.828 | 12.230 | 12.312 | 13.496 |
| highest frequency, code 0, DAC code 255 (fmax_ghz) | 15.304 | 14.544 | 14.687 | 16.100 |
| least overlap of adjacent codes (MHz) | 148.1 | 102.4 | 116.0 | 198.3 |
| largest bank step (MHz) | 93.5 | 91.6 | 91.4 | 94.8 |
| least fine range of a code (MHz) | 198.9 | 153.4 | 165.4 | 250.9 |
| oscillator gain at code 16 (MHz/V) | 221.4 | 183.3 | 195.7 | 262.0 |

The range's ends lie 1.8% above 14.28 GHz at slow_hot and 1.6% under 13.72
GHz at fast_cold. Frequencies are read at 50 time steps an oscillator
cycle (1.4 ps); trap at that step reads the oscillator lower than at finer
steps (doc/failures.md, 28); the extracted oscillator will move them further
(tool notes, section IHP SG13G2). The tuning curves at tt:
doc/tuning_tt.png (tools/plots.py, from the tune table of the same run,
kept in doc/data/tune_tt.csv).

## Start-up mode and core bias (row 2, DR-4, DR-5, design review F4: start bench)

Codes 0 and 31, both kick polarities, 8 ns free-running each, on the bias
block (vbb = Vbe + 0.15 V, the sinks' reference drain at 0.175 V).

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| wanted_mode (1 = every start in the lagging 45-degree mode) | 1 | 1 | 1 | 1 |
| core current, least / largest (mA) | 4.95 / 5.99 | 4.30 / 5.03 | 4.63 / 5.18 | 5.69 / 7.04 |
| oscillator current from vdd_osc (mA) | 27.1 | 22.8 | 23.8 | 32.0 |
| worst base-collector forward bias of a core device (V; project row core_headroom, at most 0.5) | 0.264 | 0.097 | 0.313 | 0.404 |
| least voltage across a core's emitter sink (V) | 0.111 | 0.138 | 0.123 | 0.092 |
| least base amplitude (Vppd) | 0.46 | 0.25 | 0.40 | 0.62 |

## Coupling and mode selection (passive bench, AC)

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| coil Q at 14 GHz at the ports, least / largest (rows coil_q_low, coil_q_high: 10-12) | 10.82 / 10.90 | 10.82 / 10.90 | 10.82 / 10.90 | 10.82 / 10.90 |
| effective k_self (corrected for collector and base capacitance) | 0.151 | 0.151 | 0.151 | 0.150 |
| effective k_cross | -0.262 | -0.264 | -0.263 | -0.260 |
| ratio alpha = k_self/k_cross at the mode | -0.575 | -0.573 | -0.573 | -0.576 |
| passive gain ratio, wanted over parasitic mode (stretch row: 1.74) | 1.109 | 1.122 | 1.115 | 1.100 |
| mode-forced loop gain, wanted pattern | 2.27 at 14.22 GHz | 1.10 at 13.12 GHz | 2.52 at 13.70 GHz | 3.45 at 15.20 GHz |
| largest loop gain of another pattern | 0.41 | 0.47 | 0.42 | 0.55 |
| margin (project row mode_loop_gain, at least 0.5) | 1.86 | 0.64 | 2.10 | 2.90 |

The published 65 nm design reports a gain ratio of 1.74; this design's
coils give 1.10-1.12, and its mode selection comes from the phase lead of
the emitter degeneration (doc/failures.md, 1), which the loop-gain margin
(project row mode_loop_gain) holds. The passive method itself cannot tell
the two modes apart (design review F19; signoff/pending, passive_method).

## Injection in the ring's own mode (design review F20, F25, F27)

One pulse generator gives four pulses, one into an injection pair on each
core (npn13G2 Nx=2 on an 11-unit tail, 2.75 mA), core k's pulse k T0/8
after core 0's (the lagging mode's order), each at its own core's
zero-kick instant; between pulses each pair rests fully steered into its
core's n base, and in a pulse the p side rises to vbi (F25). Every core sees
the same devices and the same kicks, so no core is kicked against the
others (F15 was about simultaneous pulses), and the cores' degeneration (a
200 fF capacitor between the emitters, no resistor) keeps the amplitude's
kick from turning into phase (doc/failures.md, 49-50).

| figure | tt | slow_hot | slow_cold | fast_cold | run |
|---|---|---|---|---|---|
| the ring alone under four ideal 2 mA current pulses, 35 ps wide, T0/8 apart: beta; dj per unit of beta (worst output); common part per unit of beta | 0.28; 0.76 ps; 0.46 ps | 0.32; 1.25; 0.67 | 0.29; 1.46; 1.23 | 0.25; 0.85; 0.49 | ring bench, band 15, vtune 0.62 V, scratch, 2026-12-21 (the cores as built here, the pairs with 8-unit tails at rest) |
| the same with the cores as first built (190 ohm with 400 fF) | 0.39; 4.8 ps; 3.8 ps | - | - | - | ring bench, scratch, 2026-12-21 (F27's case) |
| pulse steps (output k's centre less output k-1's), T0/8 = 8.93 ps | 8.945, 8.96, 8.91 ps | no operating point (pulsegen_op) | (42.1 ps pulse; steps not read) | no operating point | blk_pulsegen, scratch, 2026-12-22 |
| pulse width, output 0; the four outputs | 36.65; 34.4-36.65 ps | - | 42.1 ps | - | blk_pulsegen, scratch |
| the p side's peak against vbi, worst output | -13 mV (-86 mV as first built) | - | - | - | blk_pulsegen, scratch |
| the pulse lines between pulses (trim steps, skip, inj_en) | 35.7 mV (a third of a pulse, 240 mV, before the steering was repaired) | - | 44.8 mV | - | blk_pulsegen, scratch |

Each core's locked phase against its own pulse: the stagger's steps equal
T0/8 within 0.03 ps at tt, so every core crosses its pulse centre where
core 0 does (lock_phase_ps, below), within 0.1 ps.

## The locked run (rows locked, settle, 3, 4, 8: loop bench, whole transistor deck)

In the sign-off run of 6be35c8 (2026-12-22; README, Results) the whole
deck, wired as the product with no aid, locked at tt: locked 0.50 ppm,
settle 7 cycles from a start error of +1.90 ps, spur -47.6 dBc, dj 0.53 ps
(output 0; common part 0.34 ps, largest spacing part 0.34 ps), 0.53 ps over
four periods, beta 0.214 from the run's decay, power 192.7 mW, all met;
the preset error, 1.45 MHz, is not (0.3 MHz), and the sampler's null reads
+2.8 ps. At slow_hot the run reached its end at 9.77 ppm, spur -43.9 dBc,
dj 0.86 ps and beta 0.129, with settle void (start error -1.78 ps). At
slow_cold and fast_cold the short whole-deck run found no operating point
in any of eight orders of the deck. The table below is of the older run of
2239ce4, kept as that run's record.

The whole transistor deck's 40-cycle run reached its end at tt in the
sign-off run of 2239ce4 (2026-12-21), injection-pulled but not yet locked
within the 10 ppm row (signoff/pending: locked, settle, spur, dj, dj_fold4,
preset_err). The other corners stopped at an operating point (doc/notes/op.md,
op3). What that run reached:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| preset band, vtune (oscillator level) | band 14, 0.58931 V | band 4, 0.51768 V | band 6, 0.54321 V | no operating point at the first band code |
| phase response: beta; pulse width at the pair; delay from the reference edge | 0.115; 37.9 ps; 140.8 ps | 0.042; 54.5 ps; 186.9 ps | 0.116; 42.2 ps; 163.2 ps | - |
| locked phase: output 0 against the pulse centre | +16.3 ps | +19.9 ps | +16.8 ps | - |
| sampler data against its clock at the locked phase (trim code 64); trim chosen | +4.80 ps; 81 | +6.47 ps; 63 | +3.07 ps; 72 | - |
| the short whole-deck run, free-running at the preset word | 14.002598 GHz (+2.598 MHz); the word corrected once to 7966 | 14.000719 GHz (+0.719 MHz) | no operating point | - |
| the 40-cycle run | ran to its end (83.55 ns, 1238 s of ngspice) | no operating point | - | - |
| phase error at the first pulses, then | +8.4 ps, -20.8 ps (2 ps aimed at; doc/failures.md, 44); decays about 0.9 a cycle, zero near cycle 20, +1.8 ps at cycle 30 | - | - | - |
| last 30 cycles: frequency (eight phases), error | 13.99807-13.99812 GHz, 138 ppm (still settling) | - | - | - |
| spur (worst phase); dj, dj over four periods (worst phase) | -42.3 dBc; 1.83 ps, 2.05 ps (output 4, core 0's; 0.56-0.90 ps on cores 1-3's) | - | - | - |
| settle, preset error, sampler mean sign, null offset | 40 cycles (the run's end), 0.16 MHz, -0.27, +1.13 ps | - | - | - |
| vdd_osc ripple on the die; power from the pads | 10.3 mV; 191.7 mW (below) | - | - | - |

In the sign-off run of 5e621cc (the blocks before this issue's second
session), the slow_hot run reached its end and, rerun by hand with the
fixed read-out, read 3.04 ppm, spur -46.4 dBc, dj 1.12 ps, settle 6 cycles
(doc/failures.md, 40); those blocks are no longer the product's.

At tt, blk_inject by hand read beta 0.077 with the DC-coupled outputs
(2026-12-21; doc/notes/inject.md); the loop bench's phase response reads
0.115 with the coupled outputs. On the behavioural view of the first loop (behav/,
2026-12-20) the bench locked: 4.34 ppm, spur -65.3 dBc, dj 0.33 ps; those
are figures of that view, not of the transistors, and the view predates
this issue's blocks (signoff/pending, behavioural_views). doc/lock_tt.png
plots that run (tools/plots.py, titled with the view).

## Power by block (DR-13: loop bench at tt, current probe in each block's supply)

Measured on the whole deck: the loop bench's 40-cycle run at tt (sign-off
run of 2239ce4), the mean over the last 30 cycles of each block's supply
probe. The run is injection-pulled but not yet locked within 10 ppm
(README, Results); the power does not depend on that.

| block | mW at tt | probe |
|---|---|---|
| the eight output buffers and four tap buffers (the oscillator level's vcc) | 79.1 | Vposc_c |
| oscillator cores, from vdd_osc | 29.8 | the vdd_osc pad |
| pulse generator | 20.6 (vcc 20.5, vdd 0.09) | Vppg_c, Vppg_d |
| bias (vbb's load current included) | 20.7 (vdd 15.5, vcc 5.1) | Vpbias_d, Vpbias_c |
| div4 | 14.2 | Vpd4 |
| div7 | 9.6 | Vpd7 |
| refbuf | 8.0 | Vpref |
| sampler | 5.1 | Vpsam |
| replica tapbuf | 3.9 | Vpt4 |
| cml2cmos x 3 | 0.7 | Vpcc_d, Vpcc_c |
| presc4 x 2, deser4, dac, por | 0.16 | Vppr, Vpdes, Vpdac, Vppor, Vppor_c |
| all, from the three pads | 191.7 | Vsvdd, Vsvcc, Vsosc |

Row 8 (at most 250 mW at tt) is met. The pulse generator is over its 12 mW
budget (signoff/pending, pulsegen_power). div4 exceeds its
15 mW at fast_cold (17.0-17.6 mW; signoff/pending, div_power_fast_cold).

## Power-up (DR-6: powerup bench, tt; blk_por at four corners)

por, bias, refbuf, cml2cmos and presc4 from zero volts at tt: por_n rises at
371.7 ns, CLK125's first edge after it at 375.6 ns (static presc4; 375.5 ns
with the first form), its period 8.0 ns (project row powerup_clk125, limit
1000 ns; powerup, signoff sim at tt, 2026-12-21). The power-on reset releases at
every corner: rising thresholds on vdd 0.927 / 0.996 / 1.072 / 0.851 V and
on vcc 2.058 / 2.108 / 2.256 / 1.968 V (tt / slow_hot / slow_cold /
fast_cold), 68 mV and 119 mV under the low ends of the rails at slow_cold,
release 194-299 ns after both rails pass their thresholds (blk_por,
2026-12-21; doc/notes/por2.md).

## Block summary

Transistors counted from the netlists (npn13G2, sg13_lv_nmos and
sg13_lv_pmos instances, sub-circuits expanded), 2026-12-21.

| block | transistors | supply | figures at tt (run) |
|---|---|---|---|
| refbuf | 6 | vcc | 20-80% edge 9.7 ps, 7.7 mW (blk_refbuf) |
| pulsegen (x1) | 193 (99 npn, 94 MOS: the 7-bit trim's current units and the skip flops) | vcc, vdd | outputs coupled onto rest levels (no level loop, doc/failures.md, 41): pulse 37.3 ps at 50% at the pair's bases, 0.76 V differential swing, pls_n's rest 7 mV under vbi, mid edge -2.28 ps from the pulse centre, trim -12.8/+10.3 ps, one pulse dropped a skip, 20.6 mW (blk_pulsegen, 2026-12-21) |
| osc_array | 80 (4 cores of two Nx=8 a side, injection pair Nx=5 with an 8 mA tail on core 0, idle pairs of the same devices with 3.5 mA tails on cores 1-3, replica stage as core 0's pair, banks, varactors) | vdd_osc | see start and tune; beta 0.200-0.205 at tt from core 0 alone (the loop bench's phase response, runs by hand of 2026-12-21; doc/failures.md, 46) |
| outbuf (x8) | 5 | vcc | >= 818 mVppd at 0.3 Vppd in, duty 49.96%, 7.9 mW each (blk_outbuf) |
| tapbuf (x5) | 5 | vcc | couplings of 2.5 and 5.4 ns (doc/failures.md, 42); 0.275 V a side (blk_tapbuf, 2026-12-21); 3.9 mW each (the replica's in the loop bench) |
| div4, div7 | 25, 48 | vcc | /28 exact at 12.2, 13.72, 14.28 and 16.3 GHz at four corners (blk_div) |
| cml2cmos (x3) | 8 | vcc, vdd | 0.48 mW (blk_div); resting offset 12 mV at the gates (blk_cml2cmos at four corners, 2026-12-21: the 200 mVppd input still passes) |
| sampler | 15 | vcc | matched data and clock inputs, decision within -1.08..+0.54 ps of the clock over four corners, 4.8 mW (blk_sampler) |
| presc4 (x2), deser4 | 52, 178 | vdd | static master-slave flip-flops (doc/failures.md, 41), deser4 reset by por_n; errors 0 at four corners; clock to out 332 ps (239-477 ps over the corners), 26.1 and 51.7 uW (blk_presc4, blk_deser4, 2026-12-21) |
| dac | 168 | vdd | 8-bit rppd string, Gray-keyed tree; DNL 0.03 LSB, pole 2.1-2.4 MHz (blk_dac) |
| bias | 28 | vdd, vcc | vbb 3.8 mV under Vbe + 0.15 V, vtn reference drain 175 mV, 6.5 mW of its own (blk_bias); a 5 kohm start-up feed from vcc into vcs (blk_bias at tt with it, 2026-12-21: vcs 1.148 V, vbb error -3.3 mV, vtn reference drain 175.9 mV) |
| por | 16 | vdd, vcc | release 194 ns after both rails pass their thresholds, 37 uW (blk_por) |

Figures of the block benches are from the block records in doc/notes/
(each names its run and date).

## Not yet characterised

The eight phases across corners at the serializer load need lock at every
corner. Phase spacing under mismatch (row 5) is not characterised, but the
schematic oscillator under mismatch already misses it at tt, untrimmed (a
review's scratch run of eight mismatch samples; doc/failures.md, 60), so the
row needs a design change as well as the drawn, extracted oscillator. Random
jitter, lock time and the tracking loop's bandwidth and wander come with the
model. All stand in signoff/pending.
