# kabel-octa: design failures

Each failure met while building the first closed loop, as symptom, cause and
fix, with the run that showed it (all runs of 2026-12-20, typical corner
unless a corner is named). Each block's full record is in its notes,
doc/notes/NAME.md; here is the short form.

## Oscillator (osc_array, coils)

1. **Mode competition.** Symptom: in a mode-forced AC analysis of the coupled
   coils driven by ideal transconductors, the leading (+45 degree) pattern had
   5-10% more transimpedance than the wanted lagging one at every coupling
   and collector capacitance tried. Cause: with transconductor cores the base
   resonance's gain (Q/x) and the magnetic coupling's jwM cancel, so the two
   patterns are alike, and the HBT's delay favours the leading one. Fix: a
   resistor and capacitor between the two emitters of each core (differential
   degeneration, bypassed at 14 GHz) gives the pair a phase lead; the passive
   bench's mode-forced loop gain is now 2.73 for the wanted pattern at 14.5
   GHz and 0.29 at most for the others (passive, tt).
2. **Core current rectified (DR-5).** Symptom: with a resistor under each
   emitter the supply current doubled when oscillating (36 to 77 mA) and the
   collectors swung 3.3 Vppd into saturation (exploration run). Cause: the
   emitter node follows the base swing, so the mean current follows the
   amplitude. Fix: an nMOS sink under each emitter from the bias block's vtn,
   with the degeneration between the emitters, which carries no DC.
3. **No start at the slow corner's low end.** Symptom: bank code 31 at
   slow_hot reached 5 mVpp in 5 ns at 3 mA a side (blk_osc, slow_hot). Fix:
   4 mA a side (Nx=8, 0.5 mA a unit).
4. **Injection into the collectors too weak.** Symptom: the injection pair on
   core 0's collectors, 2 mA and then 0.4 mA, did not hold 0.3-0.45 MHz of
   offset: the phase kept slipping (blk_osc_b). Cause: the collector is the
   low-impedance side of the series resonance. Fix: the pair's collectors on
   core 0's bases, the high-impedance side.
5. **Core 0 biased apart.** Symptom: the injection pair's DC current flows
   through core 0's base coil and feed only. Fix: identical idle pairs (same
   tail, bases at vbi) on cores 1-3, so every core carries the same DC.
6. **Emitter sinks starved.** Symptom: 1.6 mA of pair current through the 55
   ohm centre-tap feed dropped 88 mV, and the sinks ran at 3.25 mA instead of
   4 mA (found in the bias block's design, doc/notes/bias2.md). Fix: 15 ohm
   feed.
7. **vtune loaded.** Symptom: 4 x 220 fF on the varactors' feed would have
   moved the DAC's 2 MHz output pole near 0.7 MHz (doc/notes/cmos.md). Fix:
   50 fF, still an AC ground at 14 GHz.

## Loop and benches

8. **Tracking pushed the wrong way.** Symptom: the first closed loop on the
   behavioural view read +1 from the sampler every time and missed the locked
   row, 26.3 ppm (loop, behavioural view, tt). Cause: the tracking polarity
   was a placeholder (+1). Fix: POL = -1, derived in rtl/kabel_track.sv's
   header from the sampler's data polarity and the varactor's direction; the
   same run then read 4.92 ppm.
9. **d_cosim drives nothing at the operating point** (ngspice 45, Verilator
   and Icarus alike): the logic's outputs read 0 until 129 ps into the
   transient (doc/notes/rtl.md). Fix in the deck: for its first nanosecond
   the deck ORs the stored codes into the logic's outputs, which by then show
   the same codes.
10. **The DAC's output pole would average the wrong code.** Symptom: with the
    sigma-delta held in reset until the reset synchroniser released (two
    CLK125 edges), the DAC would output the stored word's truncated code for
    about 20 ns, a quarter of its 80 ns output time constant. Fix: with warm,
    the sigma-delta runs on the stored word from the first clk edge.
11. **The first reference edges mistimed.** Symptom: a reference resting at
    one level leaves the refbuf's 2.5 ns input coupling 0.2 V off its steady
    level, so its first edges cross up to half an edge (about 33 ps) early.
    Fix: the loop bench's reference rests at its mean and starts with a half
    edge, so the couplings start at their steady level.
12. **The whole deck's operating point did not converge** with the transistor
    bias block loaded by every CML tail (bisection by views). Fix: see the
    bias block's record (doc/notes/deckop.md).
13. **Behavioural oscillator.** Symptom: a behavioural view with
    transconductor cores on the coils oscillated at 118, 55 and 45 GHz, or
    in the leading mode. Fix: a phase-domain view (an I/Q oscillator whose
    phase injection pulls toward the locked phase).
14. **ngspice 45 crashed** (bus error) after seven repeated transients in one
    session (tune bench). Fix: one session per bank code.
15. **Bench cost.** The DAC's 250 devices took 60% of the tune bench's time
    while holding a DC level. Fix: tune and start take the DAC's end voltages
    from its DC run at the corner.
16. **Loop-gain bench miswired.** Symptom: the wanted pattern's loop gain fell
    to 0.27-0.42 when the injection pair moved to the bases. Cause: the base
    coils' centre taps were left unconnected to the replica array's feed, so
    the coils floated at DC. Fix: the bench's wiring.

17. **The injection pair pulled the ring.** Symptom: with the transistor
    pulse generator in place, the free-running ring ran 97 MHz below the
    same deck with the pair's bases shorted to vbi at 14 GHz (whole deck,
    injection idle, tt). Cause: the pair's Cbc carries core 0's base swing
    onto its own bases, which the pulse generator drove through its 370 ohm
    load and 1 pF coupling; the pair turns that base voltage into collector
    current into the tank, an added capacitance of core 0 alone. Fix, in two
    steps: emitter followers at the pulse generator's outputs (-37 MHz
    left), then a 6 fF cross capacitor from each collector to the other
    base, which cancels the differential feedback (+2.2 MHz left), with 6 fF
    copies on the idle pairs so every core sees the same capacitance. Swept
    at tt: -37 MHz at 0 fF, +2.2 MHz at 6 fF, +42 MHz at 12 fF.

