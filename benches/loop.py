#!/usr/bin/env python3
"""kabel-octa bench loop: the whole transistor deck, locked, at one corner.

The procedure (issue: first closed loop; design review DR-9, DR-10):
1. Preset (short free-running oscillator runs: the oscillator level with the
   bias block and the DAC, injection idle): the bank code whose frequency at
   vtune = vdd/2 lies nearest 28 x fref, then the vtune that gives 28 x fref in
   that band (secant steps), then the 14-bit word whose DAC average gives that
   vtune (the DAC's DC levels at the two codes around it).
2. Pre-run: the whole deck with the logic's outputs held at the preset
   (injection enabled), started from .op and a 20 ps kick of current into
   core 0's base; the reference rests at its mean until 4.2 ns, then runs
   at (f + 70 MHz)/28 for 10 periods, so that the injection slips once
   across the oscillator's period. From it: the free-running frequency (if
   it misses 28 x fref by more than 0.3 MHz, the word is corrected by the
   fitted slope and the pre-run's free-running part repeated, twice at
   most), the oscillator's phase, the delay from a reference edge to the
   injection pulse's centre, and the kick of each injection against its
   phase: the phase response, whose stable zero is the locked phase and
   whose slope there is beta.
3. The run: the whole deck with the logic in d_cosim, warm-started at the
   preset, the same start; the reference, periodic from its first rising
   edge, is delayed so that the first injection lands on the locked phase
   predicted from the pre-run. 40 reference cycles from that edge. Cycles
   0-10 settle, 30 are measured.

Time steps (DR-10): trap integration at 50 steps an oscillator cycle (1.43
ps), in the pre-runs and the run. At 200 steps the whole deck costs about
40 ms of ngspice a step (ngspice's rusage over a 0.4 ns transient of the
whole deck with the bias, refbuf, pulsegen and sampler behavioural, tt,
2026-12-20): 2.6 hours for the run alone, beyond CI's time. The cycles are
never cut. The dj measure interpolates crossings between steps: on the behavioural view the same run
gave dj 0.309 ps at 200 steps and 0.330 ps at 50, dj4 0.319 and 0.343 ps,
spur -63.5 and -65.3 dBc (loop, KABEL_VIEW=behav, tt, 2026-12-20).

Figures of the run (last 30 reference cycles, the eight outputs at 15 fF a side):
  freq_err_ppm      |f - 28 fref| / (28 fref), straight-line fit of edge times,
                    the worst of the eight phases
  spur_dbc          largest sideband at +-k fref, k = 1..4, worst phase
  dj_pp_ps          periodic jitter folded over one reference period (the
                    specification's row), worst phase
  dj4_pp_ps         the same folded over four reference periods (second review
                    of the plan, case 3: patterns of the 125 MHz logic clock)
  power_mw          mean power from the three rails at the pads
  settle_slope_ppm  slope of the phase error over cycles 0-10, as ppm
  ripple_osc_mv     peak-to-peak of vdd_osc on the die (DR-11)
  bb_mean           mean of the sampler's sign (+1 = core 3 inverted positive)
  null_offset_ps    mean time of the sampler data's crossing after its clock
                    edge: the sampler null against the injection null (DR-3)
  p_<block>_mw      power by block, from the probes in each block's supply
  beta, lock_phase_ps  from the pre-run's phase response
  s_per_cycle       ngspice seconds per reference cycle of the run (DR-10)
"""

import math
import os
import subprocess
import time
import numpy as np

import kabel_bench as kb
import loop_deck as ld

FREF = 500e6
NMUL = 28
F_TARGET = NMUL * FREF
T_REF = 1 / FREF
CYCLES = 40
SETTLE = 10
FIGURES = ["freq_err_ppm", "spur_dbc", "dj_pp_ps", "dj4_pp_ps", "power_mw", "settle_slope_ppm", "ripple_osc_mv",
           "bb_mean", "null_offset_ps", "beta", "s_per_cycle"]
