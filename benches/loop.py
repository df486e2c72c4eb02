#!/usr/bin/env python3
"""kabel-octa bench loop: the whole transistor multiplier, locked, at one corner.

The procedure (architecture, section Verification; design review DR-9,
DR-10, F11, F14, F23):
1. Presets at the oscillator level (benches/loop_deck.py, osc_level: the
   oscillator with every load the whole multiplier puts on the cores, the
   reference buffer, the pulse generator, the bias block, vtune held at the
   DAC's level), at the whole run's own step, method and options; runs that
   need nothing from each other run side by side, one ngspice thread each:
   - free-running runs (the reference at rest, so no pulse) find the bank code
     nearest 28 x fref at vtune = vdd/2 (code 0 is the highest frequency: four
     codes side by side, then the four around the crossing the first round
     predicts), then the vtune that gives 28 x fref in that band (secant),
     then the 14-bit word whose DAC average gives that vtune (the DAC's DC
     levels at every code, from one DC run of the dac block beside the band
     search);
   - one run of the pulse generator alone with its trim code stepped, beside
     the band search: the mid edge and pulse 0's centre against the code;
   - one run with injection, beside the short run (2.), the reference
     slipping 70 MHz/28 above the oscillator: the kick of each injection
     against its phase gives the phase response, whose stable zero is the
     locked phase (output 0's rising crossing against the pulse centre) and
     whose slope there is beta_pre; the same run gives the delay from a
     reference edge to the pulse centre and to the sampler's clock, and the
     sampler data's crossing against output 0, so the sampler's null at the
     locked phase; the trim code that puts the sampler's clock on its data's
     crossing there stands in for the calibration of the next logic issue,
     and the move of pulse 0's centre from the middle code to it is carried
     into the aim.
2. One short run of the whole multiplier at the middle trim code: the
   locked run's own deck (the logic in d_cosim at the preset word, the
   reference from 1.2 ns) through its first pulse, which comes when the
   logic raises inj_en (F14: the oscillator level was 6.8-9.7 MHz off the
   whole deck; F23: its pulse centre and sampler clock 1.2 and 2.4 ps off).
   Until that pulse the oscillator runs free in the state the locked run's
   first pulse meets, with the reference path and mid running and inj_en
   low: its frequency there corrects the word once; the pulse's centre
   against its reference edge and output 0's crossing against that centre
   give the aim, with the oscillator level's locked phase against the pulse
   centre (at zero frequency error) carried to the word's residual error
   and the chosen trim's move of the pulse. (A form that ran on for five
   pulses and fitted their approach to lock found the whole deck's own
   locked phase 0.38 ps before the oscillator level's at -0.305 MHz, 0.18 ps
   after the frequency's share; it cost 33.5 ns of the whole deck, about 30
   minutes: doc/failures.md, 59.)
3. The run: the whole multiplier as the product wires it (top/kabel_octa.sp:
   no tie-off, no shunt, no .nodeset), the logic in d_cosim, warm-started at
   the preset codes, started from its operating point and a 20 ps current
   kick into core 0's base coil. The reference rests until its first rising
   edge, within half an oscillator period of 1.2 ns (where the short run's
   starts), and then runs; the logic holds injection off in
   reset and raises inj_en at its first TRACK cycle (the reset
   synchroniser's third CLK125 edge), and the pulse generator retimes it, so
   the first pulse comes at reference edge 7-10 (the prescaler's state at
   the operating point sets where CLK125's first edge falls), with the
   reference path settled (design review F23; doc/failures.md, 55). The
   run stops 41 cycles after the edge of the short run's first pulse (the
   same logic from the same operating point).
   The edge is timed from the short run's phase and the whole deck's delay
   so that at the first pulse output 0 sits 2 ps late against the locked
   phase (the error there is measured and printed as start_err_ps). 40
   reference cycles from the first pulse: cycles 0-10 give settle_cycles
   and beta, cycles 0-30 the phase-error trajectory (printed, for the
   model's comparison), the last 30 the rows.
   The DAC's output pole starts at the word's average (the state a warm
   start reaches after the pole has settled): a switch of 10 ohm holds vtune
   at that level for the operating point and through the oscillator's start
   and opens at 10 ns (ld.vtune_preset; an .ic of vtune in its place left
   the whole deck with no operating point at tt, doc/failures.md, 43; an
   earlier opening let the varactors pump vtune, 48 and 58).

Time steps (DR-10, F11): trap at 50 steps an oscillator cycle (1.43 ps) in
every transient here, xtrtol=7 (the configuration's [spice] init), KLU, and
a .save list of the measured vectors. Step check (design review F26; tool
notes, "Checking the step on a locked deck"): the locked run of this bench
at tt (signoff sim, 2026-12-22 00:48-01:16, the blocks of this issue with
8-unit injection tails) rerun at 100 steps a cycle with its codes and
operating point kept and its reference's edges after the first scaled by
500/(500 + 13.34/28), the oscillator's frequency at 100 steps less that at
50 (14.015066 against 14.001725 GHz, the short run's deck before its first
pulse at each step), 26 cycles: over cycles 9-15 after the first pulse each
output's dj read 0.011-0.039 ps less at 100 steps than at 50 (output 0:
0.464 and 0.431 ps), the common part 0.311 and 0.286 ps, the largest
spacing part 0.267 and 0.266 ps. 50 steps stay (the two readings differ by
under a tenth of the row's 0.6 ps, the coarser step reading higher).

Figures (last 30 reference cycles, the eight outputs at 15 fF a side):
  freq_err_ppm      |f - 28 fref| / (28 fref), straight-line fit of edge
                    times, the worst of the eight phases
  start_err_ps      output 0's phase error at the first pulse against its
                    final phase (the mean over the last 30 cycles; positive
                    = late, the aim is +2 ps): its edges over the last 1 ns
                    before the first pulse centre, stopping 50 ps before it,
                    fitted and carried to the pulse
  settle_cycles     reference cycles from the first injection until output
                    0's phase error stays within 0.3 ps of its mean over the
                    last 30 cycles; nan (the bench fails) unless
                    start_err_ps lies within 2 +- 0.3 ps: a run that did not
                    make its step has not measured one
  spur_dbc          largest sideband at +-k fref, k = 1..4, worst phase
  dj_pp_ps          periodic jitter folded over one reference period, worst
  dj4_pp_ps         the same folded over four reference periods (second
                    review of the plan, case 3)
  dj_out<k>_ps      dj of output k (k = 0..7) against one common line for the
                    eight, folded on the place after the reference edge
                    (kabel_meas djparts; F20)
  dj_common_ps      pp of the eight patterns' mean: the ring's common part
  dj_spacing_ps     the largest pp of an output's pattern less the mean:
                    the spacing part (the patterns in djparts.csv)
  power_mw          mean power from the three rails at the pads
  p_<block>_mw      power by block, from the probes in each block's supply
  preset_err_mhz    the frequency error that the sawtooth of output 0's
                    edges over the last 30 cycles implies (the slope of its
                    edge error against the edge's place after the pulse)
  ripple_osc_mv     peak-to-peak of vdd_osc on the die (DR-11)
  bb_mean           mean of the sampler's sign
  null_offset_ps    mean time of the sampler data's crossing after its clock
                    edge: the sampler null against the injection null (DR-3)
  beta              the run's own: from the decay of output 0's phase error
                    against its final phase over cycles 0-10, e(c+1) =
                    (1 - beta) e(c) fitted through zero over the steps whose
                    two errors lie within +-2.5 ps; nan with fewer than 3
  beta_pre          slope of the oscillator level's phase response at its
                    stable zero (printed, no row)
  lock_phase_ps     output 0's crossing against the pulse centre at lock
                    (the oscillator level's phase response)
  s_per_cycle       ngspice seconds per reference cycle of the run
  mem_peak_mb       peak resident memory of an ngspice run of this bench
  op_tries          decks run for the whole deck's two runs until ngspice
                    found their DC operating point (op_retry: 2 when both
                    found it at once)
"""