18. **The pre-run's operating point failed** with the transistor reference
    path in place (loop, tt): the start asymmetry was an .ic of 30 mV on
    core 0's base-coil end, and the base coil is a short at DC, so the
    forced node fought the coil's few ohms and the bias follower went out
    of range (NaN in a device's self-heating). Fix: the start is a 20 ps
    current of 1 mA into that coil end, applied after the operating point.
19. **Bench cost (DR-10).** At 200 steps an oscillator cycle the whole deck
    costs about 40 ms a step, 2.6 hours for the 40-cycle run. Fix: 50 steps
    a cycle, which moved dj by 0.02 ps on the behavioural view (loop
    bench's header).

20. **A second transient in one session failed** at its first time step
    (tune, bank code 30 at the DAC's high end, tt), where the same
    transient in a fresh session runs. Fix: the tune bench runs one
    transient a session.
21. **No operating point with the transistor bias block** in the whole deck
    (doc/notes/deckop.md): every route ngspice takes to the operating point
    starts with por_n low, the bias block in reset; por_n then rises in one
    jump (the power-on reset's hysteresis), and the bias loop must leave its
    hard reset in one Newton solve, which diverges with all the blocks on
    it. With por_n high the deck has one operating point. Tried and failed:
    .nodeset of every node from a seed deck; a B-source that shows the bias
    block vdd at the operating point and por_n after 1 ps. Fix in the loop
    bench: its copy of the whole multiplier ties the bias block's por_n
    input to vdd (por_n is 1.1996 V there in a locked run); the power-up
    bench runs the reset into the bias block (DR-6). Open: a bias block
    whose reset is close to its running state, so that the product's own
    deck converges (signoff/pending, bias_reset_op).

22. **The start bench's operating point failed at fast_cold** (bank code 0,
    bias block with por_n on vdd) by every route ngspice has. Fix: every
    bench deck carries .options rshunt=1e10 (10 Gohm from each node to
    ground, 100 pA a volt); with it the same deck converged by dynamic gmin
    stepping, as it did with a .nodeset of the four bias outputs.

23. **The sampler's null 6.7 ps off the locked phase.** Symptom: the
    transistor injection locks core 2's fall 8.6 ps before the injection
    pulse's centre (beta 0.055), not on it as the plan's picture of a
    current pulse at the base-voltage peak has it; with the paths' delays,
    core 2's data would cross 6.7 ps before the sampler's clock, beyond the
    replica trim's +-2.6 ps (loop bench's pre-run, tt). Fix: the sampler
    takes core 3 (inverted), 45 degrees later, whose crossing falls 2.2 ps
    after the clock, inside the trim's range; core 2's tap buffer now drives
    a dummy load.
24. **A reference edge read from noise.** Symptom: the pre-run found no
    injection pulse after the first reference edge (loop, tt). Cause: at
    rest the reference's difference is zero, and its numerical noise
    crossed zero just before the first edge, so every edge was taken one
    place early. Fix: an edge is the last zero crossing before the
    difference rises through +0.1 V.
25. **A short repeat of the pre-run misread the frequency.** Symptom: the
    frequency between pulses of a three-edge pre-run read -3.5 MHz where the
    ten-edge pre-run read -6.8 MHz from the same run (the kick's phase
    changes the oscillator's frequency over the next period). Fix: a repeat
    at a corrected word runs only the free-running part, and adds the
    difference between the free-running and between-pulse frequencies that
    the full pre-run measured (-1.1 MHz at tt).

26. **The operating point failed again at a corrected word.** Symptom: in
    the whole sign-off run (clean clone, 2026-12-20) the tt pre-run at the
    preset word converged and read the sampler's null 2.4 ps after its
    clock (with core 3 as data), but the repeat at the word one DAC code
    away found no operating point; the fast_cold pre-run failed at its first
    word. The shunt and the .nodeset of 22 only moved the failures. Open:
    the bias block's loop at the cause (signoff/pending, bias_reset_op);
    the next step in the bench is to retry a whole-deck run that finds no
    operating point with other numerical aids on the same circuit (no
    shunt, a 1 Gohm shunt, gmin 1e-11). A trial copy of the bench with
    those retries (run by hand, not in this commit, 2026-12-20) reached the
    tt repeat's operating point with the 1 Gohm shunt and set the word to
    +0.08 MHz, and the 40-cycle run's operating point only with the fourth
    (gmin 1e-11); it found none of the four at fast_cold. Its preset and
    pre-runs took 39 minutes at tt, so with a 40-cycle run of about an hour
    (84 ns at the pre-run's 45 s a nanosecond)
    it would likely not end within the 90 minutes the sign-off run gives
    the bench. The bench therefore keeps failing plainly until the bias
    loop converges at the cause. Until then the
    transistor loop has no locked run.

## The first loop's review repairs (runs of 2026-12-20 and 2026-12-21)

27. **Coil Q read 14.3, not 10-12** (design review, F5). Cause: each coil's
    series resistance was set from a half coil's self inductance, so the
    differential Q came out qc(1 + k_half). Fix: top/coils.sp takes the
    series R from the differential inductance (rch = w lc / 2qc, rbh =
    w lb / 2qb); the passive bench now drives each coil alone and reads
    coil_q_min 10.82, coil_q_max 10.90 (passive, tt, 2026-12-20). The
    planted fault coil_q_slip (tests/faults/) puts the slip back and must
    fail coil_q_high.
28. **The time step moves the oscillator** (the mechanism of F14). Symptom:
    trap at 50 steps an oscillator cycle reads the free-running oscillator
    13.7 MHz below 100 steps and 17.6 MHz below 200 (tune bench's deck, bank
    code 0, vtune low, tt: 14.8715 / 14.8852 / 14.8891 GHz). Cause: trap's
    phase error at a coarse step. Fix: the loop bench takes its presets at
    its own step, method and options, and corrects the word once from a
    short free-running run of the whole deck; preset_err_mhz shows what is
    left.
29. **Balanced CML states made mid-rail CMOS.** Symptom: in the whole deck's
    operating point (no reference edge yet) the reference buffer, the
    dividers and the sampler sat balanced, so the cml2cmos outputs sat near
    vdd/2 and the prescalers' flip-flops had no clean state (a metastable
    DC point; chatter with no reference). Fix: refbuf's first stage rests
    20 mV to one side (XRoff, 200 ohm), and cml2cmos's input divider rests
    8 mV to one side (XR2p), so each rests low. 15 mV in cml2cmos broke its
    200 mVppd case at slow_cold; 8 mV passes (blk_cml2cmos, slow_cold).
30. **The whole deck had no operating point at slow_cold** (the new corner).
    Symptom: every route ngspice has failed (NaN in a device's
    self-heating), while tt, slow_hot and fast_cold converged with no aid.
    With the bias block replaced by ideal sources the deck converged in
    plain Newton: the bias block's numerics are the cause; the bias block
    alone needed true gmin stepping there. (Scratch tool of the operating
    point, 2026-12-21.) Fix: see the bias block's notes (doc/notes/bias3.md).
31. **The power-on reset never released at slow_cold.** Symptom: blk_por
    showed no rising edge of por_n at slow_cold, and the whole deck's
    operating point had por_n at 0 (with ideal bias). Cause: the detector's
    threshold (a 1/1 um nMOS against a divider at 0.35 of the rail) rises
    above the rail's share at ss and -40 C. Fix: see doc/notes/por2.md.
32. **The cores ran 60-70% hot on the real bias.** Symptom: the core's
    redesign (two Nx=8 a side, 10 sink units) met its start and headroom
    targets on ideal bias, but on the bias block the tt core current read
    8.5-11.2 mA against 5.3-6.6 mA and vbc reached 0.67 V. Cause: the sinks
    run in triode at 0.16-0.19 V of drain, while the bias block held its
    vtn reference's drain at 0.10 V, so the mirror set a larger current.
    Fix: the reference's drain at 0.175 V (doc/notes/bias3.md).
33. **An R-2R DAC in place of the string.** A helper's segmented R-2R met
    its DNL and pole targets with fewer devices, but the specification
    names an rppd resistor string with a switch tree; it was reverted, and
    the string DAC was repaired instead (doc/notes/cmos2.md section 2,
    doc/notes/dac3.md). Symptom of the string at slow_cold before the
    repair: dnl_max 1.92 LSB at code 127, pole 1.09 MHz (blk_dac,
    slow_cold, 2026-12-20).

34. **The loop bench's frequency read off by a cycle count.** Symptom: the
    preset's band bisection read 13.6-14.0 GHz for codes 0-15 at tt, not
    monotonic, and the phase-response run found the oscillator at 15.16 GHz
    where the preset had put 14.000 GHz (a trial of the bench on a scratch
    copy, 2026-12-21). Cause: the line fit of the crossings counted cycles
    by the target period; 8% off, a cycle was miscounted every 13 periods,
    and the fit returned nearly the guess. Fix: cycles are counted by the
    crossings' own median spacing.
35. **The whole deck's operating point depends on the codes.** Symptom: at
    tt the whole deck (forced logic, reference at rest) converged at band
    17, DAC code 128 and failed at band 14 with the same DAC code and trim
    (every ngspice route; singular matrix at a bank switch node of core 0,
    then node voltages of 1e60 V); with self-heating off in every npn13G2
    it still failed (scratch runs of the operating point, 2026-12-21). The
    deck sits at the edge of Newton's reach. The oscillator-level deck of
    the loop bench's presets fails alike at some vtune points (0.500 and
    0.583 V at tt failed, 0.600 converged, in two runs of the loop bench at
    tt), and in the sign-off run of 2026-12-21 at tt (secant step at
    vtune 0.649 V), slow_cold and fast_cold. Tried on the failing decks
    (diagnosis only, not in a bench): the default sparse solver in place of
    KLU, and ngspice's transient operating point with supply ramps (optran
    0 0 0 5p 2n 1n, 0 0 0 20p 10n 5n, 1 1 1 10p 3n 2n): all failed. What
    was found (doc/notes/op.md): no single block is the cause; the
    oscillator and the 2.5 V blocks solve in plain Newton, and adding any
    one 1.2 V block breaks it; presc4's and deser4's dynamic nodes had no DC
    path (keepers added: the deck then converged at tt and slow_hot and
    still failed at slow_cold and fast_cold). On the oscillator-level deck
    that failed at tt in the sign-off run (scratch copies, 2026-12-21,
    diagnosis only): with the bias block held by ideal sources it still
    failed, with the reference's cml2cmos replaced by a source it still
    failed, with both replaced it converged, and with only the pulse
    generator replaced by its rest levels (real bias, real cml2cmos) it
    converged: the pulse generator (199 transistors, a level loop on its
    output sinks, a 7-bit current DAC steered by npn switches, CMOS flops)
    is the block whose presence, with any one of the two 1.2 V blocks,
    takes the deck out of Newton's reach; its own bench also fails its
    operating point at fast_cold (38). Open (signoff/pending,
    whole_deck_op).

36. **Beta far below 0.2 from core 0 alone** (design review F3). Symptom:
    with the pulse on a DC level and the new single pulse generator, beta
    read 0.032 at tt (blk_inject), and 0.077 once the pulse reached full
    swing (-0.52 to +0.28 V at the pair's bases, 37 ps wide). Cause of the
    first figure: the gate was fed by the interpolators' slow edges and
    never switched fully (+0.04 V peak). Fix: a line buffer after each
    interpolator and 0.4 mA gates into 0.5 kohm (doc/notes/inject.md,
    pgout). Left: with full steering the charge a pulse moves is set by
    the pair's 3.2 mA tail; beta grows about in proportion, so 0.2 needs
    about 2.6 times the tail, on core 0 and on the three idle pairs alike
    (about 25 mW more). Open (signoff/pending, injection_beta).
37. **The pulse width follows the gate delay over corners** (F7). Symptom:
    37.1 ps at tt, 53.7 at slow_hot, 42.1 at slow_cold (blk_pulsegen). Cause:
    a CML stage's delay spreads 1.8 times between fast_cold and slow_hot,
    and the width is a fixed number of stages. Open: a line whose delay is
    held by the reference (a delay-locked line) would hold 30-40 ps.
38. **The pulse generator had no operating point at fast_cold** (the
    temperature limiting function received NaN, then every stepping
    failed); tt models at -40 C fail alike, ff models at 27 C converge.
    Open (signoff/pending, pulsegen_fast_cold_op).

39. **The loop bench read the trim's bit weights wrong.** Symptom: at
    slow_hot the trim run gave bit weights of -11.1, -10.3, -9.5, -7.9,
    -5.0, -0.1 and +10.5 ps (sign-off run, 2026-12-21). Cause: each code
    was read a quarter period after it was set, while the trim's current
    DAC (l = 2 um units, 1 pF on their gate line) settles over a few
    nanoseconds, so each reading leaned toward the code before it. Fix:
    each code is held four periods and read on the last edge; at slow_hot
    the weights then read 0.30, 0.68, 1.52, 3.16, 6.03, 10.54 and 17.62 ps
    (the trim run alone, by hand, 2026-12-21). The sum of the bits (39.9
    ps) against the range from code 0 to 127 (32.7 ps) shows the trim is
    not linear; the choice by bit weights can miss by a few ps.

40. **The loop bench measured pairs of outputs, not phases.** Symptom: in
    the sign-off run of 2026-12-21 (clean clone of 5e621cc) the 40-cycle run
    at slow_hot ran to its end, and the measure stopped at phase 4 with an
    irregular edge train. Cause: the rewritten bench wrote each output as
    one difference vector, while kabel_meas takes a phase as two vectors
    (--sig P,N), so its "phase k" was output 2k against output 2k+1, and
    "phase 4" the pulse against the sampler's data. Fix: the outputs are
    written single-ended, P and N, as kabel_meas reads them; checked on a
    synthetic wave file and on the same slow_hot run deck rerun by hand
    with that write-out, read by the fixed measure (figures in the README,
    Results); the loop bench has not run through signoff since.
    What the run showed, as read: the differences of outputs 0-7 pairwise
    at 13.999956 GHz, 3.1 ppm off 28 x fref over the last 30 cycles, so the
    deck was frequency-locked at slow_hot; their spur and dj figures are of
    those differences, not of phases, and are not quoted as results.

41. **The operating point's stepping met folds: latches that flip, a level
    loop, bias branches** (design review F1; runs of 2026-12-21, 08:15-10:05,
    doc/notes/op.md, section op3). Symptom: as in 35, the whole deck and the
    oscillator-level deck converged at some codes and not at others, and a
    change anywhere flipped the result. Cause, found by watching ngspice's
    dynamic gmin stepping (its debug print of each step) and solving the
    deck at the shunt just above the step where it stopped and at twice that
    (diagnosis only): the stepping stops at a fold, where the branch it
    follows ends. At each fold one of these moved: a latch that holds a
    state at DC and flips as the clocks come up along the path (presc4's and
    deser4's keeper latches, the pulse generator's retiming flops, div7's
    count), the pulse generator's output level loop, or a bias loop with a
    second branch under the stepping's shunts (vcs and vtn at slow_cold and
    tt, vbb at fast_cold). Fixes: the pulse generator's outputs are coupled
    through 1 pF onto rest levels set by resistors (no loop); presc4 and
    deser4 are static flip-flops with every node driven in both clock
    phases, deser4 with the reset from por_n that the architecture gives it
    (52 and 178 MOS; errors 0 at four corners, blk_presc4 and blk_deser4,
    2026-12-21); the loop bench's oscillator level leaves out div7, which
    loads only div4's outputs, with its input capacitance in its place.
    Result (scratch sweeps of the operating point, forced codes): whole deck
    14/15 at tt, 15/15 at slow_hot, 3/15 at slow_cold, 5/15 at fast_cold
    (bands 0/8/15/24/31 by DAC codes 0/128/255); oscillator level 54/54 at
    tt and 48/54 at slow_hot (bands 7-16 by vtune 0.45-0.85 V). Tried and
    not kept (each made the sweeps worse, or moved the fold): a clear of the
    retiming flops by inj_skip low (two forms), the vcs amplifier's tail as
    a resistor, 7 kohm amplifier loads, a follower on vtn fed from vcc.
    Open (signoff/pending, whole_deck_op): the cold corners, where the bias
    block's vbb and vtn loops and the dividers' held count remain.

42. **The sampler's clock crossed zero before the reference edges.**
    Symptom: in the sign-off run of f43d0f8 (CI, 2026-12-21) the loop bench
    at tt stopped in its phase-response run: "the sampler's clock rises
    within half a reference period after only 1 of 11 reference edges". The
    clock (the fifth tapbuf's output) rose between 0.04 ns before and 0.06
    ns after each reference edge, not about 0.1 ns after it, and crossed zero many times
    before the first edge. Cause: the fifth tapbuf carries the replica
    stage's 500 MHz square through outbuf's two input couplings (0.5 ns and
    1.1 ns), so each 1 ns half drooped to the buffer's balanced rest, and
    the clock crossed zero where the droop met the offsets, not where mid
    switched; with mid's outputs now coupled onto one rest level the rest
    is balanced. Fix: the tapbuf's bias resistors five times larger (50
    kohm and 25 kohm: 2.5 ns and 5.4 ns), in all five instances so the cores
    still load alike; at 14 GHz nothing changes (blk_tapbuf at tt: 0.275 V
    a side). The oscillator level's operating point at tt with it: 54 of 54
    points (scratch sweep, 2026-12-21).

43. **The locked run had no operating point with vtune's .ic.** Symptom: in
    a loop bench run at tt by hand (signoff sim, 2026-12-21, 09:58-10:25, the
    blocks of failure 42) the presets, the phase response (beta 0.117), the
    trim (code 81) and the free-running whole deck (+2.598 MHz) ran, and the
    40-cycle run stopped at its operating point (gmin stepping failed, then
    every other route). Cause, by trying the run's deck as a two-step
    transient (diagnosis): with `.ic v(vtune)` at its value or 1-5 mV either
    side the operating point failed every time; with no .ic it converged;
    with vtune held by a source through 10 ohm it failed; with the same
    source through a 10 ohm switch that opens at 1-2 ps it converged at the
    three values within 1 mV of the DAC's own level for the run's code and
    failed at 4-6 mV from it. Fix: the switch (loop_deck.vtune_preset) in
    place of the .ic, at the word's average as before. The whole deck's
    operating point stays at the edge of the solver's reach (41).

44. **The tt run started 20 ps off the locked phase.** Symptom: the first
    40-cycle run of the whole transistor deck at tt to its end (the loop
    bench's own deck with the switch of 43, run by hand, 2026-12-21,
    10:29-10:58; figures in the README, Results) read a phase error of
    +8.4 ps at the first pulse and -20.8 ps at the second, where the bench
    aims at +2 ps; from there it decayed by about 0.9 a cycle (beta 0.117
    in the oscillator-level run), crossed zero at cycle 20 and went on to
    +1.8 ps at cycle 30, with the sampler's mean sign -0.27: the tracking
    loop still moving the word. So the last 30 cycles read 136 ppm, spur
    -42.3 dBc, dj 1.82 ps, settle 40. Cause not found in this pass: the 29
    ps between the first two pulses is far more than one injection can move
    (about 1 ps at beta 0.117); candidates are the logic's hand-over of the
    DAC code at 1 ns (the sigma-delta's first codes against the word's
    average that the switch set) and the first pulses after the coupled
    outputs' rest. Read afterwards from the by-hand run's wave file (12:10,
    not a bench): vtune leaves the switch's 0.58581 V at once and sits at
    0.5903-0.5904 V from 2 ns to 4 ns (so the DAC's output, not the preset,
    sets it within 2 ns: the 80 ns pole does not hold the preset), then
    drifts to 0.5895 V at 20 ns and 0.5880 V at 80 ns; output 0's frequency
    is 13.9763 GHz over 0.5-3 ns (the start), 13.9979 GHz over 3-5 ns,
    13.9896 GHz from 5 to 22 ns, 14.0000 GHz over 40-42 ns and 14.0021 GHz
    over 70-72 ns. So for its first 20 ns the deck ran about 10 MHz under
    28 x fref, near the edge of what a kick of at most 1.5 ps a cycle (the
    phase response at tt) can hold, and the tracking loop brought it in over
    40 ns. The free-running whole deck's own wave file (the by-hand run
    of 09:58-10:25, with the .ic) shows the same move: vtune from its
    preset 0.58932 V to 0.5937 V within 2 ns at the forced code 125, so the
    DAC's output in the whole deck sits about 4.5 mV (one LSB) above the
    levels of the DAC's separate DC run that the bench maps words with, and
    that run's frequency (14.0026 GHz over 2-3.2 ns) belongs to 0.5937 V,
    not to the preset. That alone moves the corrected word by about 3 MHz,
    not 10-20; why the run sits about 10 MHz under 28 x fref is the next
    thing to find.
    Cause (found 2026-12-21, 13:20, from the same wave file): the bench's
    reference, not the deck. The reference source rested 20 mV under its
    mean and its first edge ran from there to the high level over a whole
    edge time, so it crossed zero 30 ps before the grid of the edges that
    followed (edges at 3.2242, 5.2545, 7.2545 ns); the first pulse came 25
    ps before the train's grid, and the bench had timed that first pulse,
    not the train, onto the locked phase. So every pulse after the first
    met output 0 about 22 ps off, and output 0's edges against the train's
    grid show no jump at all (+20.5 ps before the first pulse, +21.4 after
    it, then +0.9 ps a cycle as the injection pulled it in: the 10 MHz
    "under" was that pull, not a frequency error). The phase error the
    measure printed for cycle 0 (+8.4 ps) was anchored at the early first
    edge. Fix: the first edge leaves the rest 1.7 ps before its crossing
    at the slope of every later edge, so it crosses on the grid
    (loop_deck.reference), and the bench aims the train's grid (the pulses
    after the first) 2 ps late; the first pulse's own offset from it, read
    in the phase-response run, is printed (+4.3 ps at tt: the pulse
    generator's first pulse from rest comes later than the train's).
    Checked by the phase-response run at tt (edge0 0.24 ps, first pulse
    144.9 ps against the train's 140.8 ps; loop bench at tt, 13:20-13:45);
    that bench run's 40-cycle run then found no operating point (45).

45. **The tt run found no operating point after the start-error fix.**
    Symptom: the loop bench at tt (signoff sim, 2026-12-21, 13:20-13:45;
    the blocks of 2239ce4 with the reference fix of 44) ran its presets and
    the free-running whole deck and stopped at the 40-cycle run's operating
    point; the one change against the CI run that passed was the trim code
    (80 against 81). The same deck with the logic's outputs held by sources
    failed as well. Diagnosis (scratch, forced codes and trims at tt, the
    fold finder of op3): two kinds of fold. (a) The bias block's vcs branch:
    under the solver's gmin steps (near 1e-6) a state with vcs 0.82 V, vtn
    0.08 V and the vtn reference's ec at 1.17 V, where the error amplifier's
    tail Q6 is still on and holds x near 1.6 V, so the follower cannot lift
    vcs; the steps then cannot reach the running state (vcs 1.15 V) and
    fail, whatever the codes (two decks of different codes stopped at the
    same gmin, 8.46e-7, with the same node values). (b) div7's output,
    resting near balance at DC (its clock from the oscillator's tap carries
    no DC difference), put its converter (cml2cmos, 8 mV resting offset)
    at its threshold, and presc4, deser4 and the pulse generator's
    retiming behind it at mid-rail. Fixes: (a) a 5 kohm feed from vcc
    into vcs (0.27 mA at tt, under a third of vcs's load, so the loop still
    sets vcs); (b) the converter's resting offset at its gates from 8 to 12
    mV (22.04 kohm). Sweeps of the whole deck's operating point (logic held
    by sources, the blocks with the injection change of 46; bands 13-15,
    DAC codes 116-130, trims 60-100): at tt, 5 of 10 points converged with
    neither fix, 7 of 10 with a 25 mV offset, 9 of 10 with the 25 mV offset
    and (a); at the other corners with the 25 mV offset, without and with
    (a): slow_hot 2 and 3 of 3, fast_cold 0 and 1 of 2, slow_cold 0 and 0 of
    3. The 25 mV offset lost the least CML swing of the block conventions
    (200 mVppd) at tt in blk_cml2cmos, 18 mV at slow_cold; 12 mV keeps it
    at the four corners. With (a), the two type-(b) points converged 2 of 2
    at 25 mV, 1 of 2 at 12 mV and 1 of 2 at 8 mV: the 12 mV is kept for its
    margin on a resting input, not for a shown gain in convergence. A 3 kohm feed, tried
    on the blocks of the morning (doc/notes/op.md, op3), had taken the tt
    whole deck from 10 of 11 to 7 of 11 points; 5 kohm was not swept on
    those points. Also in the bench: before the logic's first evaluation
    d_cosim's outputs are unknown, and the bridge put them at vdd/2 where
    the preset's OR left a 0 bit; the preset now gives each output the
    stored bit (an AND with the preset's complement, and the bridge's level
    for an unknown input at the stored bit). That alone did not bring the
    failing deck's operating point. Open (signoff/pending, whole_deck_op):
    the cold corners; with (a) one tt point in ten still fails.