STEPS_PER_CYCLE = 50


# ---------------------------------------------------------------- helpers
def crossings(t, x, rising=True):
    s = (x[:-1] < 0) & (x[1:] >= 0) if rising else (x[:-1] > 0) & (x[1:] <= 0)
    j = np.where(s)[0]
    return t[j] - x[j] * (t[j + 1] - t[j]) / (x[j + 1] - x[j])


def line_fit(times, period_guess):
    """Fit t_n = t0 + n T to crossings (n from rounding): returns (t0, T)."""
    n = np.round((times - times[0]) / period_guess)
    T, t0 = np.polyfit(n, times, 1)
    return t0, T


def read_wave(path, names):
    data = np.loadtxt(path)
    t = data[:, 0]
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


# ---------------------------------------------------------------- 1. preset
def osc_deck(vdd, vcc, band, vt, t_stop, step):
    return f"""{kb.deck_head('kabel-octa loop bench: free-running oscillator')}
Xosc o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n t0p t0n tsp tsn
+ bd4 bd3 bd2 bd1 bd0 vtune pp pn mp mn rkp rkn en vbb vtn vbi vcs vdd_osc vdd vcc 0 oscillator
{kb.band_sources(band)}
Vtune vtune 0 {vt}
Vdd vdd 0 {vdd}
Vdo vdd_osc 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
{kb.bias_block()}
Vpp pp vbi pulse(0 0.3 10p 5p 5p 20p 10)
Vpn pn vbi pulse(0 -0.3 10p 5p 5p 20p 10)
Vmp mp vbi 0
Vmn mn vbi 0
{chr(10).join(f"Cl{k}{s} o{k}{s} 0 15f" for k in range(8) for s in "pn")}
Ct0p t0p 0 20f
Ct0n t0n 0 20f
Ctsp tsp 0 20f
Ctsn tsn 0 20f
Rrkp rkp vdd_osc 200
Rrkn rkn vdd_osc 200
.options method=trap
.tran {step} {t_stop} 0 {step}
.control
run
let d0 = v(o0p)-v(o0n)
meas tran ta when d0=0 rise=1 from=2.5n
meas tran tb when d0=0 rise=22 from=2.5n
let fosc = 21/(tb-ta)
print fosc
.endc
.end
"""


def osc_freq(vdd, vcc, band, vt, tag):
    text, _ = kb.ngspice(osc_deck(vdd, vcc, band, vt, 4.2e-9, 0.7e-12), f"preset_{tag}")
    return kb.measured(text, "fosc")


def preset(vdd, vcc):
    """(band, vtune, slope Hz/V) for 28 x fref, by short free-running runs."""
    mid = vdd / 2
    f = {}
    lo, hi = 0, 31            # code 0 is the highest frequency
    while hi - lo > 1:
        b = (lo + hi) // 2
        f[b] = osc_freq(vdd, vcc, b, mid, f"b{b}")
        if f[b] > F_TARGET:
            lo = b
        else:
            hi = b
    for b in (lo, hi):
        if b not in f:
            f[b] = osc_freq(vdd, vcc, b, mid, f"b{b}")
    band = min(f, key=lambda b: abs(f[b] - F_TARGET))
    print(f"# preset: band frequencies at vtune {mid:.2f} V: " + ", ".join(f"{b}: {f[b] / 1e9:.4f}" for b in sorted(f)))
    # secant on vtune
    v0, v1 = mid, mid + (0.1 if f[band] < F_TARGET else -0.1)
    f0, f1 = f[band], osc_freq(vdd, vcc, band, v1, "v1")
    for step in range(4):
        if abs(f1 - f0) < 1e3:
            break
        v2 = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, 0.02), vdd - 0.02)
        v0, f0, v1 = v1, f1, v2
        f1 = osc_freq(vdd, vcc, band, v1, f"v{step + 2}")
        print(f"# preset: band {band}, vtune {v1:.5f} V: {f1 / 1e9:.6f} GHz")
        if abs(f1 - F_TARGET) < 0.2e6:
            break
    slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 1e8
    if abs(f1 - F_TARGET) > 5e6:
        raise kb.BenchError(f"no vtune in band {band} reaches {F_TARGET / 1e9} GHz: {f1 / 1e9:.4f} GHz at {v1:.3f} V")
    return band, v1, slope


