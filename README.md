# kabel-octa

kabel-octa is an octa-phase injection-locked clock multiplier on IHP SG13G2,
product IP for the transmitter of a 1/8-rate 112 Gb/s serial link. It
multiplies a 490-510 MHz reference by 28 and gives eight phases, 45 degrees
apart, at 13.72-14.28 GHz. Its oscillator is a series-resonance ring of four
HBT cores with dual magnetic coupling (after "A 0.1 mm2 35 GHz octa-phase
series-resonance VCO with dual magnetic coupling", sections II and III),
locked by a pulse injected once a reference period, and kept on frequency by
a tracking loop: a bang-bang sampler, a 14-bit tracking word (with five
fractional bits below it) and a second-order sigma-delta into an 8-bit
resistor-string DAC on MOS varactors.

This is the first closed loop with the first loop's review repaired in part
(design review F1-F19) and the locked loop's review's first repairs (F20-F27:
injection in the ring's own mode). Every block is a transistor netlist on
the kit, and the logic holds the tracking filter, the sigma-delta and the
warm start. The ring is injected in its own mode: one pulse generator gives
four pulses, T0/8 apart, one into an injection pair on each core at that
core's own zero-kick instant, and the cores' degeneration (a capacitor
between the emitters, no resistor) keeps their amplitude from turning into
phase. The band search, acquisition, lock detection, the register block, the
event-driven model, the drawn oscillator cell and the logic's flow are the
next issues; the reference-held pulse line and the operating point over
codes and corners are the next one (design review F21, F22, F24);
signoff/pending lists every row, cell and case not met or not built yet.

## Block diagram

```
 ref (50 ohm) -> refbuf -+-> pulsegen (one; inj_en and inj_skip retimed, trim[6:0]) ---+
                         |     four pulses on rest levels, T0/8 apart (the ring's own  |   osc_array: four npn13G2
                         |     mode) -> an injection pair on each core k at its own     |   cores, emitter sinks, a
                         |     zero-kick instant                                        +-> capacitor between the
                         |     mid-pulse edge (runs with injection off)                     emitters, 5-bit MIM banks,
                         |        -> replica injection stage -> tapbuf -> sampler clock     MOS varactors; coils:
                         |                      sampler data <- tapbuf <- core 3 (inv.)     coupled pi, Q 10-12
                         +-> cml2cmos -> presc4 -> CLK125 -> logic (and the retiming)
 core 0 -> tapbuf -> div4 -> div7 -> cml2cmos -> presc4 -> DIV125, Gray state -> logic
 sampler -> cml2cmos -> deser4 -> bb[3:0] at CLK125 -> logic
 logic -> band[4:0]; word -> sigma-delta -> dac[7:0] -> rppd string -> vtune; osc_en, inj_en
 four cores' bases -> 8 x outbuf (AC-coupled) -> eight phases, 15 fF a side
 bias (no reset, own start-up) -> vcs, vbb, vbi, vtn;  por -> presc4, deser4, logic reset
```

Blocks: blocks/ (one subcircuit a file, sizes explained beside the devices),
behavioural views: behav/, levels above: top/ (coils.sp, oscillator.sp,
kabel_octa.sp), logic: rtl/ (SystemVerilog) with its bench in tb/,
measurements: meas/ (C++), benches: benches/, sign-off configuration and
pending list: signoff/, documents: doc/ (datasheet.md, review.md,
design_review.rst, failures.md, notes/, plots).

## Results

Figures of the whole sign-off run of 2026-12-21 (.ci/run on a clean clone
of commit 6a3a20e with an empty HOME: `signoff run signoff/kabel_octa.toml`,
every bench at every corner; its report is build/signoff/kabel_octa/report.json).
Its last line: SIGNOFF OPEN (not signed off): every check that failed stands
in signoff/pending, which CI prints. "pending" rows stand there with their
reason and best figure; "-" is a corner the row does not judge.

| row | limit | tt | slow_hot | slow_cold | fast_cold | run | state |
|---|---|---|---|---|---|---|---|
| range_low (row 1) | at most 13.72 GHz | 12.757 | 12.099 | 12.233 | 13.452 | tune | met (the cores before the 200 fF degeneration and bank change) |
| range_high (row 1) | at least 14.28 GHz | 15.281 | 14.452 | 14.662 | 16.121 | tune | met (the cores before the 200 fF degeneration and bank change) |
| band_overlap (row 1) | at least 0 MHz | struck | struck | struck | struck | tune | met in that run by the cores before the 200 fF degeneration and bank change; the present cores' fine ranges, overlaps and gain are lower, and no tune run of them is on record |
| coil_q_low, coil_q_high | 10-12 | 10.82, 10.90 | 10.82, 10.90 | 10.82, 10.90 | 10.82, 10.90 | passive | met |
| mode (row 2) | 1 | 1 | 1 | 1 | 1 | start | met |
| locked | at most 10 ppm | 1.10 (met at tt) | 22.4 (beta 0.053) | no value: no operating point at the oscillator level (band code 3) | no value: none for the trim run | loop | pending |
| settle | at most 10 cycles | 10 (met at tt, at the limit) | 40 | as locked | as locked | loop | pending |
| spur (row 3), spur_stretch | at most -40 (-45) dBc | -39.3 | -43.4 | as locked | as locked | loop | pending |
| dj (row 4), dj_fold4 | at most 0.6 ps | 2.17, 2.19 over four periods | 2.39, 2.40 | as locked | as locked; the whole deck started in lock misses row 4 on the outputs of cores 2 and 3, from the stagger's free delays (a review's scratch run; doc/failures.md, 60) | loop | pending |
| spacing (row 5) | at most 3 deg, 3 sigma | missed by the schematic oscillator under mismatch at tt, untrimmed (a review's scratch run; doc/failures.md, 60): the row needs a design change as well as the drawn, extracted oscillator; its bench is not built | | | | - | pending |
| rj (row 6) | at most 1.0 ps | not built (model) | | | | - | pending |
| lock_time (row 7) | at most 25 us | not built (model, band search) | | | | - | pending |
| power (row 8) | at most 250 mW | 198.7 | - | - | - | loop | met |
| model_agreement, tracking_bandwidth, tracking_wander, range_fault | | not built (model) | | | | - | pending |
| logic_bench | 0 failures | 0 | - | - | - | logic | met |
| logic_setup_slack, logic_hold_slack, logic_drc | at least 0 ns, 0 | not built (flow) | | | | - | pending |
| mode_gain_ratio (stretch) | at least 1.74 | 1.109 | 1.122 | 1.115 | 1.100 | passive | missed (stretch, gates nothing) |
| powerup_clk125 (project, DR-6) | at most 1000 ns | 375.6 | - | - | - | powerup | met |
| mode_loop_gain (project) | at least 0.5 | 1.86 | 0.64 | 2.09 | 2.88 | passive | met |
| core_headroom (project, F4) | at most 0.5 V | 0.302 | 0.146 | 0.318 | 0.423 | start | met |
| preset_err (project, F14) | at most 0.3 MHz | 0.53 | 1.63 | as locked | as locked | loop | pending |
| injection_beta (project, F3) | 0.2-0.3 | 0.200 | 0.053 (pulse 57 ps) | no value | 0.254 (the phase-response run; the bench stopped later) | loop | pending |
| pulse_width (project, F7) | 30-40 ps | 37.3 | 53.9 | 41.3 | no value: the bench's operating point failed (26.9 printed after it) | blk_pulsegen | pending |
| mid_edge (project, F7) | within 1 ps | -2.28 | -3.21 | -1.11 | as above (-2.80 printed) | blk_pulsegen | pending |
| trim_step (project, F17) | at most 0.2 ps | 0.43 | 4.76 | 0.60 | as above (0.41 printed) | blk_pulsegen | pending |
| trim_range_low, trim_range_high (project, F17) | at most -10, at least +10 ps | -12.8, +10.3 | -17.1, +14.3 | -14.7, +11.4 | as above (-10.0, +8.0 printed) | blk_pulsegen | pending |
| skip_once (project, F18) | exactly 1 | 1 | 1 | 1 | as above (1 printed) | blk_pulsegen | pending |

The planted fault coil_q_slip (tests/faults/) fails coil_q_high, as it
must (faults: 1 of 1 passed).

The loop at tt (the run above): presets at the oscillator level band 15,
vtune 0.61990 V; beta 0.200 in the phase-response run (the 8 mA injection
tail, doc/failures.md, 46); the whole deck free-running +1.414 MHz off at
that word, corrected once to word 8401 (code 131); trim 87. The reference's
first edge now crosses on the grid of the edges after it and the bench aims
the pulse train 2 ps late (doc/failures.md, 44). The 40-cycle run of the
whole deck, wired as the product with no aid: output 0's phase against its
final mean -0.33 ps at the first cycle, up to +0.65 ps at the fourth, within
0.3 ps from the tenth (settle 10); the last 30 cycles 1.10 ppm (locked,
met), spur -39.3 dBc, dj 2.17 ps (2.19 over four periods), preset error
0.53 MHz, the sampler's mean sign -1 with its null +4.94 ps (the bench's
trim stand-in; doc/failures.md, 47: with the word's five fractional bits a
held sign barely moves the word in a run), vdd_osc ripple 24.8 mV; power
198.7 mW from the pads. At slow_hot the run reached its end unlocked (22.4
ppm, settle 40, spur -43.4 dBc, dj 2.39 ps) with beta 0.053 from a 57 ps
pulse (F7). The same tt deck run by hand before the CI (15:15-16:17, the
converter offset at 25 mV then) gave the same figures within 0.02 ppm and
0.001 ps of dj.

The state (doc/notes/op.md, section op3; doc/failures.md, 45; signoff/
pending, whole_deck_op): every block is a transistor netlist and each
block's bench runs at the four corners. The whole deck's DC operating point
meets folds of ngspice's gmin stepping at the bias block's vcs branch and at
dividers resting near balance; a start-up feed into vcs and a 12 mV resting
offset in cml2cmos brought scratch sweeps at tt to 9 of 10 points. In this
run the loop stopped at slow_cold at an oscillator-level operating point
(band code 3) and at fast_cold at the trim run's (the pulse generator's
fast_cold operating point, pending).