46. **Beta 0.116 at tt from a 3.2 mA injection tail** (36, the design
    review's F3). Sweep at the oscillator level (the loop bench's
    phase-response run at tt, band 14, vtune 0.589 V, scratch copies of
    osc_array, 2026-12-21): tail 14 units Nx=4 0.116; 22 units Nx=4 0.153,
    Nx=6 0.176; 26 units Nx=6 0.192; 30 units Nx=5 0.200, Nx=6 0.206, Nx=8
    0.220; 34 units Nx=5 0.214; 36 units Nx=6 0.224; 40 units Nx=5 0.231.
    Above about 1.4 mA a unit the pair slows (22 units: Nx=4 below Nx=6),
    and each unit of Nx adds about 2 fF to the core's bases (band 14 -43
    MHz at Nx=5, -155 MHz at Nx=8) and loads the pulse generator (pulse
    39.5 ps at Nx=5, 44 ps at Nx=8). Kept: 34 units (about 8 mA) on an Nx=5
    pair, the replica the same; the idle pairs on cores 1-3 the same
    devices with their 14-unit tails, since four 8 mA tails would load vbb
    with about 36 mA, where the bias block's DC solution at slow_hot and
    slow_cold fell to a state with vbb low and the follower carrying the
    whole load (scratch DC runs of the bias block alone at 25-45 mA); core
    0's centre-tap feed 2.5 ohm for its 8 mA, so its tap sits where the
    others do; the bank's fixed capacitor from 267 to 259.5 fF (with 261
    fF: 14.426 GHz at slow_hot's top, 13.436 GHz at fast_cold's bottom;
    tune, 2026-12-21, scratch run folders). With the idle tails
    at 14 units: beta 0.200 at tt (scratch), 0.205 in the loop bench's
    presets (tt, 14:16-14:34).

