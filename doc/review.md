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
| DR-3 | sampler must decide at the pulse centre, over PVT | blk_pulsegen: mid_vs_centre_ps (-0.49 ps at tt after the output followers); loop bench's pre-run: where the sampler's data crosses against its clock at the predicted locked phase, and null_offset_ps in the run | open: the transistor injection locks away from the pulse centre, and the lock phase moves with the corner: with core 3 as data the null is +2.4 ps at tt and -5.2 ps at slow_hot (pre-runs of the sign-off run, 2026-12-20), beyond the replica trim's +-2.6 ps at slow_hot (signoff/pending: sampler_null_corners); the trim's calibration is pending (R2-1) |
| DR-4 | rail crossings: AC-couple taps, level-shift the pulse, state coupling and DC levels | start bench: vbc_fwd_max_v (worst base-collector forward bias of a core device) and headroom_min_v (least voltage across a core's emitter sink) at each corner; headers of every rail-crossing block | measured at each corner (README results) |
| DR-5 | core current must be set, not rectified | start bench: core_current_min_ma, core_current_max_ma over corners and codes (limit of the plan: +-25%); osc_array's emitter sinks from the bias block's vtn | measured (README results) |
| DR-6 | power-up deadlock: the reference path needs bias before the logic runs | bench powerup (por, bias, refbuf, cml2cmos, presc4 from 0 V at tt): clk125_first_ns, the project's row powerup_clk125 | run at tt (README results) |
| DR-7 | reference lost while locked | model case (reference absent 1 us); logic bench case | pending: watchdog and register port on the host clock are the next logic issue |
| DR-8 | temperature drift rails the DAC | tune: fine_min_mhz against step_max_mhz; model ramp_spur_dbc (stretch row) and a relock case | fine range measured at each corner (tune); near_rail, re-acquisition and the model's drift fit pending |
| DR-9 | the locked run does not start in lock | logic bench cases warm_preset and track_entry; loop bench: preset within 0.3 MHz, reference delayed to the predicted locked phase, settle_slope_ppm; row locked | built; the run's figures: README results |
| DR-10 | CI cost of the whole deck | loop bench: s_per_cycle (ngspice seconds per reference cycle of the whole deck); the README records it and the wall time of the full sign-off run; 50 steps an oscillator cycle, with the dj check of that choice in the loop bench's header | measured: the whole deck costs about 40 ms a step; see README |
| DR-11 | supply feedthrough invisible with ideal shared sources | the whole deck: vdd_osc on its own pin; every rail through a bond wire (1 nH, 0.2 ohm) onto on-die decap; loop bench ripple_osc_mv | measured at each corner (README results) |
| DR-12 | a measure that finds nothing must not pass | meas unit tests (make -C meas test): flat, truncated, cut, unparsed, NaN and missing-column cases give nan and a non-zero exit; every bench prints nan and exits 1 on a failed run or measure (benches/kabel_bench.py) | tested |
| DR-13 | power budget arithmetic | loop bench: power by block from a current probe in each block's supply (p_*_mw), row power | measured at tt (README results) |