def dac_levels(vdd):
    """The DAC's DC output at every code, from one DC run of the dac block."""
    deck = f"""* kabel-octa loop bench: DAC levels
.include {kb.env('SIGNOFF_HEADER')}
.include {kb.netlist()}
Xdac c7 c6 c5 c4 c3 c2 c1 c0 vt vdd 0 dac
Vdd vdd 0 {vdd}
{chr(10).join(f"Vc{b} c{b} 0 0" for b in range(8))}
.control
set noaskquit
""" + "\n".join(
        "\n".join(f"alter vc{b} dc = {vdd * ((code >> b) & 1)}" for b in range(8)) + f"\nop\nlet lv{code} = v(vt)\nprint lv{code}"
        for code in range(256)) + "\n.endc\n.end\n"
    text, _ = kb.ngspice(deck, "dac_levels")
    return [kb.measured(text, f"lv{code}") for code in range(256)]


def word_for(vt, levels):
    for k in range(255):
        if levels[k] <= vt <= levels[k + 1]:
            frac = (vt - levels[k]) / (levels[k + 1] - levels[k])
            return int(round(64 * (k + frac))), levels[k] + round(64 * frac) / 64 * (levels[k + 1] - levels[k])
    raise kb.BenchError(f"vtune {vt:.4f} V lies outside the DAC's span {levels[0]:.4f}..{levels[255]:.4f} V")


# ---------------------------------------------------------------- 2. pre-run
WAVES = ["o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n", "o5p", "o5n", "o6p", "o6n", "o7p", "o7n",
         "xtop.xosc.b2p", "xtop.xosc.b2n", "xtop.pls_p", "xtop.pls_n", "xtop.tsn", "xtop.tsp", "xtop.ck_p", "xtop.ck_n",
         "xtop.q_p", "xtop.q_n", "vdd_osc", "vtune", "inp", "inn"]


def kick_line():
    """The start: 1 mA for 20 ps into core 0's base-coil end b0p, out of b0n
    (about 0.1 V on the base tank), from 10 ps. A current, not an .ic: the
    base coil is a short at DC, so a forced base voltage fights the coil's
    few ohms and the transient's operating point failed (doc/failures.md)."""
    return "Ikick xtop.xosc.b0n xtop.xosc.b0p pwl(0 0 10p 0 12p 1m 30p 1m 32p 0)"


T_PRE = 4.2e-9          # the pre-run's first reference edge
SLIP = 70e6             # the pre-run's injection runs this far above the oscillator
PRE_CYCLES = 10


def phase_at(times, period, when):
    """Fit t_n = t0 + n T to the crossings and return the crossing time nearest 'when'."""
    t0, T = line_fit(times, period)
    return t0 + round((when - t0) / T) * T, T