import math
import os
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
import numpy as np

import kabel_bench as kb
import loop_deck as ld

FREF = 500e6
NMUL = 28
F_TARGET = NMUL * FREF
T_REF = 1 / FREF
# The sign-off runs the defaults; the one-off check of the step (50 against
# 100 steps an oscillator cycle, design review F11) sets KABEL_STEPS_PER_CYCLE
# and KABEL_CYCLES by hand (its result: this header, Time steps).
CYCLES = int(os.environ.get("KABEL_CYCLES", "40"))
SETTLE = 10
MEASURED = CYCLES - SETTLE
STEPS_PER_CYCLE = int(os.environ.get("KABEL_STEPS_PER_CYCLE", "50"))
STEP = 1 / (F_TARGET * STEPS_PER_CYCLE)
START_LATE = 2e-12          # the run's reference against the predicted locked phase
SETTLE_BAND = 0.3e-12       # row settle: within 0.3 ps of the last 30 cycles' mean
T_FREE = 3.2e-9             # the oscillator level's free-running runs: length, and the fit's window from 2.0 ns
T_FIT = 2.0e-9
# the whole multiplier's reference: its first edge at T_WREF in the short run
# (whole_free), within half an oscillator period of it in the locked run
T_WREF = 1.2e-9
START_FIT = 1.0e-9          # start error: output 0's edges over the last 1 ns before the first pulse centre,
START_GAP = 50e-12          # ... stopping 50 ps before it
START_BAND = 0.3e-12        # settle is void unless the start error lies within START_LATE +- 0.3 ps
OP_TRIES = 8                # the whole deck's operating point: orders of a deck tried (op_retry)
N_PRE = 10                  # reference edges before the first pulse, at most (the logic's reset
                            # synchroniser, three CLK125 edges, whose first comes 0-3 edges after the
                            # reference starts as the prescaler's state at the operating point has it,
                            # and the pulse generator's retiming: edges 7-10)
BETA_BAND = 2.5e-12         # beta from the decay: the steps whose errors lie within +-2.5 ps
T_PRE = 3.2e-9              # the phase-response run: the reference's first edge
SLIP = 70e6                 # ... and its offset above the oscillator
PRE_CYCLES = 12
WORKERS = 2                 # oscillator-level runs side by side in a preset round (one ngspice thread each;
                            # four at each of four corners starved tune past its 60 minutes: doc/failures.md, 59)
BAND_PROBES = (3, 11, 19, 27)   # the band search's first round, at vtune vdd/2
FIGURES = (["freq_err_ppm", "start_err_ps", "settle_cycles", "spur_dbc", "dj_pp_ps", "dj4_pp_ps"]
           + [f"dj_out{k}_ps" for k in range(8)] + ["dj_common_ps", "dj_spacing_ps", "power_mw", "preset_err_mhz",
           "ripple_osc_mv", "bb_mean", "null_offset_ps", "beta", "beta_pre", "lock_phase_ps", "s_per_cycle",
           "mem_peak_mb"])


# ---------------------------------------------------------------- helpers
def crossings(t, x, rising=True):
    s = (x[:-1] < 0) & (x[1:] >= 0) if rising else (x[:-1] > 0) & (x[1:] <= 0)
    j = np.where(s)[0]
    return t[j] - x[j] * (t[j + 1] - t[j]) / (x[j + 1] - x[j])


def line_fit(times, period_guess):
    """Fit t_n = t0 + n T to crossings: returns (t0, T). n counts cycles by
    the crossings' own median spacing, not by period_guess (a guess 8% off
    miscounts a cycle within 13 periods and pulls the fit to the guess); the
    guess is used only when there are too few crossings for a median."""
    step = float(np.median(np.diff(times))) if len(times) > 2 else period_guess
    n = np.round((times - times[0]) / step)
    T, t0 = np.polyfit(n, times, 1)
    return t0, T


def wrap(x, period):
    return (x + period / 2) % period - period / 2


def read_wave(path, names):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise kb.BenchError(f"{path.name}: {data.shape} columns, not {2 * len(names)}")
    t = data[:, 0]
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def wrdata(path, pairs):
    """wrdata of differential pairs (or single nodes) in the order given."""
    return f"wrdata {path} " + " ".join(f"v({p})-v({n})" if n else f"v({p})" for p, n in pairs) + "\n"


# ---------------------------------------------------------------- 1. presets
def osc_run(vdd, vcc, band, vt, tag, trim=ld.TRIM_MID, inj_en=0, ref=None, t_stop=T_FREE):
    """One oscillator-level transient; returns the wave file's columns."""
    pairs = [("o0p", "o0n"), ("pls0p", "pls0n"), ("inp", "inn"), ("ck_p", "ck_n"), ("tsn", "tsp")]
    names = ["o0", "pls", "ref", "ck", "data"]
    saves = [f"v({n})" for p in pairs for n in p]
    ref_lines = ref if ref else ld.reference(1.0, FREF, 0)      # at rest throughout
    deck = (ld.head(f"kabel-octa loop bench: oscillator level, {tag}", whole=False)
            + ld.osc_level(vdd, vcc, band, vt, trim, inj_en) + ref_lines + ld.kick("xosc.")
            + ld.tran(STEP, t_stop, saves) + ".control\nrun\n" + wrdata(f"osc_{tag}_wave.txt", pairs) + ".endc\n.end\n")
    op_retry(deck, f"osc_{tag}", 60)
    return read_wave(kb.run_dir() / f"osc_{tag}_wave.txt", names)


def free_frequency(t, o0, t_from=T_FIT, t_to=T_FREE - 20e-12):
    x = crossings(t, o0)
    x = x[(x > t_from) & (x < t_to)]
    if len(x) < 10:
        raise kb.BenchError(f"the oscillator did not start ({len(x)} crossings from {t_from * 1e9} to {t_to * 1e9} ns)")
    t0, T = line_fit(x, 1 / F_TARGET)
    return 1 / T, t0, T


def osc_freq(vdd, vcc, band, vt, tag):
    t, w = osc_run(vdd, vcc, band, vt, tag)
    return free_frequency(t, w["o0"])[0]