47. **The locked run drifted with the tracking loop.** Symptom: the loop
    bench at tt with the fixes of 44-46 (signoff sim, 2026-12-21,
    14:16-14:58; band 14, word 7562, trim 87, beta 0.205) started 0.84 ps
    off and was within 0.3 ps from the second cycle, but its phase then
    wandered from -0.22 ps (cycle 17) to +0.11 ps (cycle 30) and on, so
    settle read 40; locked 10.7 ppm, preset_err 1.70 MHz, spur -38.9 dBc,
    dj 2.06 ps, the sampler's mean sign -1 and its null +5.43 ps. Cause:
    the sampler saw one sign all through the run, so the tracking word ran
    at its full rate (4 word LSBs a CLK125 cycle: vtune -2.4 mV in 75 ns,
    about 1.8 MHz), and the injection's static phase error followed the
    frequency. The one sign comes from the sampler's null, 5.4 ps off at
    the locked phase: the bench's trim stand-in (the code from the pulse
    generator's mid edge against the code, with 15 fF for the replica's
    input) predicted 6.74 ps for code 87 where the oscillator level gives
    3.98 ps (its null +2.23 ps at code 87; scratch phase-response run), and
    the whole deck's clock path is 2.4 ps earlier again than the oscillator
    level's (its sampler clock 142.94 ps after the reference edge against
    145.36 ps; the pulse centre 141.08 against 142.27 ps). Fix: the design
    review's F12 repair, the tracking word with five fractional bits
    (kabel_track FRAC = 5): a decision moves the word by 1/32 LSB, the
    linear estimate of the tracking bandwidth is 0.13-0.39 MHz at beta 0.2
    and sigma 0.25 ps (rtl/kabel_track.sv header), and a sampler held on one
    sign moves the oscillator by about 70 kHz in a 40-cycle run. The null
    itself stays the trim calibration's (the next logic issue; signoff/
    pending, replica_trim_calibration and sampler_null_corners).

