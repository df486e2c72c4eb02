# kabel-octa: the design review's findings, their tests and state

Each finding of the design review of the architecture (DR-1 to DR-13, in the
review's own table) with the test or run in this project that would fail if
the fault came back, and its state. The second review of the plan (cases
R2-1 to R2-3) is in doc/design_review.rst. Figures name their run; "pending"
means the part is not built yet and stands in signoff/pending.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| DR-1 | band search: coarse count windows, irreversible decisions | model lock_us over 490/500/510 MHz x 8 start phases; logic bench case with a wrong first decision | pending: the band search, the DIV125 count with the prescaler's Gray state, and the model are the next logic and model issue (signoff/pending: band_search, model) |
| DR-2 | tracking DAC too coarse: needs a 14-bit word and a sigma-delta | logic bench (tb/kabel_ctrl_tb.sv): sdm_mean, sdm_sweep, sdm_jumps, sdm_shaping (second-order shaping, 38.5 dB a decade); row tracking_wander (model) | sigma-delta built and tested; tracking_wander comes with the model (pending) |
| DR-3 | sampler must decide at the pulse centre, over PVT | blk_pulsegen: mid_err_ps (project row mid_edge); loop bench's pre-run: where the sampler's data crosses against its clock at the predicted locked phase, and null_offset_ps in the run | open: one pulse generator whose mid edge runs with injection off (design review F2), trim[6:0] of -13.1/+10.7 ps at tt; blk_pulsegen mid_err_ps +0.05 ps at tt, -0.56 at slow_hot, +0.96 at slow_cold, no operating point at fast_cold (2026-12-21); null_offset_ps waits for a locked run; the trim's calibration is pending (R2-1) |
| DR-4 | rail crossings: AC-couple taps, level-shift the pulse, state coupling and DC levels | start bench: vbc_fwd_max_v (worst base-collector forward bias of a core device) and headroom_min_v (least voltage across a core's emitter sink) at each corner; headers of every rail-crossing block | measured at each corner (README results) |
| DR-5 | core current must be set, not rectified | start bench: core_current_min_ma, core_current_max_ma over corners and codes (limit of the plan: +-25%); osc_array's emitter sinks from the bias block's vtn | measured (README results) |
| DR-6 | power-up deadlock: the reference path needs bias before the logic runs | bench powerup (por, bias, refbuf, cml2cmos, presc4 from 0 V at tt): clk125_first_ns, the project's row powerup_clk125 | met at tt: por_n rises at 371.7 ns and CLK125's first edge after it at 375.4 ns (powerup, tt, 2026-12-21); the power-on reset releases at all four corners (blk_por, 2026-12-21) |
| DR-7 | reference lost while locked | model case (reference absent 1 us); logic bench case | pending: watchdog and register port on the host clock are the next logic issue |
| DR-8 | temperature drift rails the DAC | tune: fine_min_mhz against step_max_mhz; model ramp_spur_dbc (stretch row) and a relock case | fine range measured at each corner (tune); near_rail, re-acquisition and the model's drift fit pending |
| DR-9 | the locked run does not start in lock | logic bench cases warm_preset and track_entry; loop bench: preset within 0.3 MHz, reference 2 ps late against the predicted locked phase, settle_cycles (row settle); row locked | built; at tt the whole deck starts +1.90 ps from the aimed phase and settles in 7 cycles (sign-off run of 6be35c8); slow_hot's start misses the aim (settle void), the cold corners have no operating point (signoff/pending: settle, whole_deck_op) |
| DR-10 | CI cost of the whole deck | loop bench: s_per_cycle (ngspice seconds per reference cycle of the whole deck); the README records it and the wall time of the full sign-off run; 50 steps an oscillator cycle, with the dj check of that choice in the loop bench's header | built (design review F11); 31.5 s of ngspice a reference cycle and 291 MB at tt (sign-off run of 6be35c8) |
| DR-11 | supply feedthrough invisible with ideal shared sources | the whole deck: vdd_osc on its own pin; every rail through a bond wire (1 nH, 0.2 ohm) onto on-die decap; loop bench ripple_osc_mv | built; ripple_osc_mv 9.8 mV at tt, 6.6 mV at slow_hot (sign-off run of 6be35c8) |
| DR-12 | a measure that finds nothing must not pass | meas unit tests (make -C meas test): flat, truncated, cut, unparsed, NaN and missing-column cases give nan and a non-zero exit; every bench prints nan and exits 1 on a failed run or measure (benches/kabel_bench.py) | tested |
| DR-13 | power budget arithmetic | loop bench: power by block from a current probe in each block's supply (p_*_mw), row power | built (a probe in each block's supply; one pulse generator with a probe on each of its rails); 192.7 mW at tt, the pulse generator 27.1 mW of it (sign-off run of 6be35c8) |

## The review of the first loop (F1-F19)

The review of the first loop, of the revised plan, and of a published figure
held against the passive bench (design review, sections "Review of the first
loop", "Review of the revised plan" and "A published figure held against the
passive bench"). Figures name their run; runs of 2026-12-21 unless dated.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| F1 | no DC operating point with the bias block's reset wired in | the loop bench runs top/kabel_octa.sp as wired (no tie-off of por_n, no rshunt, no .nodeset); the whole deck's operating point at every corner | open: the bias block has no reset input and starts by its own start-up; por_n resets presc4, deser4 (now with its reset port) and the logic only; the loop bench runs top/kabel_octa.sp as wired with no aid. The causes found: folds of ngspice's gmin stepping at latches that flip and at a level loop (doc/failures.md, 41; doc/notes/op.md, op3); repaired: the pulse generator's level loop out, presc4 and deser4 static. The whole deck's operating point (forced codes, scratch sweeps of 2026-12-21): 14/15 at tt, 15/15 at slow_hot, 3/15 at slow_cold, 5/15 at fast_cold; later the same day two more folds (the bias block's vcs branch, dividers resting near balance) met by a 5 kohm start-up feed into vcs and a 12 mV converter offset (doc/failures.md, 45: tt 9 of 10 points); in the sign-off run of 6a3a20e tt and slow_hot ran their 40-cycle runs, slow_cold stopped at an oscillator-level operating point and fast_cold at the trim run's; the cold corners stay open (signoff/pending: whole_deck_op) |
| F2 | the sampler null moves with the corner; two pulse generators | one pulse generator whose mid edge runs with injection off; matched sampler inputs (blk_sampler); trim[6:0]; loop null_offset_ps at every corner | built, not yet measured in the loop: one pulse generator (blocks/pulsegen.sp) whose mid edge runs with injection off; blk_sampler's matched inputs (offset -1.08..+0.54 ps over four corners, doc/notes/buf2.md); null_offset_ps waits for a locked run |
| F3 | beta 0.04-0.06: the pair rested balanced | pulse on a DC level, pair fully steered at rest, larger tail; loop beta at every corner; row settle | open: the pair rests fully steered and a pulse steers it fully the other way (0.76 V differential swing at tt, blk_pulsegen). The architecture asks for a DC level with no AC coupling; the outputs are now coupled through 1 pF onto rest levels held through 3 kohm (pls_n at vbi, pls_p at vbi - 0.4 V), which keeps the full steering and twice the swing, because the DC-coupled form's level loop took the whole deck out of the solver's reach (doc/failures.md, 41). With the injection tail at 8 mA on an Nx=5 pair (doc/failures.md, 46): beta 0.200 at tt, 0.053 at slow_hot (57 ps pulse), 0.254 at fast_cold in the loop bench's phase-response runs of the sign-off run of 6a3a20e, against 0.2-0.3; the row settle met at tt (10 cycles) (signoff/pending: injection_beta) |
| F4 | vbb above vdd_osc at -40 C, 1.14 V; the cores saturate | corner slow_cold; vbb = Vbe + 0.15 V (blk_bias vbb_err); start vbc_fwd_max_v at most 0.5 V at every corner | met in the start bench at four corners: vbc_fwd_max_v 0.26 (tt), 0.09 (slow_hot), 0.31 (slow_cold), 0.40 V (fast_cold) against the project row core_headroom's 0.5 V; blk_bias vbb_err -3.8/-12.1/+13.6/-0.6 mV (start and blk_bias, 2026-12-21) |
| F5 | coil Q 14.3 from a half coil's inductance | rows coil_q_low, coil_q_high (passive); planted fault coil_q_slip must fail coil_q_high | met: coil_q_min 10.82, coil_q_max 10.90 at four corners (passive, 2026-12-21); the planted fault coil_q_slip is in signoff/kabel_octa.toml |
| F6 | coupling ratio and passive gain ratio far from the published design | the stretch row mode_gain_ratio with a coupling sweep | pending: the stretch rows of the flow-and-datasheet issue (signoff/pending: mode_gain_ratio_stretch) |
| F7 | pulse width 26-48 ps and mid edge -2.5/+1.8 ps over corners | blk_pulsegen pulse_width_ps and mid_err_ps at every corner | open: project rows pulse_width and mid_edge: width 37.1 ps (tt), 53.7 (slow_hot), 42.1 (slow_cold), no operating point at fast_cold; mid edge +0.05/-0.56/+0.96 ps (blk_pulsegen, 2026-12-21; signoff/pending) |
| F8 | bias 23 mW, two pulse generators 27 mW | one pulse generator; loop power by block (p_*_mw) | partly: one pulse generator, but 22.8 mW at tt against its 12 mW (signoff/pending: pulsegen_power); bias 6.5 mW of its own at tt (blk_bias); power by block waits for a locked run |
| F9 | a bias device at Vce 1.64 V, avalanche base current | blk_bias vce_max_v and ib_min_ua at every corner | met in blk_bias at four corners: vce_max_v 1.09/1.07/1.29/1.19 V against the model's 1.6 V, every base current positive (ib_min_ua 0.007-0.054) (blk_bias, 2026-12-21) |
| F10 | dividers shown only at 13-15 GHz | blk_div: /28 exact at 12.2, 13.72, 14.28 and 16.3 GHz at every corner | met: /28 exact at 12.2, 13.72, 14.28 and 16.3 GHz at four corners (blk_div, 2026-12-20; doc/notes/div2.md) |
| F11 | the whole deck's cost | xtrtol=7, KLU, .save; presets at the oscillator level; loop s_per_cycle and mem_peak_mb; CI wall time in the README | built: xtrtol=7 in the init lines, KLU and a .save list in every transient deck, presets at the oscillator level (runs side by side) and one short whole-deck run to its first pulse; the 50-against-100-step check in the loop bench's header (F26). Open: the whole deck's step costs 58-77 ms (rusage, tt, 2026-12-22: 9032 equations, 679 PSP MOS at about 12 us an evaluation, 60% of a step), so the loop bench at tt needed about 95-110 minutes under load (doc/failures.md, 59); with the presets two at a time and no other run on the machine it ended in 2702 s of its 50 minutes in the sign-off run of 6be35c8 (31.5 s of ngspice a reference cycle), and signoff/pending, power, stays while it can run past its limit under load; a probe without the DAC, deser4 and a presc4 (diagnosis only) cut the step by 26%; fewer MOS in those blocks is the next issue's cost item |
| F12 | tracking bandwidth 4.5 MHz by the linear estimate | model ftl_bw_mhz; the filter's header | filter repaired: the tracking word has five fractional bits (kabel_track FRAC = 5; logic bench case track_frac); the header's linear estimate (make -C tb bw) is 0.13-0.39 MHz at beta 0.2 and sigma 0.25 ps over the two oscillator gains measured at tt, and 1.7 MHz at sigma 0.1 ps where the varactor is steepest. The model's figure at every corner stays pending (signoff/pending: tracking_bandwidth) |
| F13 | stale records | `make run` prints its table or says that the run failed and where its log is; this file; the datasheet's device counts; headers | repaired: `make run` prints its table or says that the run failed and where its log is; the stale headers named in the review (pulse generator, kabel_track, kabel_ctrl) corrected; this file gives the run behind each state |
| F14 | presets 6.8-9.7 MHz off the whole deck | presets at the run's own step; one short whole-deck run corrects the word; loop preset_err_mhz (project row, 0.3 MHz) | built, not yet measured: presets at the run's step (trap at 50 steps a cycle, xtrtol=7, KLU) and one word correction from the short whole-deck run; project row preset_err (signoff/pending) |
| F15 | pulses into several cores kick the spacing | beta from core 0 alone; loop beta and dj at every corner | built: only core 0 is pulsed; cores 1-3 carry identical idle pairs resting as core 0's does (blocks/osc_array.sp); the loop's beta and dj wait for a locked run |
| F16 | lock declared before the trim's calibration converged | logic bench case from +-10 ps; model lock_us | pending: the logic issue (signoff/pending: replica_trim_calibration, lock_detection) |
| F17 | a 5-bit trim steps 0.65 ps | blk_pulsegen trim_step_max_ps (at most 0.2 ps) over at least +-10 ps; the logic's dead band and the wander row | open: trim[6:0] spans -13.1/+10.7 ps at tt (blk_pulsegen), but its largest step reads 0.29 ps against 0.2 (project row trim_step; signoff/pending); the logic's dead band comes with the calibration |
| F18 | inj_skip gates four pulses | blk_pulsegen skip_dropped = 1 at every corner; the logic's statement of which bit follows and the locked run's skips | built in the pulse generator: skip_dropped 1 at tt, slow_hot and slow_cold (blk_pulsegen; no operating point at fast_cold); the logic's side pending (signoff/pending: inj_skip_logic) |
| F19 | the passive bench cannot tell the modes apart | a unit case of the passive method with the published coils; the stretch row mode_gain_ratio | pending: the stretch rows of the flow-and-datasheet issue (signoff/pending: passive_method) |

## The review of the locked loop (F20-F27)

The review of the locked loop (design review, section "Review of the locked
loop"). Figures name their run; "scratch" runs are signoff sim runs of the
benches named, by hand, on 2026-12-21 and 2026-12-22, with the blocks of this
issue unless said; the sign-off run is the .ci/run named in the README.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| F20 | injection into one core sets a dj floor (11 ps per unit of beta) | the ring alone under ideal staggered pulses (bench ring: dj per output, common and spacing parts per unit of beta); the loop bench's dj per output with its common and spacing parts (kabel_meas djparts, cases in tests/cases/meas) at every corner; rows dj and spur | built: a pair on every core, each pulse at its core's zero-kick instant, T0/8 apart (blk_pulsegen stagger 8.91-8.96 ps at tt); the common part cut in the cores (the emitters' capacitor 400 -> 200 fF and no resistor: doc/failures.md, 49-50): the ring alone 4.6-4.9 -> 0.87-0.90 ps per unit of beta at tt, 0.85-1.46 at the other corners (ring bench). Whole deck at tt (scratch, 2026-12-22): dj 0.45 ps at beta 0.206 (8-unit tails), 0.59 ps at 0.251 (12 units); figures of the sign-off run in the README |
| F21 | the pulse width follows a free CML delay | blk_pulsegen pulse_width, trim and stagger rows at four corners; loop beta at four corners | open: the next issue (the reference-held line); blk_pulsegen at tt: 36.65 ps, stagger error 0.03 ps; slow_cold 42.1 ps; no operating point at slow_hot and fast_cold (signoff/pending). Begun: the delay-locked bias (blocks/dll.sp, bench blk_dll) locks from power-up at the four corners (120-162 ns; a middle stage 35.00-35.78 ps against T0/2 = 35.71 ps at 500 MHz; runs of 2026-12-22), not yet wired into the pulse generator, and short of 510 MHz at slow_hot (signoff/pending, pulse_line_dll) |
| F22 | the whole deck's operating point is luck | an op bench over a grid of codes at every corner (the next issue); here: the locked run's operating point at tt | partly: the locked run's mixed operating point turned the oscillator on between its two solutions; osc_en's preset now holds it on in both (7 of 7 op-only decks at tt), the enable no longer loads vtn (a transmission gate), vbb's tails 18.5 -> 10 mA; the loop bench retries a deck's operating point in other orders of its lines and prints op_tries (doc/failures.md, 54, 56). The op bench and the fixes at the cause stay open (signoff/pending, whole_deck_op, with the first op bench's scratch findings) |
| F23 | settle and beta do not see what they name | the loop bench's start_err_ps (settle is nan unless it lies within 2 +- 0.3 ps), beta from the locked run's own decay, the aim from the whole deck's own timing (the short run is the locked run's deck up to its first pulse), the logic holding injection off in reset so the reference path settles before the first pulse | built: the short run runs the locked run's deck to its first pulse (inj_en low until then): the whole deck's frequency, pulse centre (148.52 ps after the edge at tt against the oscillator level's 149.50), sampler clock and output 0's crossing; the locked phase against the pulse centre is the oscillator level's, carried to the word's residual frequency error (a form that fitted five more pulses found the whole deck's 0.18 ps from it once the frequency's share is out; doc/failures.md, 59). In the sign-off run of 6be35c8: at tt start error +1.90 ps, settle 7 cycles, beta 0.214 from the decay; at slow_hot start error -1.78 ps, settle void |
| F24 | the skip calibration cannot run on the trim as built | blk_pulsegen trim rows; logic bench case from +-10 ps | open: the next issue and the logic issue (signoff/pending: trim_step, replica_trim_calibration) |
| F25 | the pulse's high level under vbi | blk_pulsegen high_vs_vbi_mv at four corners | built: the p side rests 0.35 V under vbi, its coupled excursion: high level -13 mV against vbi at tt (-86 mV before), -19.5 mV at slow_hot (blk_pulsegen, scratch); no figure at the corners without an operating point |
| F26 | step check | the loop bench's header: 50 against 100 steps on the same deck with the reference moved | recorded in the loop bench's header (see there); signoff/pending step_check closed |
| F27 | F20's fix checked with ideal pulses | bench ring | reproduced (ring bench, tt: 4.8 ps per unit of beta, common 3.8, spacing 2.2 with the cores as they were) and used to judge the cores' changes (doc/failures.md, 49-50) |
| D1 | stale tuning figures; rows 4 (fast_cold) and 5 listed as unmeasured | tune; a review's scratch runs (doc/failures.md, 60) | recorded: the present cores' tune figures (sign-off run of 6be35c8); rows 4 and 5 pending as missed |