def side_by_side(calls):
    """Run independent oscillator-level calls (each its own ngspice run, one
    thread, its own files in the run folder) WORKERS at a time; returns their
    results in order. A failure of any raises."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(c) for c in calls]
        return [f.result() for f in futures]


def preset(vdd, vcc):
    """(band, vtune, slope Hz/V) for 28 x fref, by free-running runs at the
    oscillator level. The band: the code nearest 28 x fref at vtune vdd/2,
    by kb.band_search from BAND_PROBES, its rounds' runs side by side. Then
    the vtune that gives 28 x fref in that band, by secant steps from vdd/2
    +- 0.1 V."""
    mid = vdd / 2
    band, f = kb.band_search(lambda codes: side_by_side([lambda c=c: osc_freq(vdd, vcc, c, mid, f"b{c}")
                                                         for c in codes]), F_TARGET, BAND_PROBES)
    print(f"# preset: band frequencies at vtune {mid:.2f} V (GHz): " + ", ".join(f"{b}: {f[b] / 1e9:.4f}" for b in sorted(f)))
    v0, v1 = mid, mid + (0.1 if f[band] < F_TARGET else -0.1)
    f0, f1 = f[band], osc_freq(vdd, vcc, band, v1, "v1")
    for k in range(4):
        if abs(f1 - F_TARGET) < 0.1e6 or abs(f1 - f0) < 1e3:
            break
        v2 = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, 0.02), vdd - 0.02)
        v0, f0, v1 = v1, f1, v2
        f1 = osc_freq(vdd, vcc, band, v1, f"v{k + 2}")
        print(f"# preset: band {band}, vtune {v1:.5f} V: {f1 / 1e9:.6f} GHz")
    slope = (f1 - f0) / (v1 - v0) if v1 != v0 else float("nan")
    if abs(f1 - F_TARGET) > 2e6 or not math.isfinite(slope):
        raise kb.BenchError(f"no vtune in band {band} reaches {F_TARGET / 1e9} GHz: {f1 / 1e9:.4f} GHz at {v1:.3f} V")
    return band, v1, slope


def dac_levels(vdd):
    """The DAC's DC output at every code, from one DC session of the dac block."""
    deck = f"""* kabel-octa loop bench: DAC levels
.include {kb.env('SIGNOFF_HEADER')}
.include {kb.netlist()}
Xdac c7 c6 c5 c4 c3 c2 c1 c0 vt vdd 0 dac
Vdd vdd 0 {vdd}
{chr(10).join(f"Vc{b} c{b} 0 0" for b in range(8))}
* tight tolerances: at the default reltol the levels carry about 0.13 LSB of
* solver noise (the DAC's notes), against steps of one LSB
.options klu reltol=1e-6 vntol=1e-9
.control
set noaskquit
""" + "\n".join(
        "\n".join(f"alter vc{b} dc = {vdd * ((code >> b) & 1)}" for b in range(8)) + f"\nop\nlet lv{code} = v(vt)\nprint lv{code}"
        for code in range(256)) + "\n.endc\n.end\n"
    text, _ = kb.ngspice(deck, "dac_levels")
    levels = [kb.measured(text, f"lv{code}") for code in range(256)]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise kb.BenchError("the DAC's levels are not monotonic")
    return levels


def word_for(vt, levels):
    for k in range(255):
        if levels[k] <= vt <= levels[k + 1]:
            frac = (vt - levels[k]) / (levels[k + 1] - levels[k])
            word = int(round(64 * (k + frac)))
            code, rest = divmod(word, 64)
            level = levels[code] + rest / 64 * (levels[min(code + 1, 255)] - levels[code])
            return word, level
    raise kb.BenchError(f"vtune {vt:.4f} V lies outside the DAC's span {levels[0]:.4f}..{levels[255]:.4f} V")


def phase_response(vdd, vcc, band, vt, f_est):
    """The oscillator level with injection, the reference at rest until
    T_PRE and then periodic at (f_est + SLIP)/28: the injection slips across
    the oscillator's whole period in about 12 cycles and samples its phase
    response with the reference path in its steady state."""
    fref = (f_est + SLIP) / NMUL
    t_stop = T_PRE + (PRE_CYCLES + 1) / fref + 0.3e-9
    t, w = osc_run(vdd, vcc, band, vt, "phase", inj_en=1, ref=ld.reference(T_PRE, fref, PRE_CYCLES + 2), t_stop=t_stop)
    o0 = crossings(t, w["o0"])
    free = o0[(o0 > T_FIT) & (o0 < T_PRE - 0.05e-9)]
    if len(free) < 10:
        raise kb.BenchError(f"the oscillator did not start before the reference ({len(free)} crossings)")
    t0, T = line_fit(free, 1 / F_TARGET)
    # the reference's rising edges: each rise through +0.1 V, back to its zero crossing
    zero = crossings(t, w["ref"], rising=True)
    ref_x = np.array([zero[zero < u].max() for u in crossings(t, w["ref"] - 0.1, rising=True)
                      if u > T_PRE - 0.1e-9 and len(zero[zero < u])])
    pls = w["pls"]
    after = t > T_PRE
    half = (float(np.max(pls[after])) + float(np.min(pls[after]))) / 2
    up, dn = crossings(t, pls - half, True), crossings(t, pls - half, False)
    # the pulse generator turns the pulses on at its CMOS reference's first
    # falling edge (inj_en's retiming), so the reference's first edge from
    # rest carries none: the train starts at the first edge that has one
    has = [bool(len(up[(up > rx) & (up < rx + 0.5e-9)])) for rx in ref_x]
    if True not in has[:2]:
        raise kb.BenchError("no injection pulse after the reference's first two edges")
    k_first = has.index(True)
    ref_x = ref_x[k_first:]
    if len(ref_x) < PRE_CYCLES:
        raise kb.BenchError(f"the phase-response run shows {len(ref_x)} edges with pulses, not {PRE_CYCLES}")
    centres, delays, widths = [], [], []
    for rx in ref_x[:PRE_CYCLES]:
        u, d = up[(up > rx) & (up < rx + 0.5e-9)], dn[(dn > rx) & (dn < rx + 0.6e-9)]
        if len(u) == 0 or len(d) == 0:
            raise kb.BenchError(f"no injection pulse after the reference edge at {rx * 1e9:.3f} ns")
        centres.append((u[0] + d[0]) / 2)
        delays.append(centres[-1] - rx)
        widths.append(d[0] - u[0])
    # the phase in each interval between pulses, extrapolated to the next pulse
    kicks = []
    for k in range(1, len(centres) - 1):
        before = o0[(o0 > centres[k - 1] + 0.25e-9) & (o0 < centres[k] - 0.1e-9)]
        later = o0[(o0 > centres[k] + 0.25e-9) & (o0 < centres[k + 1] - 0.1e-9)]
        if len(before) < 8 or len(later) < 8:
            continue
        tb, Tb = line_fit(before, T)
        pred = tb + round((centres[k] - tb) / Tb) * Tb
        ta, Ta = line_fit(later, T)
        after_pred = ta + round((pred - ta) / Ta) * Ta
        kicks.append((wrap(pred - centres[k], T), after_pred - pred))
    if len(kicks) < 6:
        raise kb.BenchError(f"only {len(kicks)} pulses of the phase-response run could be read")
    e = np.array([k[0] for k in kicks])
    d = np.array([k[1] for k in kicks])
    w_ = 2 * math.pi / T
    A = np.column_stack([np.sin(w_ * e), np.cos(w_ * e), np.ones_like(e)])
    (a, b, c), *_ = np.linalg.lstsq(A, d, rcond=None)
    amp, ph = math.hypot(a, b), math.atan2(b, a)      # kick = amp sin(w e + ph) + c
    if amp <= abs(c):
        raise kb.BenchError(f"the phase response (swing {amp * 1e12:.3f} ps, mean {c * 1e12:.3f} ps a pulse) has no zero")
    x1 = math.asin(-c / amp)
    stable = [x for x in (x1, math.pi - x1) if math.cos(x) < 0][0]
    e_lock = wrap((stable - ph) / w_, T)
    beta = -amp * w_ * math.cos(stable)
    # the sampler: its clock after each reference edge; its data's rising
    # crossing against output 0's, from the free-running part
    ckx = crossings(t, w["ck"], rising=True)
    d_cks = [ckx[(ckx > rx) & (ckx < rx + T_REF / 2)][0] - rx for rx in ref_x[1:PRE_CYCLES]
             if len(ckx[(ckx > rx) & (ckx < rx + T_REF / 2)])]
    if len(d_cks) < PRE_CYCLES // 2:
        raise kb.BenchError(f"the sampler's clock rises within half a reference period after only {len(d_cks)} "
                            f"of {PRE_CYCLES - 1} reference edges")
    d_ck = float(np.mean(d_cks))
    dx = crossings(t, w["data"], rising=True)
    d_data = float(np.median([wrap(dx[np.argmin(abs(dx - x))] - x, T) for x in free[2:]]))
    offset = wrap(e_lock + d_data + float(np.mean(delays[1:])) - d_ck, T)
    print(f"# phase response: kicks (error ps, kick ps) {[(round(x * 1e12, 2), round(y * 1e12, 3)) for x, y in kicks]}")
    print(f"# phase response: lock at {e_lock * 1e12:+.2f} ps (output 0 against the pulse centre), beta {beta:.3f}, "
          f"pulse {np.mean(widths) * 1e12:.1f} ps wide, {np.mean(delays[1:]) * 1e12:.2f} ps after the reference edge "
          f"(first pulse {delays[0] * 1e12:.2f} ps); sampler clock {d_ck * 1e12:.2f} ps after it, data "
          f"{d_data * 1e12:+.2f} ps after output 0: at lock the data crosses {offset * 1e12:+.2f} ps after the clock "
          f"(trim code {ld.TRIM_MID})")
    return dict(e_lock=e_lock, beta=beta, delay0=delays[0], delay=float(np.mean(delays[1:])), offset=offset,
                edge0=ref_x[0] - T_PRE - k_first / fref, ck=d_ck)


