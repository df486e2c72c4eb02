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

Figures of the whole sign-off run of 2026-12-22 (.ci/run on a clean clone
of commit 6be35c8 with an empty HOME: `signoff run signoff/kabel_octa.toml`,
every bench at every corner; its report is build/signoff/kabel_octa/report.json).
Its last line: SIGNOFF OPEN (not signed off): every check that failed stands
in signoff/pending, which CI prints. "pending" rows stand there with their
reason and best figure; "-" is a corner the row does not judge.

| row | limit | tt | slow_hot | slow_cold | fast_cold | run | state |
|---|---|---|---|---|---|---|---|
| range_low (row 1) | at most 13.72 GHz | 12.828 | 12.230 | 12.312 | 13.496 | tune | met |
| range_high (row 1) | at least 14.28 GHz | 15.304 | 14.544 | 14.687 | 16.100 | tune | met |
| band_overlap (row 1) | at least 0 MHz | 148.1 | 102.4 | 116.0 | 198.3 | tune | met |
| coil_q_low, coil_q_high | 10-12 | 10.82, 10.90 | 10.82, 10.90 | 10.82, 10.90 | 10.82, 10.90 | passive | met |
| mode (row 2) | 1 | 1 | 1 | 1 | 1 | start | met |
| locked | at most 10 ppm | 0.50 | 9.77 (beta 0.129) | no value: the short whole-deck run found no operating point in eight orders of the deck | as slow_cold | loop | pending |
| settle | at most 10 cycles | 7 | void: start error -1.78 ps | as locked | as locked | loop | pending |
| spur (row 3), spur_stretch | at most -40 (-45) dBc | -47.6 | -43.9 | as locked | as locked | loop | pending |
| dj (row 4), dj_fold4 | at most 0.6 ps | 0.53, 0.53 over four periods | 0.86, 0.87 | as locked | as locked; the whole deck started in lock misses row 4 on the outputs of cores 2 and 3, from the stagger's free delays (a review's scratch run; doc/failures.md, 60) | loop | pending |
| spacing (row 5) | at most 3 deg, 3 sigma | missed by the schematic oscillator under mismatch at tt, untrimmed (a review's scratch run; doc/failures.md, 60): the row needs a design change as well as the drawn, extracted oscillator; its bench is not built | | | | - | pending |
| rj (row 6) | at most 1.0 ps | not built (model) | | | | - | pending |
| lock_time (row 7) | at most 25 us | not built (model, band search) | | | | - | pending |
| power (row 8) | at most 250 mW | 192.7 | - | - | - | loop | met (its pending row stays: see there) |
| model_agreement, tracking_bandwidth, tracking_wander, range_fault | | not built (model) | | | | - | pending |
| logic_bench | 0 failures | 0 | - | - | - | logic | met |
| logic_setup_slack, logic_hold_slack, logic_drc | at least 0 ns, 0 | not built (flow) | | | | - | pending |
| mode_gain_ratio (stretch) | at least 1.74 | 1.107 | 1.118 | 1.113 | 1.099 | passive | missed (stretch, gates nothing) |
| powerup_clk125 (project, DR-6) | at most 1000 ns | 375.6 | - | - | - | powerup | met |
| mode_loop_gain (project) | at least 0.5 | 1.54 | 0.79 | 1.59 | 1.67 | passive | met |
| core_headroom (project, F4) | at most 0.5 V | 0.294 | 0.135 | 0.342 | 0.420 | start | met |
| preset_err (project, F14) | at most 0.3 MHz | 1.45 | 2.24 | as locked | as locked | loop | pending |
| injection_beta (project, F3) | 0.2-0.3 | 0.214 | 0.129 | no value (the phase response's 0.255) | no value (the phase response's 0.318) | loop | pending |
| pulse_width (project, F7) | 30-40 ps | 36.6 | no value: no operating point (pulsegen_op) | 42.3 | as slow_hot | blk_pulsegen | pending |
| mid_edge (project, F7) | within 1 ps | -0.28 | as pulse_width | +1.32 | as pulse_width | blk_pulsegen | pending |
| trim_step (project, F17) | at most 0.2 ps | 0.43 | as pulse_width | 0.66 | as pulse_width | blk_pulsegen | pending |
| trim_range_low, trim_range_high (project, F17) | at most -10, at least +10 ps | -12.9, +10.6 | as pulse_width | -14.9, +11.8 | as pulse_width | blk_pulsegen | pending |
| pulse_stagger (project, F20) | within 1 ps of T0/8 | 0.03 | as pulse_width | 1.13 | as pulse_width | blk_pulsegen | pending |
| pulse_glitch (project) | at most 50 mV | 35.8 | as pulse_width | 44.7 | as pulse_width | blk_pulsegen | pending |
| skip_once (project, F18) | exactly 1 | 1 | as pulse_width | 1 | as pulse_width | blk_pulsegen | pending |

The planted fault coil_q_slip (tests/faults/) fails coil_q_high, as it
must (faults: 1 of 1 passed).

The loop at tt (the run above): presets at the oscillator level band 15,
vtune 0.63075 V; beta 0.252 in the phase-response run, 0.214 from the
locked run's own decay; the whole deck free-running -0.305 MHz off before
its first pulse (found with the deck's lines in their fourth order: op_tries
5), the word corrected once to 8589 (code 134); trim 104. The 41-cycle run
of the whole deck, wired as the product with no aid: start error +1.90 ps
against the 2 ps aimed, settle 7 cycles; the last 30 cycles 0.50 ppm, spur
-47.6 dBc, dj 0.53 ps on output 0 (0.38-0.53 ps over the eight outputs;
common part 0.34 ps, largest spacing part 0.34 ps), preset error 1.45 MHz,
the sampler's mean sign -1 with its null +2.8 ps (the bench's trim
stand-in: signoff/pending, sampler_null_corners), vdd_osc ripple 9.8 mV;
power 192.7 mW from the pads. At slow_hot the run reached its end at 9.77
ppm with beta 0.129 (a 51.4 ps pulse: the free CML delays of design review
F21), settle void (start error -1.78 ps, outside the 2 +- 0.3 ps that makes
settle mean what it names), spur -43.9 dBc, dj 0.86 ps, preset error 2.24
MHz. At slow_cold and fast_cold the short whole-deck run found no operating
point with the deck's lines in any of eight orders (signoff/pending,
whole_deck_op).

Cost (DR-10, design review F11): every transient deck runs with xtrtol=7,
KLU and a .save list. The loop bench at tt took 2702 s of its 50-minute
limit (1061 s of presets, 1630 s of ngspice for the 103.5 ns locked run:
31.5 s a reference cycle, 291 MB peak resident), with no other run on the
machine; under load it has needed more than its limit (doc/failures.md,
59). The last full .ci/run (clean clone of 6be35c8, empty HOME,
2026-12-22) took 2941 s (49.0 minutes) of wall time, exit 0, SIGNOFF OPEN,
with no other run on the machine. The commit after it records this run's
figures in the documents and regenerates doc/tuning_tt.png from its tune
table; no device, deck or limit changed.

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