def prerun(vdd, vcc, band, code, vt, f_est, tag, cycles=PRE_CYCLES):
    """Whole deck, logic held at the preset, injection enabled, the reference
    at rest until T_PRE and then periodic at (f_est + SLIP)/28: the injection
    slips across the oscillator's whole period in about 10 cycles, sampling
    its phase response with the reference path in its steady state."""
    fref_pre = (f_est + SLIP) / NMUL
    t_stop = T_PRE + cycles / fref_pre + 0.3e-9
    step = 1 / (F_TARGET * STEPS_PER_CYCLE)
    deck = (ld.head("kabel-octa loop bench: pre-run", vdd, vcc, ld.run_top()) + ld.top() + ld.forced_logic(band, code, 1, 1)
            + ld.reference(T_PRE, fref_pre, cycles + 1) + f".ic v(vtune)={vt:.6f}\n" + kick_line() + "\n"
            + f".options method=trap\n.tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n.control\nrun\n"
            + "wrdata pre_wave.txt v(xtop.xosc.b2p)-v(xtop.xosc.b2n) v(xtop.pls_p)-v(xtop.pls_n) v(inp)-v(inn) "
            + "v(xtop.ck_p)-v(xtop.ck_n) v(xtop.tsn)-v(xtop.tsp)\n"
            + ".endc\n.end\n")
    text, seconds = kb.ngspice(deck, f"prerun_{tag}", minutes=180)
    t, w = read_wave(kb.run_dir() / "pre_wave.txt", ["c2", "pls", "ref", "ck", "data"])
    c2f = crossings(t, w["c2"], rising=False)        # core 2 inverted rises where core 2 falls
    free = c2f[(c2f > 2.5e-9) & (c2f < T_PRE - 0.05e-9)]
    if len(free) < 15:
        raise kb.BenchError(f"the oscillator did not start in the pre-run ({len(free)} crossings before the reference)")
    t0, T = line_fit(free, 1 / F_TARGET)
    if cycles == 0:
        # a repeat at a corrected word: the free-running part only
        print(f"# pre-run {tag} (free-running part only): f before the reference {1 / T / 1e9:.6f} GHz, {seconds:.0f} s")
        return dict(f_before=1 / T, t0=t0, T=T)
    # the reference's rising edges: for each rise through +0.1 V, the last
    # zero crossing before it (at rest the difference is zero, and its
    # numerical noise crosses zero too)
    zero = crossings(t, w["ref"], rising=True)
    ref_x = np.array([zero[zero < u].max() for u in crossings(t, w["ref"] - 0.1, rising=True)
                      if u > T_PRE and len(zero[zero < u])])
    amp = float(np.max(w["pls"][t > T_PRE]))
    up = crossings(t, w["pls"] - amp / 2, rising=True)
    dn = crossings(t, w["pls"] - amp / 2, rising=False)
    centres, delays = [], []
    # from the second edge: before the first, the reference rests at its mean
    # and the pulse generator's input is balanced, so its first pulse may be
    # partial (it lands on the locked phase in the run, where a kick is nil)
    for rx in ref_x[1:cycles]:
        u, d = up[(up > rx) & (up < rx + 0.4e-9)], dn[(dn > rx) & (dn < rx + 0.5e-9)]
        if len(u) == 0 or len(d) == 0:
            raise kb.BenchError(f"no injection pulse after the reference edge at {rx * 1e9:.3f} ns (pulse height {amp:.3f} V)")
        centres.append((u[0] + d[0]) / 2)
        delays.append(centres[-1] - rx)
    # the phase in each interval between pulses: the crossing nearest the next
    # pulse's centre, extrapolated from a fit inside the interval
    kicks = []
    for k in range(1, len(centres) - 1):
        before = c2f[(c2f > centres[k - 1] + 0.25e-9) & (c2f < centres[k] - 0.15e-9)]
        after = c2f[(c2f > centres[k] + 0.25e-9) & (c2f < centres[k + 1] - 0.15e-9)]
        if len(before) < 8 or len(after) < 8:
            continue
        pred, Tb = phase_at(before, T, centres[k])
        t_after, Ta = phase_at(after, T, pred)
        kicks.append(((pred - centres[k] + T / 2) % T - T / 2, t_after - pred))
    if len(kicks) < 6:
        raise kb.BenchError(f"only {len(kicks)} pulses of the pre-run could be read")
    e = np.array([k[0] for k in kicks])
    d = np.array([k[1] for k in kicks])
    w_ = 2 * math.pi / T
    A = np.column_stack([np.sin(w_ * e), np.cos(w_ * e), np.ones_like(e)])
    (a, b, c), *_ = np.linalg.lstsq(A, d, rcond=None)
    amp_k, ph = math.hypot(a, b), math.atan2(b, a)      # kick = amp_k sin(w e + ph) + c
    if amp_k <= 0:
        raise kb.BenchError("the injection gives no phase response in the pre-run")
    # c is the drift of the free-running oscillator between pulses that the
    # fit's crossing-to-crossing extrapolation leaves (near zero); the locked
    # phase is where the kick is zero and opposes the error
    if abs(c) >= amp_k:
        raise kb.BenchError(f"the injection's phase response (swing {amp_k * 1e12:.3f} ps, mean {c * 1e12:.3f} ps a pulse) "
                            "has no zero: it cannot hold the oscillator at this offset")
    x1 = math.asin(-c / amp_k)
    stable = [x for x in (x1, math.pi - x1) if math.cos(x) < 0][0]
    e_lock = ((stable - ph) / w_ / T + 0.5) % 1 * T - 0.5 * T
    beta = -amp_k * w_ * math.cos(stable)
    # free-running frequency during the injection window: from the periods
    # measured between pulses
    periods = []
    for k in range(1, len(centres) - 1):
        seg = c2f[(c2f > centres[k] + 0.25e-9) & (c2f < centres[k + 1] - 0.15e-9)]
        if len(seg) >= 8:
            periods.append(line_fit(seg, T)[1])
    f_free = 1 / float(np.mean(periods))
    # the sampler's clock after each reference edge, and the data's delay
    # from core 2's fall to the sampler's input (core 3, inverted: its rising
    # crossing, about 45 degrees later)
    ckx = crossings(t, w["ck"], rising=True)
    d_ck = float(np.mean([ckx[(ckx > rx) & (ckx < rx + T_REF / 2)][0] - rx for rx in ref_x[1:cycles]
                          if len(ckx[(ckx > rx) & (ckx < rx + T_REF / 2)])]))
    dx = crossings(t, w["data"], rising=True)
    late = c2f[c2f > T_PRE + 2e-9]
    d_data = float(np.median([dx[np.argmin(abs(dx - (c + 12e-12)))] - c for c in late]))
    print(f"# pre-run {tag}: f before the reference {1 / T / 1e9:.6f} GHz, f between pulses {f_free / 1e9:.6f} GHz "
          f"({(f_free - F_TARGET) / 1e6:+.3f} MHz), injection delay {np.mean(delays) * 1e12:.2f} ps (spread "
          f"{np.ptp(delays) * 1e12:.2f}), kicks {[(round(x * 1e12, 2), round(y * 1e12, 3)) for x, y in kicks]}, "
          f"lock at {e_lock * 1e12:.2f} ps, beta {beta:.3f}, {seconds:.0f} s")
    # at the locked phase the data crosses at centre + e_lock + d_data, the
    # clock at centre - delay + d_ck: the data's lead on the clock to null
    offset = e_lock + d_data + float(np.mean(delays)) - d_ck
    print(f"# pre-run {tag}: sampler clock {d_ck * 1e12:.2f} ps after the reference edge, data {d_data * 1e12:.2f} ps "
          f"after core 2's fall; at lock the data would cross {offset * 1e12:+.2f} ps after the clock")
    return dict(f_free=f_free, f_before=1 / T, t0=t0, T=T, delay=float(np.mean(delays)), e_lock=e_lock, beta=beta,
                offset=offset)


