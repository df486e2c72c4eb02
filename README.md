# kabel-octa

kabel-octa is an octa-phase injection-locked clock multiplier on IHP SG13G2,
product IP for the transmitter of a 1/8-rate 112 Gb/s serial link. It
multiplies a 490-510 MHz reference by 28 and gives eight phases, 45 degrees
apart, at 13.72-14.28 GHz. Its oscillator is a series-resonance ring of four
HBT cores with dual magnetic coupling (after "A 0.1 mm2 35 GHz octa-phase
series-resonance VCO with dual magnetic coupling", sections II and III),
locked by a pulse injected once a reference period, and kept on frequency by
a tracking loop: a bang-bang sampler, a 14-bit tracking word and a
second-order sigma-delta into an 8-bit resistor-string DAC on MOS varactors.

This is the first closed loop with the first loop's review repaired in part
(design review F1-F19): every block is a transistor netlist on the kit, and
the logic holds the tracking filter, the sigma-delta and the warm start. The
loop locks on the blocks' behavioural views (behav/, from the first loop);
the whole transistor deck ran locked at slow_hot (3.0 ppm, spur -46.4 dBc,
dj 1.12 ps on the injected core's outputs) but has no locked run at tt or
the cold corners: its DC operating point is found at some corners and codes
only (see Results). The band search,
acquisition, lock detection, the register block, the event-driven model,
the drawn oscillator cell and the logic's flow are the next issues;
signoff/pending lists every row, cell and case not met or not built yet.

## Block diagram

```
 ref (50 ohm) -> refbuf -+-> pulsegen (one; inj_en, inj_skip retimed, trim[6:0]) -+
                         |     pulse on a DC level -> injection pair on core 0 ---+--+  osc_array: four npn13G2
                         |     mid-pulse edge (runs with injection off)             |  cores, emitter sinks,
                         |        -> replica injection stage -> tapbuf -> sampler clock  5-bit MIM banks, MOS
                         |                      sampler data <- tapbuf <- core 3 (inv.)  varactors; identical idle
                         +-> cml2cmos -> presc4 -> CLK125 -> logic (and skip retiming)   pairs on cores 1-3; coils:
 core 0 -> tapbuf -> div4 -> div7 -> cml2cmos -> presc4 -> DIV125, Gray state -> logic   coupled pi models, Q 10-12
 sampler -> cml2cmos -> deser4 -> bb[3:0] at CLK125 -> logic
 logic -> band[4:0]; word -> sigma-delta -> dac[7:0] -> rppd string -> vtune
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
of commit 5e621cc: `signoff run signoff/kabel_octa.toml`, every bench at
every corner; its report is build/signoff/kabel_octa/report.json; an
earlier run on 96df9ac gave the same figures but the loop's). Its last
line: SIGNOFF OPEN (not signed off): every check that failed stands in
signoff/pending, which CI prints. "pending" rows stand there with their
reason and best figure; "-" is a corner the row does not judge.

| row | limit | tt | slow_hot | slow_cold | fast_cold | run | state |
|---|---|---|---|---|---|---|---|
| range_low (row 1) | at most 13.72 GHz | 12.757 | 12.088 | 12.231 | 13.453 | tune | met |
| range_high (row 1) | at least 14.28 GHz | 15.274 | 14.444 | 14.651 | 16.118 | tune | met |
| band_overlap (row 1) | at least 0 MHz | 191.2 | 139.0 | 152.6 | 257.4 | tune | met |
| coil_q_low, coil_q_high | 10-12 | 10.82, 10.90 | 10.82, 10.90 | 10.82, 10.90 | 10.82, 10.90 | passive | met |
| mode (row 2) | 1 | 1 | 1 | 1 | 1 | start | met |
| locked | at most 10 ppm | no value: no DC operating point in the presets | no value: the 40-cycle run ended, its measure stopped at a bench bug (below) | as tt | as tt | loop | pending |
| settle | at most 10 cycles | no value (as locked) | as tt | as tt | as tt | loop | pending |
| spur (row 3), spur_stretch | at most -40 (-45) dBc | no value (as locked) | as tt | as tt | as tt | loop | pending |
| dj (row 4), dj_fold4 | at most 0.6 ps | no value (as locked) | as tt | as tt | as tt | loop | pending |
| spacing (row 5) | at most 3 deg, 3 sigma | not built (extracted oscillator, mismatch) | | | | - | pending |
| rj (row 6) | at most 1.0 ps | not built (model) | | | | - | pending |
| lock_time (row 7) | at most 25 us | not built (model, band search) | | | | - | pending |
| power (row 8) | at most 250 mW | no value (as locked); the block benches sum to about 202 mW | - | - | - | loop | pending |
| model_agreement, tracking_bandwidth, tracking_wander, range_fault | | not built (model) | | | | - | pending |
| logic_bench | 0 failures | 0 | - | - | - | logic | met |
| logic_setup_slack, logic_hold_slack, logic_drc | at least 0 ns, 0 | not built (flow) | | | | - | pending |
| mode_gain_ratio (stretch) | at least 1.74 | 1.109 | 1.122 | 1.115 | 1.100 | passive | missed (stretch, gates nothing) |
| powerup_clk125 (project, DR-6) | at most 1000 ns | 375.5 | - | - | - | powerup | met |
| mode_loop_gain (project) | at least 0.5 | 1.86 | 0.64 | 2.10 | 2.90 | passive | met |
| core_headroom (project, F4) | at most 0.5 V | 0.264 | 0.097 | 0.313 | 0.404 | start | met |
| preset_err (project, F14) | at most 0.3 MHz | no value (as locked) | as tt | as tt | as tt | loop | pending |
| injection_beta (project, F3) | 0.2-0.3 | no value in the loop (0.077 in blk_inject, by hand) | 0.018 in the loop's presets | no value | no value | loop | pending |
| pulse_width (project, F7) | 30-40 ps | 37.1 | 53.7 | 42.1 | no value: the bench's operating point failed (27.0 printed after it) | blk_pulsegen | pending |
| mid_edge (project, F7) | within 1 ps | +0.05 | -0.56 | +0.96 | as above (-0.75 printed) | blk_pulsegen | pending |
| trim_step (project, F17) | at most 0.2 ps | 0.29 | 4.61 | 0.30 | as above (0.31 printed) | blk_pulsegen | pending |
| trim_range_low, trim_range_high (project, F17) | at most -10, at least +10 ps | -13.1, +10.7 | -17.6, +14.9 | -15.1, +11.9 | as above (-10.3, +8.3 printed) | blk_pulsegen | pending |
| skip_once (project, F18) | exactly 1 | 1 | 1 | 1 | as above (1 printed) | blk_pulsegen | pending |

The planted fault coil_q_slip (tests/faults/) fails coil_q_high, as it
must (faults: 1 of 1 passed).

The state: every block is a transistor netlist and each block's bench runs
at the four corners. The DC operating point of the oscillator-level deck
(the presets) and of the whole deck is found at some corners and codes only
(doc/failures.md, 35; doc/notes/op.md; signoff/pending, whole_deck_op): in
the sign-off run the loop bench stopped at tt in the preset's secant (vtune
0.649 V), and at slow_cold and fast_cold at the first bank code. At
slow_hot the whole transistor deck, as the product wires it and with no
aid, ran its 40-cycle run to the end: presets band 5, the whole deck 0.557
MHz below 28 x fref at the preset word before the correction, trim at its
end (code 127: the sampler's null sits 28.5 ps after its clock at code 64,
beyond the trim's range); the outputs locked in frequency (pairwise
differences of the outputs at 13.999956 GHz, 3.1 ppm off 28 x fref over the
last 30 cycles), but the bench's measure stopped at a bug of its own (it
took each output as one difference vector where kabel_meas reads P and N:
doc/failures.md, 40), fixed after the run, so the sign-off run's rows have
no value there. The same run deck, rerun by hand with the outputs written
single-ended and read by the fixed bench's measure (ngspice 1560 s,
2026-12-21, not a sign-off run): locked 3.04 ppm, spur -46.4 dBc, dj 1.12
ps (outputs 0 and 4, core 0's, the injected core; 0.11-0.22 ps on the
others), dj over four periods 1.13 ps, settle 6 cycles, preset error 0.63
MHz, sampler sign +1 in every cycle with its null 12.3 ps before its clock
(trim at its end), power from the pads 161.4 mW (pulse generator 19.5,
oscillator 24.7 from vdd_osc, buffers and taps on vcc 66.7, bias 16.5). Power from the pads in that run at slow_hot: 161.5 mW (vcc
124.2, vdd_osc 24.7, vdd 12.6 mW; the power row is judged at tt only).

Cost (DR-10, design review F11): every transient deck runs with xtrtol=7,
KLU and a .save list. The 40-cycle run of the whole deck at slow_hot (83.2
ns, 59003 accepted steps) took 1418 s of ngspice, 24 ms a step, 34 s a
reference cycle, with 95 MB resident at mid-run (ps), in the sign-off run
of 2026-12-21; its presets took 1600 s. Bench times in that run on 8 cores
(from its run folders' file times): tune 12-17 minutes a corner, start 2-3,
passive under one, powerup 5 (tt), blk_pulsegen 5-8, the loop bench 1-17
minutes where it stopped at an operating point and 51 minutes at slow_hot.
The whole .ci/run took 58.6 minutes of wall time (3518 s, clean clone of
5e621cc, empty HOME, 2026-12-21; exit 0, SIGNOFF OPEN). The commits after it
(the loop bench's measure fix, doc/failures.md, 40, and records) have not
been through CI. The loop bench's limit is 80 minutes.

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