def trim_delays(vdd, vcc, codes):
    """The mid edge against the trim code: the reference buffer and the pulse
    generator with their loads, the code held for HOLD reference periods
    each and read on the last (the trim's current DAC settles over a few
    nanoseconds: read a quarter period after the code changed, as the first
    form of this deck did, the bit weights at slow_hot came out up to 11 ps
    off, each reading pulled toward the code before it; the sign-off run of
    2026-12-21). The code changes 0.75 period after an edge; the reading is
    the edge HOLD periods later, 0.25 period before the next change. At
    the locked run's own step (it was 0.5 ps: 160,000 steps, 13-27 minutes
    beside the other presets, 2026-12-22)."""
    HOLD = 4
    period, n = T_REF, len(codes)
    t_first = 1.0e-9
    pwl = {b: ["0 0"] for b in range(ld.TRIM_BITS)}
    for i, code in enumerate(codes):
        at = t_first + (HOLD * i + 0.5) * period + 0.25 * period  # between a falling and the next rising edge
        for b in range(ld.TRIM_BITS):
            level = vdd * ((code >> b) & 1)
            pwl[b] += [f"{at:.6e} {pwl[b][-1].split()[1]}", f"{at + 20e-12:.6e} {level}"]
    t_stop = t_first + HOLD * n * period + 0.6e-9
    deck = f"""* kabel-octa loop bench: the pulse generator's trim
.include {kb.env('SIGNOFF_HEADER')}
.include {kb.netlist()}
{ld.reference_path()}* the replica stage's input (an npn13G2 pair of the injection pair's size) as a capacitive load
Cmp mid_p 0 15f
Cmn mid_n 0 15f
{chr(10).join(f"Cp{k}{s} pls{k}{s} 0 15f" for k in range(4) for s in "pn")}
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vinj inj_en 0 {vdd}
Vskip inj_skip 0 0
{chr(10).join(f"Vtr{b} trim{b} 0 pwl({' '.join(pwl[b])})" for b in range(ld.TRIM_BITS))}
{ld.reference(t_first, FREF, HOLD * n + 1)}{ld.tran(STEP, t_stop, ['v(inp)', 'v(inn)', 'v(mid_p)', 'v(mid_n)', 'v(pls0p)', 'v(pls0n)'])}.control
run
{wrdata('trim_wave.txt', [('inp', 'inn'), ('mid_p', 'mid_n'), ('pls0p', 'pls0n')])}.endc
.end
"""
    kb.ngspice(deck, "trim")
    t, w = read_wave(kb.run_dir() / "trim_wave.txt", ["ref", "mid", "pls"])
    rx = crossings(t, w["ref"])
    mx = crossings(t, w["mid"])
    half = (float(np.max(w["pls"])) + float(np.min(w["pls"]))) / 2
    up, dn = crossings(t, w["pls"] - half, True), crossings(t, w["pls"] - half, False)
    out, centre = {}, {}
    for i, code in enumerate(codes):
        edge = rx[(rx > t_first + HOLD * (i + 1) * period - 0.3e-9) & (rx < t_first + HOLD * (i + 1) * period + 0.3e-9)]
        if len(edge) != 1:
            raise kb.BenchError(f"trim run: no reference edge for code {code}")
        m = mx[(mx > edge[0]) & (mx < edge[0] + period / 2)]
        if len(m) == 0:
            raise kb.BenchError(f"trim run: no mid edge for code {code}")
        out[code] = m[0] - edge[0]
        u, d = up[(up > edge[0]) & (up < edge[0] + 0.5e-9)], dn[(dn > edge[0]) & (dn < edge[0] + 0.6e-9)]
        if len(u) == 0 or len(d) == 0:
            raise kb.BenchError(f"trim run: no pulse after the edge of code {code}")
        centre[code] = (u[0] + d[0]) / 2 - edge[0]
    return out, centre


TRIM_CODES = [ld.TRIM_MID, 0] + [1 << b for b in range(ld.TRIM_BITS)] + [(1 << ld.TRIM_BITS) - 1]