48. **The locked run at tt met locked and settle, settle at its limit.**
    The loop bench at tt with the fixes of 44-47 (signoff sim, 2026-12-21,
    15:15-16:17, the converter offset at 25 mV then): band 15, word 8401,
    trim 87, beta 0.200; locked 1.12 ppm, settle 10, spur -39.3 dBc, dj
    2.17 ps, preset_err 0.53 MHz, the sampler's mean sign -1 (null +4.94
    ps), vdd_osc ripple 24.8 mV, power 198.7 mW. Output 0's phase against
    the last 30 cycles' mean: -0.33 ps at the first cycle, up to +0.65 ps
    at the fourth, then back at about 12% a cycle; in the last 30 cycles
    it moved by about 0.2 ps. Two things read from the run and tried in
    scratch:
    - The oscillator rail rings (44 pF on 1 nH: 760 MHz) and its ripple is
      mostly at 1 GHz (7.4 mV), twice what it was with the 3.2 mA tails.
      The same run with a 160 pF MOS decoupling capacitor added on vdd_osc
      (scratch copy of the top, 16:00-16:35) read ripple 8.8 mV but spur
      -39.35 dBc, dj 2.18 ps, settle 10 and the same trajectory: the rail
      is not what sets spur, dj or the slow settling, so the decoupling was
      not added.
    - vtune leaves the preset at the start of the run (0.6176 V to 0.6210 V
      within 3 ns) and then drifts back (0.6188 V at 80 ns): the varactors'
      channel nodes (5 kohm and 50 fF a core) take charge from vtune's 0.3
      pF when the oscillation grows, and the DAC's pole (about 80 ns) drains
      it again. The free-running whole deck measures its frequency in that
      state, so the corrected word carries the pumped vtune, and the locked
      run's free frequency falls by about 1 MHz over the last 30 cycles.
      Tried (scratch, 16:57-17:41, the committed blocks at tt, the presets
      of the run above): the preset switch held through the oscillator's
      start (opened at 2.0 ns, before the fit window and the first pulse)
      in both whole-deck runs. The free-running whole deck then read -0.199
      MHz at the preset word (+1.414 MHz without the hold), the word became
      8436, and the locked run read preset_err 0.13 MHz but locked 7.76
      ppm and settle 13, with the same trajectory (+0.04 ps at the first
      cycle, +1.03 ps at the fourth, back at about 12% a cycle): the rise
      over the first cycles and the slow return are not vtune's. Not kept.
      The return at about 12% a cycle against the phase response's beta of
      0.20 is the next thing to find (the first pulse, 4.3 ps off the
      train's grid, and how the injection's kick relaxes over the following
      cycles).

