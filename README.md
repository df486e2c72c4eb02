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

This is the first closed loop: every block is a first-cut transistor netlist
on the kit, and the logic holds the tracking filter, the sigma-delta and the
warm start. The loop locks on the blocks' behavioural views; the whole
transistor deck does not lock yet (see Results). The band
search, acquisition, lock detection, the register block, the event-driven
model, the drawn oscillator cell and the logic's flow are the next issues;
signoff/pending lists every row, cell and case not met or not built yet.

## Block diagram

```
 ref (50 ohm) -> refbuf -+-> pulsegen (injection) --> injection pair on core 0's bases --+
                         |                                                               |  osc_array: four npn13G2
                         +-> pulsegen (replica, trim) -> mid-pulse edge                  |  cores, emitter sinks,
                         |        -> replica injection stage -> tapbuf -> sampler clock  |  5-bit MIM banks, MOS
                         |                      sampler data <- tapbuf <- core 3 (inv.) -+  varactors; coils: coupled
                         +-> cml2cmos -> presc4 -> CLK125 -> logic                        |  pi models, k_self, k_cross,
 core 0 -> tapbuf -> div4 -> div7 -> cml2cmos -> presc4 -> DIV125, Gray state -> logic  |  k_D, crossover
 sampler -> cml2cmos -> deser4 -> bb[3:0] at CLK125 -> logic                             |
 logic -> band[4:0]; word -> sigma-delta -> dac[7:0] -> rppd string -> vtune ------------+
 eight cores' taps -> 8 x outbuf (AC-coupled) -> eight phases, 15 fF a side
 por -> bias (vcs, vbb, vbi, vtn), reference path, logic reset
```

Blocks: blocks/ (one subcircuit a file, sizes explained beside the devices),
behavioural views: behav/, levels above: top/ (coils.sp, oscillator.sp,
kabel_octa.sp), logic: rtl/ (SystemVerilog) with its bench in tb/,
measurements: meas/ (C++), benches: benches/, sign-off configuration and
pending list: signoff/, documents: doc/ (datasheet.md, review.md,
design_review.rst, failures.md, notes/, plots).

## Results

Figures of the runs of 2026-12-20 (`signoff sim signoff/kabel_octa.toml
BENCH --corner tt`; the whole sign-off, `signoff run`, judges every corner).
"pending" rows stand in signoff/pending with their reason and best figure.

| row | limit | figure at tt | run | state |
|---|---|---|---|---|
| range_low (row 1) | at most 13.72 GHz | 12.914 GHz | tune | met |
| range_high (row 1) | at least 14.28 GHz | 15.486 GHz | tune | met |
| band_overlap (row 1) | at least 0 MHz | 210.7 MHz | tune | met |
| mode (row 2) | 1 | 1 | start | met |
| locked | at most 10 ppm | no locked transistor run yet (4.3 ppm on the behavioural view) | loop | pending |
| spur (row 3) | at most -40 dBc | no locked transistor run yet (-65.3 dBc on the behavioural view) | loop | pending |
| dj (row 4) | at most 0.6 ps | no locked transistor run yet (0.33 ps on the behavioural view) | loop | pending |
| spacing (row 5) | at most 3 deg, 3 sigma | not built (extracted oscillator, mismatch) | - | pending |
| rj (row 6) | at most 1.0 ps | not built (model) | - | pending |
| lock_time (row 7) | at most 25 us | not built (model, band search) | - | pending |
| power (row 8) | at most 250 mW | no locked transistor run yet; the block benches sum to about 219 mW | loop | pending |
| model_agreement | at most 20% | not built (model) | - | pending |
| tracking_bandwidth | at most 1 MHz | not built (model); the linear estimate misses it (rtl/kabel_track.sv) | - | pending |
| tracking_wander | at most 0.6 ps | not built (model) | - | pending |
| range_fault | 1 | not built (band search) | - | pending |
| logic_bench | 0 failures | 0 of 11 cases failed | logic | met |
| logic_setup_slack, logic_hold_slack, logic_drc | at least 0 ns, 0 | not built (flow) | - | pending |
| spur_stretch (stretch) | at most -45 dBc | no locked transistor run yet | loop | pending |
| ramp_spur (stretch) | at most -40 dBc | not built (model) | - | pending |
| mode_gain_ratio (stretch) | at least 1.74 | 1.050 | passive | missed (stretch, gates nothing) |
| dj_fold4 (project, second review case 3) | at most 0.6 ps | no locked transistor run yet (0.34 ps on the behavioural view) | loop | pending |
| powerup_clk125 (project, DR-6) | at most 1000 ns | 385.7 ns | powerup | met |
| mode_loop_gain (project) | at least 0.5 | 2.41 | passive | met |

The state: every block is a transistor netlist and the whole transistor
deck runs (operating point, start, injection, the sampler's clock and data),
but it has no locked run yet: at tt the loop bench's pre-run converged and
found the sampler's null inside the replica trim's range, and the repeat at
the corrected word found no DC operating point (doc/failures.md, 21, 22 and
26). The closed loop locks on the behavioural view (behav/) with the real
logic in d_cosim.

Cost of the whole deck (DR-10): about 40 ms of ngspice a time step (a
0.4 ns transient, tt), so the loop bench runs at 50 steps an oscillator
cycle (its header states the dj check of that choice): a pre-run of 24 ns
took 1084 s at tt, about 90 s a reference cycle; the whole sign-off run on
8 cores took 105 minutes of a 107-minute run of .ci/run (clean clone,
2026-12-20), set by the loop bench at slow_hot, which signoff stopped at its
time limit, then 105 minutes; the limit is now 90 minutes, so that the whole
run keeps a margin inside CI's 120.

## The two commands

    make run     # sets up (builds the measurements) and runs the main job:
                 # the locked run of the whole transistor deck at the typical
                 # corner (signoff sim signoff/kabel_octa.toml loop --corner
                 # tt), then prints its table of results
    make test    # the unit tests of the measurements, the logic bench, and
                 # signoff run signoff/kabel_octa.toml

The project needs the sign-off command `signoff` (on the machine's PATH), the
IHP SG13G2 kit under PDK_ROOT, ngspice 45 with its d_cosim and vlnggen,
Verilator, Yosys, g++ and make, and Python 3 with NumPy (and matplotlib for
`make plots`). `.ci/run` installs the packages and runs `make test`.

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF
OPEN means that every check that failed stands in signoff/pending with its
reason; those items are not signed off.