def trim_delays(vdd, vcc):
    """The replica's mid-pulse edge against its trim code: refbuf and one
    pulsegen with the reference running, one short run a code."""
    lines = []
    for code in range(16):
        lines += [f"alter vt{b} dc = {vdd * ((code >> b) & 1)}" for b in range(4)]
        lines += [f"tran 1p 7n 0 1p", "let dm = v(mid_p)-v(mid_n)", "let dr = v(inp)-v(inn)",
                  "meas tran tr when dr=0.05 rise=1 td=2.5n", "meas tran tm when dm=0.05 rise=1 td=2.9n",
                  f"let md{code} = tm - tr", f"print md{code}"]
    deck = f"""* kabel-octa loop bench: the replica's trim
.include {kb.env('SIGNOFF_HEADER')}
.include {kb.netlist()}
{kb.SHUNT}
Xref inp inn ref_p ref_n vcs vcc 0 refbuf
Xpg ref_p ref_n vdd vt3 vt2 vt1 vt0 pls_p pls_n mid_p mid_n vbi vcs vcc 0 pulsegen
{kb.bias_block()}Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
{chr(10).join(f"Vt{b} vt{b} 0 0" for b in range(4))}
* the loads of the replica's outputs in the whole multiplier, about
Cl1 pls_p 0 15f
Cl2 pls_n 0 15f
Cl3 mid_p 0 15f
Cl4 mid_n 0 15f
{ld.reference(1.0e-9, FREF, 4)}
.options method=trap
.control
{chr(10).join(lines)}
.endc
.end
"""
    text, _ = kb.ngspice(deck, "trim")
    return [kb.measured(text, f"md{code}") for code in range(16)]