## Injection in the ring's own mode (design review F20-F27, runs of 2026-12-21, evening)

49. **The ring's common part came from the cores, not the injection.** The
    ring alone under four staggered ideal current pulses (development bench
    ring: the oscillator level without the pulse generator, the pairs at
    rest, band 15, vtune 0.62 V, tt) reproduced the review's F27: beta 0.39
    at 2 mA a core, dj 4.8 ps per unit of beta, common part 3.8 and spacing
    2.2. What the common part is: each output's edges jump late by about 1.5
    ps at the pulse and relax back with the amplitude (about 290 ps); the
    same trajectory on the cores' bases (1.8 ps), so not the buffers. A
    conductance pulse (20 mS, 18 ps) took 20% of the amplitude and the
    edges jumped early by 1.3 ps: the shift follows the amplitude's kick
    either way, about 6 ps per unit of dA/A. It is not a static
    amplitude-to-frequency slope: with the sinks' bias offset by -40 to +40
    mV the swing moved from 0.58 to 0.83 Vppd and the frequency by under 6
    MHz. Read on the run's emitters: their mean rose 25 mV after each pulse
    and came back with the amplitude, so each device's mean Vbe and charge
    move with the amplitude at fixed bias current. Cause: the emitters were
    nearly shorted together at 14 GHz (400 fF, 28 ohm), so each Vbe swung
    with the whole base swing. Tried (ring bench, one amplitude each): 190
    ohm with 300 fF 4.0 ps per unit of beta, 200 fF 1.8, 150 fF 1.25-1.29,
    100 fF 1.35 (swing 0.58 Vppd); smaller devices (10 or 8 units a side
    instead of 16) 5.2 and 5.5; the charge split into the collectors 3.9-4.1
    (the same); a conductance beside the current (amplitude-neutral) 1.8 at
    20 mS but spacing 2.1, 5.7 at 40 mS. Fix: the degeneration's capacitor
    cut (below, 50).

50. **The degeneration took the loop gain at slow_hot's lowest code.** With
    190 ohm and 150 fF the ring did not start at slow_hot, code 31, DAC code
    0 (start bench: the swing fell 0.6 a ns); 300 ohm -0.47, 190 ohm with
    200 fF -0.07, 11-unit sinks -0.60, 150 ohm -0.86 a ns. Cause: the
    resistor's loss at 12.4 GHz, where the capacitor's reactance is larger.
    Fix: no resistor; the sinks' triode resistance (about 240 ohm across)
    is the resistive part, and 200 fF: +0.75 a ns, settled at 0.40 Vppd by
    6 ns; the ring alone 0.87-0.90 ps per unit of beta (common 0.35-0.40,
    spacing 0.56) at tt; wanted mode at four corners and base-collector
    forward bias 0.43-0.44 V at fast_cold (start bench); loop-gain margin
    0.86 at slow_hot, 1.64 at tt (passive bench). 175 fF: 1.2 ps per unit
    of beta, +0.48 a ns.

51. **The range moved up with the new cores.** The degeneration at 200 fF
    and the 2 mA pairs (Nx=2) on every core took capacitance off the bases:
    band 15 from 14.00 to 14.50 GHz at tt. With the fixed capacitor at 280
    fF the former bank no longer spanned both ends with 1% to spare
    (slow_hot's top 14.559 GHz, fast_cold's bottom 13.670 GHz against
    14.423 and 13.583; at 289 fF 14.463 and 13.609). Fix: every bank bit 8%
    larger and the fixed capacitor 289 fF (tune at slow_hot and fast_cold
    with the bank at +5% and +8%, scratch folders; the sign-off run has the
    four corners).

52. **The four pulses eroded along the stagger chain** (the pulse
    generator's helper, blk_pulsegen at tt). First trial: widths 31.3 to
    28.8 ps and heights 627 to 556 mV from output 0 to 3, output 3's high
    level 130 mV under vbi. Cause: the gate's own pulse was about 30 ps at
    the crossing and each stage reaches about 80% of its swing on a 35 ps
    pulse. Fix: xA and xB split separately (69/59 and 45/83) to widen the
    pulse; about 0.8 ps a stage of erosion remains. Output 0's drive
    differed (the gate swung 0.56 V against a stage's 0.42 V: 276 units in
    place of 384); an unloaded dummy stage made the last step 9.64 ps (6
    fF on it: 8.88 ps); followers at 0.1 mA widened the pulses by 6 ps
    (kept at 0.2 mA).

53. **Turning the pulses on left a third of a pulse on every line.** In
    the loop bench's timing run inj_en's rise made a pulse of 0.45 V (a
    real one is 0.76 V), 100 ps wide, kicking output 0 by up to 4 ps; in
    blk_pulsegen the same at every turn-on of the steering (inj_en's rise
    and each skip's end: glitch_mv 202-247 mV at tt). Cause: the gate's
    tail is steered by two nMOS switches, S into the gate and H into the
    rest side's cascode, with H's gate the complement of S's. H's current
    fell as its gate fell, the sink's node dropped out of the sink's
    headroom before S closed, and the rest side's load lost its current
    for about 100 ps. Not the order of the edges: a slower H edge (a 4x
    pull-up with a 1x pull-down) and series resistors on both gates left
    202-247 mV. Fix: H's gate on a fixed 0.9 V (vgh), S's at 0 or vdd, so
    the two steer as a pair (glitch_mv 35.9 mV at tt). inj_en is retimed
    on refc's falling edge like inj_skip (the first pulse after it rises is
    whole: en_restart 1) and clears the three retiming flops, so that with
    injection off each latch has one DC state.

54. **The pulse generator's operating point is a lottery.** blk_pulsegen's
    first operating point failed at tt with unrelated changes (a different
    gate drive, the reference resting 10 mV off its mean) and came back with
    others. Seven runs of the operating point alone, vcc and vdd moved by up
    to 20 and 10 mV (scratch, pgop): the helper's block 5 of 7 with the
    reference at its mean, 1 of 7 with it resting 10 mV off; 6 of 7 with
    inj_en low at DC; the make-before-break drives of 53 3 of 7, the fixed
    vgh 6 of 7. With self-heating off in every npn13G2 (diagnosis only) each
    failing case converged; with it on in any one kind of cell alone (the
    followers, the output followers, single devices of the top level) the
    case still failed. No single cause found; the whole deck's operating
    point over codes is the next issue's (design review F22; signoff/pending,
    whole_deck_op, pulsegen_op). blk_pulsegen finds no operating point at
    slow_hot, slow_cold and fast_cold with this issue's block.