def choose_trim(delays, offset):
    """The code whose mid edge cancels the sampler's offset at the locked
    phase (a later mid edge moves the clock later): each bit's weight from
    the trim run (trim_delays over TRIM_CODES), then the binary code nearest
    the offset. Returns the code and the move of pulse 0's centre from code
    TRIM_MID to it, by the same bits' weights (the trim's interpolator
    shares the pulse gate's bias line, design review F24)."""
    d, pc = delays
    weights = [d[1 << b] - d[0] for b in range(ld.TRIM_BITS)]
    model = lambda code: d[0] + sum(weights[b] for b in range(ld.TRIM_BITS) if (code >> b) & 1)
    pw = [pc[1 << b] - pc[0] for b in range(ld.TRIM_BITS)]
    pmodel = lambda code: pc[0] + sum(pw[b] for b in range(ld.TRIM_BITS) if (code >> b) & 1)
    span = (d[(1 << ld.TRIM_BITS) - 1] - d[0], model((1 << ld.TRIM_BITS) - 1) - d[0])
    want = d[ld.TRIM_MID] + offset
    code = min(range(1 << ld.TRIM_BITS), key=lambda c: abs(model(c) - want))
    shift = pmodel(code) - pmodel(ld.TRIM_MID)
    print(f"# trim: bit weights {[round(x * 1e12, 3) for x in weights]} ps; range {span[0] * 1e12:.2f} ps "
          f"(sum of the bits {span[1] * 1e12:.2f} ps); offset at code {ld.TRIM_MID} {offset * 1e12:+.2f} ps: code {code}, "
          f"residue {(want - model(code)) * 1e12:+.2f} ps by the bits' sum; pulse 0's centre over the codes "
          f"{min(pc.values()) * 1e12:.2f}..{max(pc.values()) * 1e12:.2f} ps after the edge, moved "
          f"{shift * 1e12:+.3f} ps from code {ld.TRIM_MID}")
    return code, shift


# ---------------------------------------------------------------- 2, 3. whole multiplier
# The eight outputs as single-ended vectors first: kabel_meas takes a phase as
# two vectors, --sig P,N (vectors 2k+1 and 2k+2 for output k); the rest as
# differences.
WAVES = [(f"o{k}{side}", None) for k in range(8) for side in "pn"] + [
    ("xtop.pls0p", "xtop.pls0n"), ("xtop.tsn", "xtop.tsp"), ("xtop.ck_p", "xtop.ck_n"), ("xtop.q_p", "xtop.q_n"),
    ("inp", "inn"), ("vdd_osc", None), ("vtune", None)]
WAVE_NAMES = [f"o{k}{side}" for k in range(8) for side in "pn"] + ["pls", "data", "ck", "q", "ref", "vdd_osc", "vtune"]


def read_run_wave():
    """The run's wave file, with each output's difference added as o0..o7."""
    t, w = read_wave(kb.run_dir() / "run_wave.txt", WAVE_NAMES)
    for k in range(8):
        w[f"o{k}"] = w[f"o{k}p"] - w[f"o{k}n"]
    return t, w
PROBES = ["vppor", "vppor_c", "vpbias_d", "vpbias_c", "vpref", "vppg_c", "vppg_d", "vposc_d", "vposc_c", "vpt4", "vpsam", "vpd4", "vpd7",
          "vpcc_c", "vpcc_d", "vppr", "vpdes", "vpdac"]


def probe_rail(name):
    return "vdd" if name.endswith("_d") or name in ("vppor", "vppr", "vpdes", "vpdac") else "vcc"


def whole_deck(vdd, vcc, title, logic, ref, vt, t_stop, trim, measures=""):
    saves = sorted({f"v({n})" for p in WAVES for n in p if n} | {"i(vsvdd)", "i(vsvcc)", "i(vsosc)"}
                   | {f"i(v.xtop.{p})" for p in PROBES})
    return (ld.head(title) + ld.supplies(vdd, vcc) + ld.loads() + ld.top() + ld.trim_sources(trim) + "Vskip inj_skip 0 0\n"
            + logic + ref + ld.vtune_preset(vt) + ld.kick("xtop.xosc.") + ld.tran(STEP, t_stop, saves)
            + ".control\nrun\nrusage time accept\n" + wrdata("run_wave.txt", WAVES) + measures + ".endc\n.end\n")


def ref_edges(t, ref, t_from):
    """The reference's rising edges after t_from: each rise through +0.1 V,
    back to its zero crossing."""
    zero = crossings(t, ref, rising=True)
    return np.array([zero[zero < u].max() for u in crossings(t, ref - 0.1, rising=True)
                     if u > t_from and len(zero[zero < u])])


def whole_free(vdd, vcc, band, word, vt, trim, so):
    """The short run of the whole multiplier (design review F14, F23): the
    locked run's own deck, the logic in d_cosim warm-started at the preset
    word, the reference from T_WREF, run until just after the first pulse,
    which comes when the logic raises inj_en (its first TRACK cycle) and the
    pulse generator retimes it. Until then the oscillator runs free in the
    very state the locked run's first pulse meets: the reference path
    running and settled, vtune as the DAC and the varactors have moved it
    since the preset (doc/failures.md, 48 and 57). From it: output 0's
    frequency over the reference period before the first pulse (each of its
    crossings against the one 28 cycles later: the reference's edges move
    the phase by a few tenths of a ps within the period, which a line fit
    over part of a period reads as up to 1 MHz of error), output 0's crossing
    against the first pulse's centre (its crossings over the 1 ns before the
    pulse, fitted and carried to the centre), the pulse's delay from its
    reference edge and the sampler clock's. The locked phase (output 0's
    crossing against the pulse centre at lock) comes from the oscillator
    level's phase response: a relation between the pulse and the
    oscillator, not an absolute delay."""
    t_stop = T_WREF + N_PRE * T_REF + 0.5e-9

    deck = whole_deck(vdd, vcc, "kabel-octa loop bench: whole multiplier to its first pulses",
                      ld.cosim_logic(band, word, so, vdd), ld.reference(T_WREF, FREF, N_PRE + 1), vt,
                      t_stop, trim)
    text, seconds, tries = op_retry(deck, "whole_free", 30)
    t, w = read_run_wave()
    ref_x = ref_edges(t, w["ref"], T_WREF - 0.1e-9)
    pls = w["pls"]
    base = float(np.median(pls[(t > T_WREF) & (t < T_WREF + T_REF)]))
    peak = float(np.max(pls[t > T_WREF]))
    half = (base + peak) / 2
    up, dn = crossings(t, pls - half, True), crossings(t, pls - half, False)
    has = [bool(len(up[(up > rx) & (up < rx + 0.5e-9)])) for rx in ref_x]
    if peak - base < 0.3 or True not in has:
        raise kb.BenchError(f"the short run shows no pulse within {N_PRE} reference edges (pulse line moved "
                            f"{peak - base:.3f} V)")
    i1 = has.index(True)
    rx = ref_x[i1]
    u, d = up[(up > rx) & (up < rx + 0.5e-9)], dn[(dn > rx) & (dn < rx + 0.6e-9)]
    if len(u) != 1 or len(d) != 1 or d[0] < u[0]:
        raise kb.BenchError(f"the short run's first pulse: {len(u)} rising and {len(d)} falling crossings of {half:.3f} V")
    centre = (u[0] + d[0]) / 2
    x0 = crossings(t, w["o0"])
    # frequency: each crossing of the period before the pulse against the one 28 later
    first = x0[(x0 > centre - 2 * T_REF - 0.05e-9) & (x0 < centre - T_REF - 0.05e-9)]
    spans = [x0[np.argmin(abs(x0 - (x + T_REF)))] - x for x in first]
    if len(first) < 10 or any(abs(sp - T_REF) > 0.25 / F_TARGET for sp in spans):
        raise kb.BenchError(f"the short run: output 0 shows {len(first)} crossings in the period before the one before "
                            "the first pulse, or no regular one a reference period later")
    T = float(np.mean(spans)) / NMUL
    # output 0's crossing against the pulse centre, from the last ns before it
    xs = x0[(x0 > centre - START_FIT) & (x0 < centre - START_GAP)]
    ts, Ts = line_fit(xs, T)
    e0 = float(wrap(ts + round((centre - ts) / Ts) * Ts - centre, T))
    ckx = crossings(t, w["ck"], rising=True)
    c = ckx[(ckx > rx) & (ckx < rx + T_REF / 2)]
    if len(c) == 0:
        raise kb.BenchError("the short run's sampler clock does not rise after the first pulse's edge")
    print(f"# whole multiplier to its first pulse ({t_stop * 1e9:.2f} ns, {seconds:.0f} s, trim {trim}): the first "
          f"pulse after reference edge {i1}, its centre {(centre - rx) * 1e12:.2f} ps after the edge, "
          f"{(d[0] - u[0]) * 1e12:.1f} ps wide; output 0 free-running before it at {1 / T / 1e9:.6f} GHz "
          f"({(1 / T - F_TARGET) / 1e6:+.3f} MHz), crossing {e0 * 1e12:+.2f} ps after the pulse centre; sampler clock "
          f"{(c[0] - rx) * 1e12:.2f} ps after the edge")
    return dict(f=1 / T, T=T, e0=e0, centre=centre, rx=rx, i1=i1, vt=vt, word=word, tries=tries,
                delay=centre - rx, ck=c[0] - rx)


