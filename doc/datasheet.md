# kabel-octa: datasheet (first closed loop)

Octa-phase injection-locked clock multiplier on IHP SG13G2: a 490-510 MHz
reference times 28 gives eight phases, 45 degrees apart, at 13.72-14.28 GHz,
for the transmitter of a 1/8-rate 112 Gb/s serial link.

State: every block is a first-cut transistor netlist (schematic only, no
layout, no extraction). Every figure below names the run that made it; all
runs are of 2026-12-20 on this project's benches (`signoff sim
signoff/kabel_octa.toml BENCH --corner CORNER`). The specification's rows
that are not met or not built yet stand in signoff/pending; this sheet does
not restate them as met.

## Operating conditions

| item | value |
|---|---|
| vdd (oscillator on its own pin vdd_osc, DAC, level converters, CMOS, logic) | 1.2 V +-5% |
| vcc (HBT CML blocks) | 2.5 V +-5% |
| temperature | -40 to 125 C |
| corners simulated | tt (27 C, 1.2/2.5 V); slow_hot (ss, wcs, 125 C, 1.14/2.375 V); fast_cold (ff, bcs, -40 C, 1.26/2.625 V) |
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

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| lowest frequency, code 31, DAC code 0 (fmin_ghz) | 12.914 | 12.233 | 13.603 |
| highest frequency, code 0, DAC code 255 (fmax_ghz) | 15.486 | 14.668 | 16.310 |
| least overlap of adjacent codes (MHz) | 210.7 | 158.3 | 281.5 |
| largest bank step (MHz) | 100.0 | 96.5 | 104.3 |
| least fine range of a code (MHz) | 260.5 | 215.5 | 333.7 |
| oscillator gain at code 16 (MHz/V) | 285.8 | 232.9 | 345.4 |

Runs: tune at each corner. Frequencies are read at 50 time steps an
oscillator cycle (1.4 ps), which reads about 0.1% below a run at twice the
steps (bank code 30, tt: 13.2242 against 13.2337 GHz); the extracted
oscillator will move them further (tool notes, section IHP SG13G2).
The tuning curves at tt: doc/tuning_tt.png (tools/plots.py from the tune
bench's table).

## Start-up mode and core bias (row 2 and DR-4, DR-5: start bench)

Codes 0 and 31, both kick polarities, 8 ns free-running each.

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| wanted_mode (1 = every start in the lagging 45-degree mode) | 1 | 1 | 1 |
| core current, least / largest (mA) | 8.07 / 9.14 | 6.79 / 7.59 | 9.54 / 11.07 |
| oscillator current from vdd_osc (mA) | 38.2 | 31.8 | 46.3 |
| worst base-collector forward bias of a core device (V) | 0.52 | 0.20 | 0.81 |
| least voltage across a core's emitter sink (V) | 0.146 | 0.173 | 0.128 |
| least base amplitude (Vppd) | 0.69 | 0.43 | 0.93 |

The fast corner's 0.81 V base-collector forward bias is at the edge of the
npn13G2's comfort (saturation onset); it is recorded, not yet designed out.

## Coupling and mode selection (passive bench, AC)

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| effective k_self (corrected for collector and base capacitance) | 0.156 | 0.156 | 0.155 |
| effective k_cross | -0.267 | -0.269 | -0.266 |
| ratio alpha = k_self/k_cross ... at the mode (alpha) | -0.582 | -0.581 | -0.583 |
| alpha at 14 GHz | -0.354 | -0.276 | -0.411 |
| passive gain ratio, wanted over parasitic mode (stretch row: 1.74) | 1.050 | 1.057 | 1.044 |
| mode-forced loop gain, wanted pattern | 2.70 at 14.42 GHz | 1.61 at 13.56 GHz | 3.51 at 15.22 GHz |
| largest loop gain of another pattern | 0.29 | 0.21 | 0 |

The published 65 nm design reports a gain ratio of 1.74; this design's
coils give 1.04-1.06, and its mode selection comes from the phase lead of
the emitter degeneration (doc/failures.md, 1), which the loop-gain margin
(project row mode_loop_gain) holds.

## The locked run (rows locked, 3, 4, 8: loop bench, whole transistor deck)

No locked run of the whole transistor deck yet (signoff/pending: locked,
spur, dj, power, dj_fold4). What the whole deck has shown, from the loop
bench's pre-runs in the sign-off run of 2026-12-20 (clean clone):

| figure | tt | slow_hot |
|---|---|---|
| free-running frequency between injections, off 28 x fref at the preset word | -6.77 MHz | -9.73 MHz |
| the preset after correction (free-running part, estimated between pulses) | no operating point at the corrected word | -0.04 MHz |
| injection delay, reference edge to pulse centre | 30.1 ps | 42.1 ps |
| locked phase: core 2's fall against the pulse centre | -8.5 ps | -16.9 ps |
| beta (slope of the phase response at the locked phase) | 0.055 | 0.041 |
| sampler data (core 3 inverted) against its clock at the locked phase | +2.40 ps | -5.16 ps |
| replica trim chosen, residue | not reached | code 0, -3.05 ps |

fast_cold: the pre-run found no operating point. slow_hot: the preset,
pre-run, two short repeats and the trim took 45.6 minutes, and its 40-cycle
run was stopped by the bench's time limit in the sign-off run (then 105
minutes) before it ended; with the trim at its end the null stays 3.05 ps
off (signoff/pending, sampler_null_corners).

On the behavioural view (behav/, every block; the logic in d_cosim; loop,
KABEL_VIEW=behav, tt, 50 steps a cycle), the same bench locks: 4.34 ppm,
spur -65.3 dBc, dj 0.33 ps, dj over four reference periods 0.34 ps, beta
0.037. These are figures of the behavioural view, not of the transistors, from a
run before the bench's operating-point changes (doc/failures.md, 18-22);
doc/lock_tt.png plots that run's phase error of output 0 against the
reference cycle (tools/plots.py, titled with the view).

## Power by block (DR-13: loop bench at tt, current probe in each block's supply)

Not measured on the whole deck yet (no locked run). The blocks' own
benches at tt add up as follows (each from its block bench, doc/notes/):

| block | mW |
|---|---|
| oscillator, from vdd_osc (start bench: 38.2 mA) | 45.9 |
| outbuf x 8 | 63.2 |
| tapbuf x 5 | 19.5 |
| pulsegen x 2 (with output followers) | 26.8 |
| refbuf | 7.7 |
| div4, div7 | 15.3, 10.7 |
| cml2cmos x 3 | 1.6 |
| sampler | 4.9 |
| bias, with vbb's 7 mA load (the injection and idle pairs' current) | 23.1 |
| presc4 x 2, deser4, dac, por | under 0.2 |
| sum | about 219 |

The pulse generators are over their 8 mW budget (signoff/pending,
pulsegen_power); the sum is inside the 250 mW of row 8.

## Power-up (DR-6: powerup bench, tt)

por, bias, refbuf, cml2cmos and presc4 from zero volts: por_n rises at
378.9 ns, CLK125's first edge at 385.7 ns, its period 7.96 ns (project row
powerup_clk125, limit 1000 ns).

## Block summary

| block | devices (transistors) | supply | figures at tt (run) |
|---|---|---|---|
| refbuf | 7 | vcc | 20-80% edge 9.7 ps, 7.7 mW (blk_refbuf) |
| pulsegen (x2) | 35 | vcc | pulse 34.0 ps at 50%, 0.60 V differential after coupling, mid edge 0.49 ps before the pulse centre, 13.4 mW with its output followers (blk_pulsegen) |
| osc_array | 4 cores, 8 injection-type pairs | vdd_osc | see start and tune |
| outbuf (x8) | 5 | vcc | 7.9 mW each (blk_outbuf) |
| tapbuf (x5) | 4 | vcc | 3.9 mW each (blk_tapbuf) |
| div4, div7 | 26, 49 | vcc | /28 exact at 13 and 14 GHz at the three corners; 15.3 and 10.7 mW (blk_div) |
| cml2cmos (x3) | 8 | vcc, vdd | 0.54 mW (blk_div) |
| sampler | 17 | vcc | offset -0.004 ps (no mismatch), clock to q 17 ps, 4.9 mW (blk_sampler) |
| presc4 (x2), deser4 | 26, 84 | vdd | switching power only, 12-17 uW (blk_presc4, blk_deser4) |
| dac | 200 | vdd | 8 bits, two-level folded rppd string, output pole 2 MHz (blk_dac) |
| bias | 27 | vdd, vcc | 23.1 mW including vbb's 7 mA load (blk_bias) |
| por | 18 | vdd, vcc | release 211 ns after both rails pass 85% (blk_por) |

Figures of the block benches are from the block records in doc/notes/
(each names its run); the pulse generator's line is from blk_pulsegen after
its output followers were added (tt, 2026-12-20).

## Not yet characterised

The eight phases across corners at the serializer load need lock at every
corner; phase spacing under mismatch (row 5) needs the drawn, extracted
oscillator; random jitter, lock time and the tracking loop's bandwidth and
wander come with the model. All stand in signoff/pending.