55. **The aim from the oscillator level missed the whole deck's timing**
    (design review F23; the loop bench's helper, tt). The pulse delay and the
    sampler clock settle over about 10-15 reference cycles after the
    reference starts (the reference buffer's 2.5 ns coupling): a pulse
    146.05 ps after its edge at the first cycle, 140.93 ps after 15; a short
    run's delays 143.12 ps after 2 ns of reference, 141.75 after 4 ns; and
    the oscillator level's locked phase sat 0.89 ps off the whole deck's.
    The run's start error read +1.71 ps (aimed +2) only because two errors
    of about 0.8 ps cancelled, settle 12 and beta from the decay 0.146.
    Fix: the logic holds injection off in reset (warm start: inj_en rises
    at its first TRACK cycle), so the reference runs from 1.2 ns and the
    first pulse comes about 12 reference cycles later, with the reference
    path settled; the short whole-deck run has the reference running the
    same way and gives the pulse and clock delays of the running deck.

56. **The locked run's mixed operating point turned the oscillator on
    between its two solutions.** Symptom: the loop bench at tt (blocks of
    this issue, 23:40) found no operating point for the locked run, where
    the short run with the logic as sources had one. Found: ngspice's mixed
    operating point (XSPICE's alternation of analog and event-driven
    solutions) solves the analog part first with every dac_bridge output at
    0 V, whatever its out_undef (an op-only run printed band, dac and osc_en
    all at 0 V), and then solves it again from there with the bridges'
    resolved outputs: Newton from the first solution, and the gmin and
    source steps from scratch when that fails. The first solution had the
    oscillator off; and with osc_array's enable low its shunt held the bias
    block's vtn at 0.18 V through the 5 kohm gate filter (a reference with
    about 15 uA of drive, which took about 100 ns to come back after en
    rose). Op-only decks at tt, seven words around the preset: 0 of 7 with
    osc_en through the bridge, 0 of 7 with every output's preset in the
    analog domain (max of the bridge and the preset) and also 0 of 10 with
    the oscillator off from the start and the codes through B sources; 7 of
    7 with the oscillator off and the codes as plain sources, but then the
    ring did not start within 30 ns (vtn's recovery); 7 of 7 with osc_en's
    preset alone in the analog domain (the oscillator enabled in both
    solutions, one gmin step), kept. A transmission gate now opens vtn's
    path when en is low, so the enable's shunt no longer loads vtn (the
    operating point with it and osc_en through the bridge still failed, 0 of
    7). The same deck converged or not with its sources renamed or reordered
    (diagnosis): the whole deck's operating point stays at the edge of
    Newton's reach (35, 54); the loop bench retries its whole-deck decks at
    up to seven words one LSB apart (16 kHz each) and prints the word used.

57. **The word's correction came from a different deck.** Symptom: the loop
    bench at tt with 12-unit tails (00:03-00:21, scratch variant): locked
    2.67 ppm, spur -47.2 dBc, dj 0.559 ps, but preset_err 1.58 MHz and
    start error +2.82 ps against +2 aimed (settle void); output 0 ran at
    +1.751 MHz before the first pulse after the short run had read +1.396
    MHz at the preset word and the word had been corrected by it. Cause: the
    short run had the logic as sources (a static DAC code, word >> 6) and
    read the frequency at 2.6-4.75 ns, while the run's first pulse meets
    the oscillator at about 15 ns with the sigma-delta's average on the DAC
    and vtune pumped by the varactors (48). With the frequency 1.6 MHz high
    the locked phase sits about 1 ps early ((df/f) T_ref / beta), so the
    start error read 0.8 ps late although output 0 met the aimed crossing
    against the pulse to 0.01 ps. Fix: the short run is the locked run's own
    deck up to its first pulse: the frequency over the period before that
    pulse, output 0's crossing against it, carried to the corrected
    frequency (an edge at t moves t df/f).

58. **vtune pumped at the start, and a locked phase from another deck.**
    Symptom: the loop bench at tt with the short run of 57 (scratch runs of
    2026-12-22, 8-, 12- and 16-unit tails): locked 2.7-5.5 ppm, spur -44.9
    to -48.4 dBc, dj 0.45, 0.59 and 0.69 ps at beta 0.206, 0.251 and 0.256,
    but preset_err 1.50-2.28 MHz, and the start error +2.10, +2.33 and +2.27
    ps against +2 aimed (settle void in two). The run's wave file: vtune
    rose from the preset's 0.6276 V to 0.6329 V within 2 ns of the start and
    fell back over the run (0.6302 V at 100 ns): the oscillation, rectified
    in the varactors' channels, draws charge from vtune, which the DAC's
    pole returns over about 100 ns, so the frequency fell through the locked
    run. Fix: the preset's switch holds vtune at the DAC's level through the
    oscillator's start (opens at 10 ns), where a settled warm start has it;
    the short run then read -0.35 MHz at the preset word (+1.73 before). The
    start error stayed +2.44 ps (10-unit tails): the whole deck locked 0.16,
    0.44, 0.76 and 0.56 ps earlier than the oscillator level's locked phase
    in the four runs. Fix: the short run goes on for nine pulses past its
    first, and their approach to lock, fitted as e_inf + A r^c, gives the
    whole deck's own locked phase and beta (on the 10-unit run's own first
    nine cycles: 29.275 ps against its final 29.356 ps). Beta from the
    decay read 0.197 with 10-unit tails, under the row's 0.2: the tails are
    11 units.