def build_cosim():
    folder = kb.run_dir() / "cosim"
    folder.mkdir(exist_ok=True)
    sources = [kb.ROOT / "rtl" / name for name in ("kabel_ctrl_cosim.sv", "kabel_ctrl.sv", "kabel_track.sv", "kabel_sdm.sv")]
    done = subprocess.run(["ngspice", "--", "vlnggen", "--top-module", "kabel_ctrl_cosim", *map(str, sources)],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    built = folder / ".so"
    if done.returncode != 0 or not built.exists():
        raise kb.BenchError(f"vlnggen failed: {done.stdout[-300:]} {done.stderr[-300:]}")
    target = folder / "kabel_ctrl_cosim.so"
    built.replace(target)
    return target


CURRENTS = ["vsvdd", "vsvcc", "vsosc"] + [f"v.xtop.{p}" for p in PROBES]


def main_run(vdd, vcc, band, word, vt, t_first, so, trim, i1):
    """The locked run: the reference from t_first, the logic's warm start
    raising inj_en at its first TRACK cycle (the reset synchroniser's third
    CLK125 edge), the first pulse at the reference edge after the pulse
    generator's retiming, at reference edge i1 as in the short run (the same
    logic from the same operating point: the count of edges is the logic's);
    CYCLES cycles from there and one to spare. The supplies' and the blocks'
    currents go to a second file (run_currents.txt), averaged over the
    measured cycles in measure()."""
    t_stop = t_first + (i1 + CYCLES + 1) * T_REF + 0.3e-9
    currents = "wrdata run_currents.txt " + " ".join(f"i({c})" for c in CURRENTS) + "\n"
    deck = whole_deck(vdd, vcc, "kabel-octa loop bench: the locked run", ld.cosim_logic(band, word, so, vdd),
                      ld.reference(t_first, FREF, N_PRE + CYCLES + 2), vt, t_stop, trim, currents)
    text, seconds, tries = op_retry(deck, "run", 90)
    return text, seconds, t_stop, tries


def reorder(text, seed):
    """The same deck with its top-level element lines (each with its '+'
    continuations) in another order, by a fixed seed: every element, value
    and node is kept, so the circuit is the same; only the order in which
    ngspice builds its matrix changes. Control, option and include lines and
    subcircuit bodies stay where they are."""
    lines = text.split("\n")
    head, groups, tail, depth = [], [], [], 0
    i = 0
    while i < len(lines):
        line = lines[i]
        low = line.strip().lower()
        if low.startswith(".control") or low.startswith(".options") or low.startswith(".tran") or low.startswith(".save"):
            tail = lines[i:]
            break
        if low.startswith(".subckt"):
            depth += 1
        if depth or not line.strip() or low.startswith(("*", ".")):
            head.append(line)
            if low.startswith(".ends"):
                depth -= 1
            i += 1
            continue
        group = [line]
        while i + 1 < len(lines) and lines[i + 1].startswith("+"):
            i += 1
            group.append(lines[i])
        groups.append(group)
        i += 1
    order = np.random.default_rng(seed).permutation(len(groups))
    return "\n".join(head + [ln for j in order for ln in groups[j]] + tail)


def op_retry(deck, name, minutes):
    """Run deck, and if ngspice finds no DC operating point, the same deck
    with its own element lines in another order (reorder, seeds 1, 2, ...),
    at most OP_TRIES decks. The whole deck's operating point lies at the
    edge of Newton's reach and comes and goes with the order of the netlist,
    not with the circuit (design review F22; doc/failures.md, 35, 54 and 56:
    the same deck converged or not with its sources renamed or reordered);
    every deck tried is the same circuit, and the bench prints how many it
    took. The repair is the next issue's (signoff/pending, whole_deck_op).
    Any other failure ends the bench. Returns (log, seconds, tries)."""
    for i in range(OP_TRIES):
        text = deck if i == 0 else reorder(deck, i)
        try:
            log, seconds = kb.ngspice(text, name, minutes=minutes)
        except kb.BenchError as error:
            if "operating point" in str(error) or "Transient op failed" in str(error):
                print(f"# {name}: no operating point with the deck's lines in order {i} ({error})"[:300])
                continue
            raise
        if i:
            print(f"# {name}: operating point found with the deck's lines in order {i}, the {i + 1}th deck")
        return log, seconds, i + 1
    raise kb.BenchError(f"{name}: no operating point in {OP_TRIES} orders of the deck")


# ---------------------------------------------------------------- body
def body():
    name, vdd, vcc, temp = kb.corner()
    start = time.time()
    so = build_cosim()
    # three workers: the phase response must not queue behind a trim run
    # that is still going when the short run starts
    with ThreadPoolExecutor(max_workers=3) as background:
        # beside the band search: the DAC's levels and the trim run, which
        # need nothing from it
        levels_run = background.submit(dac_levels, vdd)
        trim_run = background.submit(trim_delays, vdd, vcc, TRIM_CODES)
        band, vt, slope = preset(vdd, vcc)
        levels = levels_run.result()
        word, vt_word = word_for(vt, levels)
        # beside the short run: the oscillator level's phase response, which
        # gives the sampler's offset at the locked phase (the trim for the
        # locked run) and beta_pre. The short run runs at the middle trim code;
        # the trim moves pulse 0's centre (shift), which the aim carries.
        osc_run_ = background.submit(phase_response, vdd, vcc, band, vt_word, F_TARGET)
        free = whole_free(vdd, vcc, band, word, vt_word, ld.TRIM_MID, so)
        osc = osc_run_.result()
        trim, shift = choose_trim(trim_run.result(), osc["offset"])
    print(f"# the short run against the oscillator level: pulse centre {free['delay'] * 1e12:.2f} against "
          f"{osc['delay'] * 1e12:.2f} ps after the reference edge, sampler clock {free['ck'] * 1e12:.2f} against "
          f"{osc['ck'] * 1e12:.2f} ps")
    # the word corrected once by the oscillator level's slope
    miss = free["f"] - F_TARGET
    word, vt_new = word_for(free["vt"] - miss / slope, levels)
    df = slope * (vt_new - free["vt"])
    # the run's start error (output 0 at the first pulse, against its final
    # phase, both read against the reference edges): the short run's, with
    # output 0 moved by the corrected frequency from the start (an edge at
    # time t comes t df/f later); the locked phase: the oscillator level's
    # (output 0 against the pulse centre at zero frequency error) on the
    # whole deck's pulse centre, moved by the trim's move of the pulse and
    # by the frequency error the word leaves ((df/f) T_ref / beta earlier
    # for a faster oscillator); and the reference moved by delta (a later
    # reference: output 0 earlier against it)
    resid = free["f"] + df - F_TARGET
    x_run = free["e0"] + free["centre"] - free["rx"] - free["centre"] * df / free["f"]
    lock_run = osc["e_lock"] + free["delay"] + shift - resid / F_TARGET * T_REF / osc["beta"]
    delta = float(wrap(x_run - lock_run - START_LATE, 1 / F_TARGET))
    t_first = T_WREF + delta
    print(f"# preset: band {band}, word {word} (code {word >> 6}, vtune {vt_new:.5f} V), trim {trim}; the whole "
          f"multiplier was {miss / 1e6:+.3f} MHz off before its first pulse at word {free['word']}; first reference "
          f"edge at {t_first * 1e9:.4f} ns, output 0 aimed {START_LATE * 1e12:.1f} ps late against the locked phase at "
          f"the first pulse; {time.time() - start:.0f} s before the run")
    text, seconds, t_stop, tries = main_run(vdd, vcc, band, word, vt_new, t_first, so, trim, free["i1"])
    fig = measure(text, t_first, osc, vdd, vcc)
    fig["s_per_cycle"] = seconds / (t_stop / T_REF)
    fig["mem_peak_mb"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    fig["trim"] = float(trim)
    fig["band"] = float(band)
    fig["word"] = float(word)
    fig["op_tries"] = float(tries + free["tries"])
    print(f"# run: {seconds:.0f} s of ngspice for {t_stop * 1e9:.2f} ns; bench {time.time() - start:.0f} s")
    return fig


def measure(text, t_first, osc, vdd, vcc):
    wave = kb.run_dir() / "run_wave.txt"
    t, w = read_run_wave()
    # the reference's edges and the pulses of the run: the first pulse comes
    # when the logic raises inj_en (its first TRACK cycle); from there a pulse
    # after every edge. Cycle 0 is the edge of the first pulse.
    ref_all = ref_edges(t, w["ref"], t_first - 0.1e-9)
    after = t > ref_all[0]
    half = (float(np.max(w["pls"][after])) + float(np.min(w["pls"][after]))) / 2
    up, dn = crossings(t, w["pls"] - half, True), crossings(t, w["pls"] - half, False)
    has = [bool(len(up[(up > rx) & (up < rx + 0.5e-9)])) for rx in ref_all]
    if not any(has):
        raise kb.BenchError("the run shows no injection pulse")
    i1 = has.index(True)
    if i1 > N_PRE or len(ref_all) - i1 < CYCLES:
        raise kb.BenchError(f"the first pulse comes after reference edge {i1}, later than the {N_PRE} the run allows "
                            f"({len(ref_all)} edges)")
    ref_x = ref_all[i1:]
    print(f"# the first pulse after reference edge {i1} ({ref_x[0] * 1e9:.3f} ns), the reference running from "
          f"{ref_all[0] * 1e9:.3f} ns")
    centres = []
    for rx in ref_x[:CYCLES]:
        u, d = up[(up > rx) & (up < rx + 0.5e-9)], dn[(dn > rx) & (dn < rx + 0.6e-9)]
        if len(u) == 0 or len(d) == 0:
            raise kb.BenchError(f"no injection pulse after the reference edge at {rx * 1e9:.3f} ns")
        centres.append((u[0] + d[0]) / 2)
    centres = np.array(centres)
    t_w0, t_w1 = ref_x[SETTLE], ref_x[SETTLE] + MEASURED * T_REF
    # the specification's figures on each of the eight phases
    fig, worst = {}, {"freq_err_ppm": 0.0, "spur_dbc": -1e9, "dj_pp_ps": 0.0, "dj4_pp_ps": 0.0}
    for k in range(8):
        sig = ["--sig", f"{2 * k + 1},{2 * k + 2}"]
        window = ["--from", t_w0, "--to", t_w1]
        fr = kb.kabel_meas(["freq", wave, *sig, *window, "--fref", FREF, "--n", NMUL])
        sp = kb.kabel_meas(["spur", wave, *sig, *window, "--fref", FREF, "--n", NMUL])
        d1 = kb.kabel_meas(["dj", wave, *sig, *window, "--fref", FREF, "--n", NMUL, "--t0", ref_x[0], "--fold", 1])
        d4 = kb.kabel_meas(["dj", wave, *sig, "--from", t_w0, "--to", t_w0 + min(28, MEASURED // 4 * 4) * T_REF, "--fref", FREF, "--n", NMUL,
                            "--t0", ref_x[0], "--fold", 4])
        worst["freq_err_ppm"] = max(worst["freq_err_ppm"], fr["freq_err_ppm"])
        worst["spur_dbc"] = max(worst["spur_dbc"], sp["spur_dbc"])
        worst["dj_pp_ps"] = max(worst["dj_pp_ps"], d1["dj_pp_ps"])
        worst["dj4_pp_ps"] = max(worst["dj4_pp_ps"], d4["dj_pp_ps"])
        print(f"# phase {k}: {fr['freq_ghz']:.6f} GHz, {fr['freq_err_ppm']:.3f} ppm, spur {sp['spur_dbc']:.2f} dBc, "
              f"dj {d1['dj_pp_ps']:.3f} ps, dj4 {d4['dj_pp_ps']:.3f} ps")
    fig.update(worst)
    # the eight outputs' dj split into the ring's common part and each
    # output's spacing part (design review F20), the folded patterns in djparts.csv
    parts = kb.kabel_meas(["djparts", wave, *[a for k in range(8) for a in ("--sig", f"{2 * k + 1},{2 * k + 2}")],
                           "--from", t_w0, "--to", t_w1, "--fref", FREF, "--n", NMUL, "--t0", ref_x[0],
                           "--table", kb.run_dir() / "djparts.csv"])
    for key in [f"dj_out{k}_ps" for k in range(8)] + ["dj_common_ps", "dj_spacing_ps"]:
        fig[key] = parts[key]
    print("# dj parts: spacing part by output (ps) "
          + ", ".join(f"{k}: {parts[f'dj_spacing_out{k}_ps']:.3f}" for k in range(8) if f"dj_spacing_out{k}_ps" in parts)
          + f"; {parts.get('periods_used', float('nan')):.0f} periods")
    # output 0's phase error in each reference cycle: its edges against the
    # grid of 28 x fref anchored at that cycle's reference edge
    x0 = crossings(t, w["o0"])
    errs, after_pulse = [], []
    for c in range(CYCLES):
        a = ref_x[c]
        e = x0[(x0 >= a) & (x0 < a + T_REF)]
        if len(e) < NMUL - 1:
            raise kb.BenchError(f"output 0 has {len(e)} edges in reference cycle {c}")
        # circular mean over the cycle's edges (a phase near half a period
        # would split a plain mean of wrapped errors)
        ph = np.angle(np.mean(np.exp(2j * math.pi * F_TARGET * (e - a))))
        errs.append(float(ph / (2 * math.pi * F_TARGET)))
        if c >= SETTLE:
            # each edge's error by its place after the pulse: the sawtooth
            x = x0[(x0 > centres[c]) & (x0 <= centres[c] + T_REF)]
            after_pulse += [(j, x[j] - a) for j in range(len(x))]
    errs = np.array(errs)
    final = float(np.angle(np.mean(np.exp(2j * math.pi * F_TARGET * errs[SETTLE:]))) / (2 * math.pi * F_TARGET))
    errs = final + wrap(errs - final, 1 / F_TARGET)
    # the start error: output 0's edges between the kick's settling and the
    # first pulse, fitted and carried to the first pulse, against the final
    # phase (positive = late, as the aim)
    xs = x0[(x0 > centres[0] - START_FIT) & (x0 < centres[0] - START_GAP)]
    if len(xs) < 10:
        raise kb.BenchError(f"output 0 has {len(xs)} edges in the {START_FIT * 1e9:.1f} ns before the first pulse")
    ts, Ts = line_fit(xs, 1 / F_TARGET)
    at_pulse = ts + round((centres[0] - ts) / Ts) * Ts
    start_err = float(wrap(at_pulse - ref_x[0] - final, 1 / F_TARGET))
    fig["start_err_ps"] = start_err * 1e12
    outside = [c for c in range(CYCLES) if abs(errs[c] - final) > SETTLE_BAND]
    settle = float(outside[-1] + 1 if outside else 0)
    made = abs(start_err - START_LATE) <= START_BAND
    fig["settle_cycles"] = settle if made else float("nan")
    print(f"# start: output 0 {start_err * 1e12:+.3f} ps against the final phase at the first pulse (aimed "
          f"{START_LATE * 1e12:+.1f} ps; {1 / Ts / 1e9:.6f} GHz over the {len(xs)} edges before it); output 0 "
          f"{wrap(at_pulse - centres[0], 1 / F_TARGET) * 1e12:+.2f} ps after the first pulse centre, locked phase "
          f"{osc['e_lock'] * 1e12:+.2f} ps; the first pulse {(centres[0] - ref_x[0]) * 1e12:.2f} ps after its edge, the "
          f"train's {np.mean(centres[1:] - ref_x[1:CYCLES]) * 1e12:.2f} ps")
    print(f"# settle: {settle:.0f} cycles" + ("" if made else f", void: the start error is not within "
          f"{START_LATE * 1e12:.1f} +- {START_BAND * 1e12:.1f} ps"))
    for c in range(min(31, CYCLES)):
        print(f"# phase_error cycle {c}: {(errs[c] - final) * 1e12:+.4f} ps")
    # beta from the decay over cycles 0-10: e(c+1) = (1 - beta) e(c) against
    # the final phase, a least-squares fit through zero over the steps whose
    # two errors lie within +-BETA_BAND
    dev = errs[:SETTLE + 1] - final
    use = (np.abs(dev[:-1]) <= BETA_BAND) & (np.abs(dev[1:]) <= BETA_BAND)
    e0, e1 = dev[:-1][use], dev[1:][use]
    fig["beta"] = float(1 - np.dot(e0, e1) / np.dot(e0, e0)) if use.sum() >= 3 and np.dot(e0, e0) > 0 else float("nan")
    print(f"# beta from the decay: {use.sum()} of {SETTLE} steps used; the phase response's {osc['beta']:.3f}")
    # the sawtooth's slope: edge error against its place after the pulse
    j = np.array([p[0] for p in after_pulse], float)
    err = wrap(np.array([p[1] for p in after_pulse]) - final, 1 / F_TARGET)
    slope = np.polyfit(j, err, 1)[0]                    # seconds of error per edge
    fig["preset_err_mhz"] = abs(slope) * F_TARGET ** 2 / 1e6
    win = (t >= t_w0) & (t <= t_w1)
    fig["ripple_osc_mv"] = float(np.ptp(w["vdd_osc"][win])) * 1e3
    # the sampler: its sign half a period after each clock edge, and its null
    ck = crossings(t, w["ck"])
    ck = ck[(ck >= t_w0) & (ck < t_w1)]
    if len(ck) < MEASURED - 1:
        raise kb.BenchError(f"the sampler's clock shows {len(ck)} edges in the last {MEASURED} cycles")
    fig["bb_mean"] = float(np.mean([np.sign(np.interp(c + T_REF / 2, t, w["q"])) for c in ck]))
    dx = crossings(t, w["data"], rising=True)
    fig["null_offset_ps"] = float(np.mean([wrap(dx[np.argmin(abs(dx - c))] - c, 1 / F_TARGET) for c in ck])) * 1e12
    # power from the pads, and by block: each current's mean over the
    # measured cycles (trapezoids over the run's own time points)
    data = np.loadtxt(kb.run_dir() / "run_currents.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(CURRENTS):
        raise kb.BenchError(f"run_currents.txt: {data.shape} columns, not {2 * len(CURRENTS)}")
    tc, m = data[:, 0], (data[:, 0] >= t_w0) & (data[:, 0] <= t_w1)
    if m.sum() < 100:
        raise kb.BenchError("run_currents.txt does not span the measured cycles")
    mean = {c: float(np.trapezoid(data[m, 2 * i + 1], tc[m]) / (tc[m][-1] - tc[m][0])) for i, c in enumerate(CURRENTS)}
    rails = {"vdd": vdd, "vcc": vcc}
    p = -(mean["vsvdd"] * vdd + mean["vsvcc"] * vcc + mean["vsosc"] * vdd)
    fig["power_mw"] = p * 1e3
    for probe in PROBES:
        fig[f"p_{probe[2:]}_mw"] = abs(mean[f"v.xtop.{probe}"]) * rails[probe_rail(probe)] * 1e3
    fig["p_vdd_osc_mw"] = abs(mean["vsosc"]) * vdd * 1e3
    fig["beta_pre"] = osc["beta"]
    fig["lock_phase_ps"] = osc["e_lock"] * 1e12
    np.savetxt(kb.run_dir() / "phase_error.csv", np.column_stack([np.arange(CYCLES), (errs - final) * 1e12]),
               delimiter=",", header="cycle,phase_error_ps", comments="")
    return fig


if __name__ == "__main__":
    kb.main(body, FIGURES)