# ---------------------------------------------------------------- 3. the run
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


def main_run(vdd, vcc, band, word, code, vt, t_first, so, trim):
    t_stop = t_first + CYCLES * T_REF + 0.3e-9
    step = 1 / (F_TARGET * STEPS_PER_CYCLE)
    probes = " ".join(f"v({n})" for n in WAVES)
    supplies = "i(vsvdd) i(vsvcc) i(vsosc)"
    blocks = ["vppor", "vppor_c", "vpbias_d", "vpbias_c", "vpref", "vppgi", "vppgr", "vposc_d", "vposc_c", "vpt4",
              "vpsam", "vpd4", "vpd7", "vpcc_c", "vpcc_d", "vppr", "vpdes", "vpdac"]
    t_w0 = t_first + SETTLE * T_REF
    meas = "\n".join(f"meas tran ib_{b} avg i(v.xtop.{b}) from={t_w0:.6e} to={t_w0 + 30 * T_REF:.6e}" for b in blocks)
    meas += "\n" + "\n".join(f"meas tran is_{s} avg i({s}) from={t_w0:.6e} to={t_w0 + 30 * T_REF:.6e}" for s in ("vsvdd", "vsvcc", "vsosc"))
    deck = (ld.head("kabel-octa loop bench: the locked run", vdd, vcc, ld.run_top()) + ld.top(trim) + ld.cosim_logic(band, word, so, vdd)
            + ld.reference(t_first, FREF, CYCLES + 2) + f".ic v(vtune)={vt:.6f}\n" + kick_line() + "\n"
            + f".options method=trap\n.tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n.control\nrun\n"
            + f"wrdata run_wave.txt {probes}\n{meas}\n.endc\n.end\n")
    text, seconds = kb.ngspice(deck, "run", minutes=240)
    return text, seconds, blocks