59. **The loop bench did not finish in the CI's 80 minutes.** Symptom: the
    CI of b13e072 (clean clone, 2026-12-22) stopped the loop bench at tt
    after its 80 minutes, so the rows at tt had no value and the sign-off
    failed (5103 s in all). Cause: the bench ran every run one after
    another: the DAC's 256 DC points (2.7 min), a bisection of five band
    runs and three secant runs (77 s each), the phase-response run (30 ns
    at the oscillator level) and the trim run at a 0.5 ps step (82 ns,
    160,000 steps: 13-27 min), then the short whole-deck run to nine pulses
    after its first (43.5 ns, up to five reference cycles of it spent
    before a first pulse that comes at edge 7-10) and the locked run sized
    for a first pulse at edge 12 (105.5 ns). The whole deck's step also
    costs more than the first loop's review measured (13 ms): 58 ms an
    accepted step at tt with the machine's eight cores busy (ngspice rusage
    over 0.6 ns of the short run's deck, 2026-12-22: 9032 equations, 3.4
    iterations a step, 79% of it loading devices; 679 PSP MOS, 330 npn13G2
    and about 500 r3_cmc resistors). Fix: runs that need nothing from each
    other go side by side, one ngspice thread each (the DAC's levels and the
    trim run beside the band search; the band search in two rounds of four
    codes; the phase response beside the short run, which runs at the
    middle trim code, the trim's move of pulse 0's centre carried into the
    aim from the trim run); the trim run at the locked run's own step; the
    locked run 41 cycles from the short run's first-pulse edge. A form whose
    short run went on for five pulses past its first (33.5 ns) and fitted
    their approach to lock (scratch, tt, 2026-12-22 04:51-05:37: presets 10
    min with helpers' runs beside it, the short run 1827 s, 77 ms an
    accepted step) found the whole deck's locked phase +24.06 ps after the
    pulse centre against the oscillator level's +24.44 ps at -0.305 MHz,
    0.18 ps apart once the frequency's share ((df/f) T_ref / beta) is taken
    out; with that run's 77 ms a step its locked run would take about 90
    minutes. So the short run stops after its first pulse (21.7 ns: the
    frequency, the pulse centre and output 0's crossing at it, the sampler
    clock, with inj_en low until then, as the design review's F23 asks) and
    the locked phase against the pulse centre is the oscillator level's,
    carried to the word's residual frequency error. Even so the bench needs
    about 95-110 minutes at tt (15,200 and 71,600 whole-deck steps at 58-77
    ms, and the presets), and the sign-off run starts it only after tune
    and start have freed their slots (the aborted run of 37eb5ae: the loop
    not started 10 minutes into the sign-off). Its limit is therefore 50
    minutes, so that the sign-off run stays within 100, and its rows at tt
    stand in signoff/pending until the whole deck's step costs about half:
    a whole-deck probe without the DAC, deser4 and the divider's presc4
    (diagnosis only) cut the step by 26%; the MOS are 60% of it.
    The sign-off run of 8d97621 (clean clone, empty HOME, 2026-12-22,
    5000 s) then failed: tune had not finished within its 60 minutes at
    slow_cold and one more corner, with the loop bench's presets running
    six ngspice runs at each of four corners beside it, and helpers' runs
    and a scratch locked run on the same machine. Fix: the presets two at a
    time; in the sign-off run of 6be35c8 (2941 s in all, no other run on the
    machine) the loop bench at tt ended in 2702 s of its 50 minutes.

## Documents against the netlists (a review of the documents)

60. **The documents outran the netlists.** Symptom: a review held the
    datasheet, the README's Results and signoff/pending against the
    netlists as they stand. (a) The frequency-range figures (the datasheet's
    table, the README's range and overlap rows) were made before the cores'
    degeneration was cut to 200 fF with no resistor, the bank bits widened
    by 8% and the fixed capacitor raised to 289 fF (49-51); with the
    varactors a smaller share of the tank every code tunes over less, so
    the fine ranges, overlaps and oscillator gain were too large, while
    row 1 still holds. (b) Row 5 was listed only as waiting for the drawn
    oscillator, but the schematic oscillator level (top/oscillator.sp as
    wired, free-running at tt, band 15, DAC code 126, untrimmed, eight
    mismatch samples of the kit's models, the output buffers loaded by
    15 fF a side) reached 5.19 degrees from 45 against 3 (3.11 at the
    cores' bases alone; o_k and o_k+4 moved in opposite directions, so the
    output buffers' mismatch adds to the cores'). (c) Row 4 at fast_cold
    was listed as no value yet, but the whole deck started in lock there
    (band 26, DAC code 138, trim 64, ten reference periods) read 1.11 ps
    of dj on its worst output, 0.68-1.11 ps on cores 2 and 3 against
    0.25-0.48 ps on cores 0 and 1: the stagger's steps fall 2.35 ps short
    of T0/8 there, so the later cores are kicked away from their zero-kick
    instants (spur -48.2 dBc, within row 3). Figures of (b) and (c): the
    review's scratch runs, not benches of this project. Cause: the records
    were not redone when the cores changed, and rows not yet benched were
    listed as unmeasured. Fix: the datasheet and README give the tune
    figures of the present cores from the sign-off run of 6be35c8 (the
    first with them on record; doc/tuning_tt.png regenerated from it); row 5
    (needs a design change as well as the layout) and row 4 at fast_cold
    (the stagger's free delays: pulse_stagger, pulse_line_dll) are stated as
    missed in signoff/pending, the README and the datasheet. No circuit
    changed.

## Blocks built by helpers (full records in doc/notes/)

- **bias** (buf.md section 3, bias2.md section 3): a low-current second
  operating point at -40 C (start-up keyed to the core current, then resistor
  loads and an npn error amplifier); vcs not cleared in reset (reset acts on
  the loop); 2 V across a low-voltage pMOS in reset (no lv MOS on vcc); a
  latch with vcs high (amplifier senses the load's mid taps); extra operating
  points at -40 C, 2.375 V (the amplifier's tail hangs on vcs); vbb's slow
  settle, ringing and load-step dip (two-stage loop, snubber, Cc moved);
  sinks 19% low with a drain-on-gate reference (cascoded reference); base
  current reversal in two devices (collectors moved to vdd, a cascode).
- **outbuf, tapbuf** (buf.md): half the gain lost to emitter resistance
  (Nx=2); tapbuf's swing short at 0.3 Vppd in (degeneration and loads).
- **dac** (cmos.md): a 4.4 LSB dip of the averaged output when dithering
  across a segment boundary (folded fine string, Gray-keyed trees); 4.9 mV
  ripple at a boundary (even tree over the segment index); boundary DNL from
  switch paths (end resistors); pole low (capacitor sized from a measured
  step).
- **por** (cmos.md): threshold at half the rail and temperature-dependent
  (300 kohm load at the nMOS's flat point); hysteresis too large and a slow
  fall (smaller hysteresis devices, wider pull-downs).
- **pulsegen, after its helper's record**: output followers added (doc/failures.md,
  17): 13.4 mW at tt (blk_pulsegen), pulse 34.0 ps, mid edge 0.49 ps before the
  pulse centre.
- **refbuf, pulsegen, sampler** (refpath.md): duty offset from the coupling's
  start (2.5 ns coupling); slow edge at slow_hot (first stage's swing);
  pulse 12 ps wide (slower delay stages); 0.6 V forward bias in the output
  stage (the AND as output stage); pulse at 77% height (rest pair on the same
  bases); weak, short trim (RC at the mid line's input); trim moving the
  pulse (own followers); a non-monotonic trim step (bit weights); short pulse
  at fast_cold (loads); mid starting off its mean (plain output pair).
- **dll** (blocks/dll.sp header; runs of 2026-12-22): vgd slow at power-up
  (25 uA into 1 pF and 17 sink gates: 50 uA, no capacitor); the latch's
  limit near the point where the line stops (7 sink units, not 8); the
  bench's measures void (an expression in a meas, an indexed echo: a
  vector built first, scalars copied); the loop rang at tt (3.2 ps a mV of
  vctl: 2 kohm in each latch tail's emitter, the integrator degenerated);
  a single XOR locked the line 6.7-14 ps long (two halves with the inputs
  swapped; an edge-rate offset remains, pending pulse_line_dll); the loop
  too slow to settle in 300 ns (3 kohm and 2.5 pF: lock in 120-162 ns);
  open: slow_hot at 510 MHz (the integrator at its lower limit).
- **div4, div7, cml2cmos** (div.md).
- **logic** (rtl.md): a keyword used as a name, format and width lint
  errors; Icarus's enum typing; a mutant of the sigma-delta's enable that no
  case caught (a random-input case that holds the enable low).