Cost (DR-10, design review F11): every transient deck runs with xtrtol=7,
KLU and a .save list. The 40-cycle run of the whole deck at tt took 53.2 s
of ngspice a reference cycle in the CI run (29.6 s alone on the machine:
the by-hand run of 2239ce4; this CI shared the cores with a scratch run),
291 MB peak resident. The whole .ci/run took 73.9 minutes of wall time
(4433 s, clean clone of 6a3a20e, empty HOME, 2026-12-21; exit 0, SIGNOFF
OPEN), with one scratch loop run (ngspice, one thread) beside it from
minute 20 to minute 64. The
commits after it change records and comments in osc_array, and take the
logic bench's warm start into one task (no assertion changed; make -C tb
run: 12 passed, 0 failed); no device, no deck, no limit. The
loop bench's limit is 80 minutes.

The last full .ci/run (clean clone of 8d97621, empty HOME, 2026-12-22)
took 5000 s (83 minutes) and ended SIGNOFF FAIL: tune did not finish within
its 60 minutes at slow_cold and one more corner, on a machine also running
the loop bench's presets four at a time at each corner and other runs; the
loop bench at tt ended at its 50-minute limit (signoff/pending, power;
doc/failures.md, 59). The table above is still the run of 6a3a20e. The
presets now run two at a time; no sign-off run has been made since.

## The two commands

    make run     # sets up (builds the measurements) and runs the main job:
                 # the locked run of the whole transistor deck at the typical
                 # corner (signoff sim signoff/kabel_octa.toml loop --corner
                 # tt), then prints its table of results; a failed run says
                 # so, with the path of its log, and make stops with an error
    make test    # the unit tests of the measurements, the logic bench, and
                 # signoff run signoff/kabel_octa.toml

The project needs the sign-off command `signoff` (on the machine's PATH), the
IHP SG13G2 kit under PDK_ROOT, ngspice 45 with its d_cosim and vlnggen,
Verilator, Yosys, g++ and make, and Python 3 with NumPy (and matplotlib for
`make plots`). `.ci/run` installs the packages and runs `make test`.
`signoff run` compares signoff/*.limits.toml with the specification's locked
copies, so the shared project folder (../shared, with lock/) must stand
beside this one; `signoff lock` makes the same comparison alone.

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF
OPEN means that every check that failed stands in signoff/pending with its
reason; those items are not signed off.