def body():
    name, vdd, vcc, temp = kb.corner()
    start = time.time()
    so = build_cosim()
    band, vt, slope = preset(vdd, vcc)
    levels = dac_levels(vdd)
    word, vt_word = word_for(vt, levels)
    code = word >> 6
    f_est = F_TARGET
    phase = {}
    for attempt in range(3):
        # the first pre-run maps the phase response; a repeat at a corrected
        # word runs only its free-running part (to the first reference edge):
        # the frequency between pulses is the repeat's free-running one plus
        # the difference that the first pre-run measured between the two
        # (the oscillator still settles its amplitude before the reference)
        if attempt == 0:
            pre = phase = prerun(vdd, vcc, band, code, vt_word, f_est, "0")
        else:
            again = prerun(vdd, vcc, band, code, vt_word, f_est, str(attempt), 0)
            pre = {**phase, **again, "f_free": again["f_before"] + phase["f_free"] - phase["f_before"]}
            print(f"# pre-run {attempt}: f between pulses, estimated {pre['f_free'] / 1e9:.6f} GHz "
                  f"({(pre['f_free'] - F_TARGET) / 1e6:+.3f} MHz)")
        f_est = pre["f_free"]
        miss = pre["f_free"] - F_TARGET
        if abs(miss) <= 0.3e6:
            break
        vt = vt_word - miss / slope
        word, vt_word = word_for(vt, levels)
        code = word >> 6
    else:
        raise kb.BenchError(f"the preset stays {miss / 1e6:.3f} MHz from 28 x fref after three pre-runs")
    # the first injection lands on the locked phase: core 2 falls through zero
    # e_lock after the pulse centre. Free-running, core 2 falls at t0 + n T.
    # the replica's trim that puts the sampler's clock on the data's crossing
    # at the locked phase: the bench stands in for the calibration that the
    # next logic issue builds (second review of the plan, case 1)
    mids = trim_delays(vdd, vcc)
    trim = min(range(16), key=lambda c: abs((mids[c] - mids[8]) - pre["offset"]))
    print(f"# trim: mid edge {[round((m - mids[8]) * 1e12, 2) for m in mids]} ps against code 8; "
          f"offset {pre['offset'] * 1e12:+.2f} ps: code {trim}, residue {(pre['offset'] - (mids[trim] - mids[8])) * 1e12:+.2f} ps")
    # the first pulse's centre c must satisfy (t0 + n T) - c = e_lock, and come
    # before the pre-run's own first edge so that both runs are alike up to it
    n = math.floor((T_PRE - pre["t0"] + pre["e_lock"]) / pre["T"]) - 1
    centre = pre["t0"] + n * pre["T"] - pre["e_lock"]
    t_first = centre - pre["delay"]
    print(f"# preset: band {band}, word {word} (code {code}, vtune {vt_word:.5f} V), first reference edge at "
          f"{t_first * 1e9:.4f} ns; {time.time() - start:.0f} s before the run")
    text, seconds, blocks = main_run(vdd, vcc, band, word, code, vt_word, t_first, so, trim)
    return measure(text, seconds, blocks, t_first, pre, vdd, vcc, trim)


