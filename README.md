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
(design review F1-F19): every block is a transistor netlist on the kit, and
the logic holds the tracking filter, the sigma-delta and the warm start. The
loop locks on the blocks' behavioural views (behav/, from the first loop).
The whole transistor deck, wired as the product and with no aid, has run its
40-cycle run at tt to the end, injection-pulled but not yet locked within the
10 ppm row (it starts 20 ps off the locked phase and with beta 0.12 is still
settling: see Results); its DC operating point is found at tt and slow_hot
for nearly every code and at the cold corners for few (design review F1,
open). The band search, acquisition, lock detection, the register block, the
event-driven model, the drawn oscillator cell and the logic's flow are the
next issues; signoff/pending lists every row, cell and case not met or not
built yet.

## Block diagram

```
 ref (50 ohm) -> refbuf -+-> pulsegen (one; inj_en, inj_skip retimed, trim[6:0]) -+
                         |     pulse on rest levels -> injection pair on core 0 --+--+  osc_array: four npn13G2
                         |     mid-pulse edge (runs with injection off)             |  cores, emitter sinks,
                         |        -> replica injection stage -> tapbuf -> sampler clock  5-bit MIM banks, MOS
                         |                      sampler data <- tapbuf <- core 3 (inv.)  varactors; idle pairs (the
                         +-> cml2cmos -> presc4 -> CLK125 -> logic (and skip retiming)   same devices) on cores 1-3;
 core 0 -> tapbuf -> div4 -> div7 -> cml2cmos -> presc4 -> DIV125, Gray state -> logic   coils: coupled pi, Q 10-12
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
of commit 2239ce4 with an empty HOME: `signoff run signoff/kabel_octa.toml`,
every bench at every corner; its report is build/signoff/kabel_octa/report.json).
Its last line: SIGNOFF OPEN (not signed off): every check that failed stands
in signoff/pending, which CI prints. "pending" rows stand there with their
reason and best figure; "-" is a corner the row does not judge.

| row | limit | tt | slow_hot | slow_cold | fast_cold | run | state |
|---|---|---|---|---|---|---|---|
| range_low (row 1) | at most 13.72 GHz | 12.732 | 12.067 | 12.208 | 13.425 | tune | met |
| range_high (row 1) | at least 14.28 GHz | 15.234 | 14.410 | 14.615 | 16.071 | tune | met |
| band_overlap (row 1) | at least 0 MHz | 190.4 | 138.5 | 151.9 | 256.3 | tune | met |
| coil_q_low, coil_q_high | 10-12 | 10.82, 10.90 | 10.82, 10.90 | 10.82, 10.90 | 10.82, 10.90 | passive | met |
| mode (row 2) | 1 | 1 | 1 | 1 | 1 | start | met |
| locked | at most 10 ppm | 138.2: the 40-cycle run ran to its end, still settling (below) | no value: no DC operating point for the 40-cycle run | no value: none for the free-running whole deck | no value: none at the first band code | loop | pending |
| settle | at most 10 cycles | 40 (the run's end) | as locked | as locked | as locked | loop | pending |
| spur (row 3), spur_stretch | at most -40 (-45) dBc | -42.3 | as locked | as locked | as locked | loop | pending |
| dj (row 4), dj_fold4 | at most 0.6 ps | 1.83 (output 4, core 0's), 2.05 over four periods | as locked | as locked | as locked | loop | pending |
| spacing (row 5) | at most 3 deg, 3 sigma | not built (extracted oscillator, mismatch) | | | | - | pending |
| rj (row 6) | at most 1.0 ps | not built (model) | | | | - | pending |
| lock_time (row 7) | at most 25 us | not built (model, band search) | | | | - | pending |
| power (row 8) | at most 250 mW | 191.7 | - | - | - | loop | met |
| model_agreement, tracking_bandwidth, tracking_wander, range_fault | | not built (model) | | | | - | pending |
| logic_bench | 0 failures | 0 | - | - | - | logic | met |
| logic_setup_slack, logic_hold_slack, logic_drc | at least 0 ns, 0 | not built (flow) | | | | - | pending |
| mode_gain_ratio (stretch) | at least 1.74 | 1.109 | 1.122 | 1.115 | 1.100 | passive | missed (stretch, gates nothing) |
| powerup_clk125 (project, DR-6) | at most 1000 ns | 375.6 | - | - | - | powerup | met |
| mode_loop_gain (project) | at least 0.5 | 1.86 | 0.64 | 2.10 | 2.90 | passive | met |
| core_headroom (project, F4) | at most 0.5 V | 0.268 | 0.099 | 0.316 | 0.411 | start | met |
| preset_err (project, F14) | at most 0.3 MHz | 0.159 | as locked | as locked | as locked | loop | pending |
| injection_beta (project, F3) | 0.2-0.3 | 0.115 | 0.042 (the phase-response run; the bench stopped later) | 0.116 (as slow_hot) | no value | loop | pending |
| pulse_width (project, F7) | 30-40 ps | 37.3 | 53.9 | 41.3 | no value: the bench's operating point failed (26.9 printed after it) | blk_pulsegen | pending |
| mid_edge (project, F7) | within 1 ps | -2.28 | -3.21 | -1.11 | as above (-2.80 printed) | blk_pulsegen | pending |
| trim_step (project, F17) | at most 0.2 ps | 0.43 | 4.76 | 0.60 | as above (0.41 printed) | blk_pulsegen | pending |
| trim_range_low, trim_range_high (project, F17) | at most -10, at least +10 ps | -12.8, +10.3 | -17.1, +14.3 | -14.7, +11.4 | as above (-10.0, +8.0 printed) | blk_pulsegen | pending |
| skip_once (project, F18) | exactly 1 | 1 | 1 | 1 | as above (1 printed) | blk_pulsegen | pending |

The planted fault coil_q_slip (tests/faults/) fails coil_q_high, as it
must (faults: 1 of 1 passed).

The loop at tt (the run above): presets at the oscillator level band 14,
vtune 0.58931 V; the whole deck free-running +2.598 MHz off at that word,
corrected once to word 7966 (code 124); trim 81 (the sampler's data 4.80 ps
after its clock at code 64); beta 0.115 in the phase-response run. The
40-cycle run of the whole deck, wired as the product with no aid, ran to its
end: its phase error read +8.4 ps at the first pulse and -20.8 ps at the
second, where the bench aims at +2 ps (doc/failures.md, 44), then decayed by
about 0.9 a cycle, crossed zero near cycle 20 and reached +1.8 ps at cycle
30 while the tracking loop was still moving the word (mean sign -0.27). So
the last 30 cycles are not yet locked: 13.99807-13.99812 GHz, 138 ppm; spur
-42.3 dBc, dj 0.56-1.83 ps (the injected core's outputs 0 and 4 the worst),
preset error 0.16 MHz, null offset +1.13 ps, vdd_osc ripple 10.3 mV; power
191.7 mW from the pads (oscillator and buffers on vcc 79.1, vdd_osc 29.8,
pulse generator 20.6, bias 20.7, div4 14.2, div7 9.6, reference buffer 8.0,
sampler 5.1, replica tapbuf 3.9; the CMOS blocks under 1 mW). The same
deck run by hand before the CI (10:29-10:58) gave the same figures within
0.01 ps of dj and 2.2 ppm.

The state (doc/notes/op.md, section op3; signoff/pending, whole_deck_op):
every block is a transistor netlist and each block's bench runs at the four
corners. The DC operating point was traced to folds of ngspice's gmin
stepping at latches that hold a state at DC, at the pulse generator's output
level loop and at bias loops; the level loop is gone, presc4 and deser4 are
static flip-flops with por_n's reset, and the oscillator level leaves out
div7's held count. The operating point is now found at tt and slow_hot for
nearly every code; in this run the loop stopped at slow_hot at the 40-cycle
run's operating point, at slow_cold at the free-running whole deck's, and at
fast_cold at the first band code's. Beta from core 0 alone is 0.115 at tt
against 0.2-0.3 (the row settle needs about 0.17 from a 2 ps start).

Cost (DR-10, design review F11): every transient deck runs with xtrtol=7,
KLU and a .save list. The 40-cycle run of the whole deck at tt (83.55 ns)
took 1238 s of ngspice, 29.6 s a reference cycle, with 291 MB peak resident
for the bench's ngspice runs; its presets took 1305 s, the loop bench 2552 s
in all. The whole .ci/run took 47.2 minutes of wall time (2831 s, clean
clone of 2239ce4, empty HOME, 2026-12-21; exit 0, SIGNOFF OPEN). The commits
after it change comments, a docstring and records only (no device, no
deck, no limit). The
loop bench's limit is 80 minutes.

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