def measure(text, seconds, blocks, t_first, pre, vdd, vcc, trim):
    wave = kb.run_dir() / "run_wave.txt"
    t_w0 = t_first + SETTLE * T_REF
    t_w1 = t_w0 + 30 * T_REF
    fig = {}
    worst = {"freq_err_ppm": 0.0, "spur_dbc": -1e9, "dj_pp_ps": 0.0, "dj4_pp_ps": 0.0}
    for k in range(8):
        sig = ["--sig", f"{2 * k + 1},{2 * k + 2}"]
        window = ["--from", t_w0, "--to", t_w1]
        fr = kb.kabel_meas(["freq", wave, *sig, *window, "--fref", FREF, "--n", NMUL])
        sp = kb.kabel_meas(["spur", wave, *sig, *window, "--fref", FREF, "--n", NMUL])
        d1 = kb.kabel_meas(["dj", wave, *sig, *window, "--fref", FREF, "--n", NMUL, "--t0", t_first, "--fold", 1])
        d4 = kb.kabel_meas(["dj", wave, *sig, "--from", t_w0, "--to", t_w0 + 28 * T_REF, "--fref", FREF, "--n", NMUL,
                            "--t0", t_first, "--fold", 4])
        worst["freq_err_ppm"] = max(worst["freq_err_ppm"], fr["freq_err_ppm"])
        worst["spur_dbc"] = max(worst["spur_dbc"], sp["spur_dbc"])
        worst["dj_pp_ps"] = max(worst["dj_pp_ps"], d1["dj_pp_ps"])
        worst["dj4_pp_ps"] = max(worst["dj4_pp_ps"], d4["dj_pp_ps"])
        print(f"# phase {k}: {fr['freq_ghz']:.6f} GHz, {fr['freq_err_ppm']:.3f} ppm, spur {sp['spur_dbc']:.2f} dBc, "
              f"dj {d1['dj_pp_ps']:.3f} ps, dj4 {d4['dj_pp_ps']:.3f} ps")
    fig.update(worst)
    t, w = read_wave(wave, WAVES)
    # settle: phase error of output 0 per reference cycle, cycles 0..10
    x0 = crossings(t, w["o0p"] - w["o0n"])
    errs = []
    for c in range(CYCLES):
        a = t_first + c * T_REF
        e = x0[(x0 >= a) & (x0 < a + T_REF)]
        if len(e) < NMUL - 1:
            raise kb.BenchError(f"output 0 has {len(e)} edges in reference cycle {c}")
        # against the ideal grid of 28 x fref anchored at the reference edge
        ideal = a + np.round((e - a) * F_TARGET) / F_TARGET
        errs.append(np.mean(((e - ideal) * F_TARGET + 0.5) % 1 - 0.5) / F_TARGET)
    slope = np.polyfit(np.arange(SETTLE + 1), np.array(errs[:SETTLE + 1]), 1)[0]
    fig["settle_slope_ppm"] = abs(slope) / T_REF * 1e6
    win = (t >= t_w0) & (t <= t_w1)
    fig["ripple_osc_mv"] = float(np.ptp(w["vdd_osc"][win])) * 1e3
    # sampler: sign of q half a period after each clock edge; null offset
    ck = crossings(t, w["xtop.ck_p"] - w["xtop.ck_n"])
    ck = ck[(ck >= t_w0) & (ck < t_w1)]
    q = w["xtop.q_p"] - w["xtop.q_n"]
    signs = [np.sign(np.interp(c + T_REF / 2, t, q)) for c in ck]
    fig["bb_mean"] = float(np.mean(signs)) if signs else float("nan")
    data = w["xtop.tsn"] - w["xtop.tsp"]
    dx = np.concatenate([crossings(t, data, True), crossings(t, data, False)])
    offs = [dx[np.argmin(abs(dx - c))] - c for c in ck]
    fig["null_offset_ps"] = float(np.mean(offs)) * 1e12 if offs else float("nan")
    # power
    p = -(kb.measured(text, "is_vsvdd") * vdd + kb.measured(text, "is_vsvcc") * vcc + kb.measured(text, "is_vsosc") * vdd)
    fig["power_mw"] = p * 1e3
    rail = {"vppor": vdd, "vppor_c": vcc, "vpbias_d": vdd, "vpbias_c": vcc, "vpref": vcc, "vppgi": vcc, "vppgr": vcc,
            "vposc_d": vdd, "vposc_c": vcc, "vpt4": vcc, "vpsam": vcc, "vpd4": vcc, "vpd7": vcc, "vpcc_c": vcc,
            "vpcc_d": vdd, "vppr": vdd, "vpdes": vdd, "vpdac": vdd}
    for b in blocks:
        fig[f"p_{b[2:]}_mw"] = abs(kb.measured(text, f"ib_{b}")) * rail[b] * 1e3
    fig["p_vdd_osc_mw"] = abs(kb.measured(text, "is_vsosc")) * vdd * 1e3
    fig["beta"] = pre["beta"]
    fig["lock_phase_ps"] = pre["e_lock"] * 1e12
    fig["s_per_cycle"] = seconds / (t_first / T_REF + CYCLES)
    fig["trim"] = float(trim)
    view = "behavioural view" if os.environ.get("KABEL_VIEW") == "behav" else "transistors"
    np.savetxt(kb.run_dir() / "phase_error.csv", np.column_stack([np.arange(len(errs)), np.array(errs) * 1e12]),
               delimiter=",", header=f"# view: {view}\ncycle,phase_error_ps", comments="")
    return fig


if __name__ == "__main__":
    kb.main(body, FIGURES)
