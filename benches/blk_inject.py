#!/usr/bin/env python3
"""kabel-octa development bench blk_inject: the injection into core 0 at the
oscillator level (design review F3, F15; doc/failures.md, 17).

The deck: the oscillator (top/oscillator.sp: osc_array, coils, the eight
output buffers loaded by 15 fF a side, the tap buffers loaded by 20 fF a
side), the pulse generator (blocks/pulsegen.sp) driven by an ideal CML
reference (vcc / vcc - 0.3 V, 12 ps 20-80% edges), its mid output into the
replica injection stage (osc_array) whose outputs carry the stage's own
120 ohm loads to vdd_osc (the fifth tapbuf's input coupling stands for
nothing more here), vtune held at vdd/2 (the DAC's level as an ideal
source), inj_skip low, trim at code 64. refc, the top's CMOS copy of the
reference (ref500), is an ideal 1.2 V wave rising 230 ps after each rising
crossing of ref and falling 1 ns later.

Bias stand-ins (the bias block's contract, design review F4): one DC run at
the corner gives Vbe of an npn13G2 Nx=1 at 0.5 mA and the gate voltage at
which an sg13_lv_nmos w=4u l=0.26u carries 0.25 mA with its drain at
0.175 V (the vtn reference's drain); then vbb = vbi = Vbe + 0.15 V,
vcs = Vbe + 0.30 V (0.3 V on every CML tail's R_E) and vtn are ideal
sources.

Steps (each one ngspice session, trap at 50 steps an oscillator cycle,
KLU, a .save list of the nodes measured):
1. band: the bank code whose free-running frequency at vtune = vdd/2 lies
   nearest 14 GHz (bisection, injection idle: inj_en low).
2. pull: the free-running frequency with injection idle (inj_en low, the
   pulse generator driving the pair's bases at rest) against the same deck
   with the pair's bases held at their rest levels by ideal sources (shorted
   at 14 GHz): pull_mhz = f(idle) - f(shorted) (doc/failures.md, 17).
3. slip: injection on, the reference at (f_idle + 60 MHz)/28 for 20
   periods, so that the pulse slips across the oscillator's whole period
   (the loop bench's pre-run method): for each pulse, the phase error of
   core 0 against the pulse centre before it and the kick the ring keeps
   (the mean of the four cores' steps), a two-harmonic series fitted to kick
   against error; its stable zero is the locked phase, the slope there is
   beta.

Figures:
  beta            share of a phase error that one injection removes (slope of
                  the phase response at its stable zero)
  lock_phase_ps   core 2's falling base crossing against the pulse centre at
                  the stable zero (the loop bench's convention; core 0's
                  rising crossing is printed beside it)
  kick_max_ps     amplitude of the fitted phase response
  pull_mhz        free-running frequency with the pulse generator idle on the
                  pair's bases, less the same with the bases shorted at rest
  f_idle_ghz      that free-running frequency
  band            the bank code used
"""

import math
import numpy as np

import kabel_bench as kb

NMUL = 28
F_TARGET = 14e9
STEPS_PER_CYCLE = 50
STEP = 1 / (F_TARGET * STEPS_PER_CYCLE)
SLIP = 60e6
PERIODS = 20
T_FREE = 5.5e-9           # free-running runs: frequency from T_FROM on (amplitude settled: at
T_FROM = 3.5e-9           # slow_hot the frequency still rose 44 MHz from 1.6-3.6 ns to 4-8 ns)
T_REF0 = 4.0e-9           # slip run: first reference edge
FIGURES = ["beta", "lock_phase_ps", "kick_max_ps", "pull_mhz", "f_idle_ghz", "band"]


# ---------------------------------------------------------------- helpers
def crossings(t, x, rising=True):
    s = (x[:-1] < 0) & (x[1:] >= 0) if rising else (x[:-1] > 0) & (x[1:] <= 0)
    j = np.where(s)[0]
    return t[j] - x[j] * (t[j + 1] - t[j]) / (x[j + 1] - x[j])


def line_fit(times, period_guess=None):
    """Fit t_n = t0 + n T to consecutive crossings (n from their median
    spacing, so a guess far off the period does not miscount cycles)."""
    step = float(np.median(np.diff(times)))
    n = np.round((times - times[0]) / step)
    T, t0 = np.polyfit(n, times, 1)
    return t0, T


def read_wave(path, names):
    data = np.loadtxt(path)
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def bias_levels():
    """Vbe of an npn13G2 Nx=1 at 0.5 mA, and vtn, at this corner."""
    text, _ = kb.ngspice(f"""* kabel-octa blk_inject: bias stand-ins
.include {kb.env('SIGNOFF_HEADER')}
Ib 0 b 0.5m
XQb b b 0 0 npn13G2 Nx=1
Vd d 0 0.175
XMn d g 0 0 sg13_lv_nmos w=4u l=0.26u
Vg g 0 0.6
.control
op
let vbe05 = v(b)
print vbe05
dc vg 0.3 1.1 0.0005
let idn = -i(vd)
meas dc vtn_g when idn=0.25e-3
.endc
.end
""", "bias_levels")
    return kb.measured(text, "vbe05"), kb.measured(text, "vtn_g")


def stand_ins(vbe, vtn):
    return (f"* bias stand-ins: vbb = vbi = Vbe + 0.15 V, vcs = Vbe + 0.3 V, vtn (see the header)\n"
            f"Vvbb vbb 0 {vbe + 0.15:.5f}\nVvbi vbi 0 {vbe + 0.15:.5f}\nVvcs vcs 0 {vbe + 0.30:.5f}\nVvtn vtn 0 {vtn:.5f}\n")


def reference(fref, t_first, periods):
    """Ideal CML reference (vcc / vcc - 0.3 V, 20 ps linear edges, 12 ps
    20-80%), resting at its mean until t_first, the middle of its first rising
    edge (a balanced operating point)."""
    tr = 20e-12
    per = 1 / fref
    pp, pn = ["0 {vcc-0.15}", f"{t_first - tr / 2:.6e} {{vcc-0.15}}"], ["0 {vcc-0.15}", f"{t_first - tr / 2:.6e} {{vcc-0.15}}"]
    # the first half edge starts from the mean
    pp, pn = ["0 {vcc-0.15}", f"{t_first:.6e} {{vcc-0.15}}", f"{t_first + tr / 2:.6e} {{vcc}}"], \
        ["0 {vcc-0.15}", f"{t_first:.6e} {{vcc-0.15}}", f"{t_first + tr / 2:.6e} {{vcc-0.3}}"]
    for k in range(periods):
        fall, rise = t_first + (k + 0.5) * per, t_first + (k + 1) * per
        pp += [f"{fall - tr / 2:.6e} {{vcc}}", f"{fall + tr / 2:.6e} {{vcc-0.3}}", f"{rise - tr / 2:.6e} {{vcc-0.3}}",
               f"{rise + tr / 2:.6e} {{vcc}}"]
        pn += [f"{fall - tr / 2:.6e} {{vcc-0.3}}", f"{fall + tr / 2:.6e} {{vcc}}", f"{rise - tr / 2:.6e} {{vcc}}",
               f"{rise + tr / 2:.6e} {{vcc-0.3}}"]
    rc = ["0 0"]
    for k in range(periods + 1):
        rise = t_first + k * per + 0.23e-9
        rc += [f"{rise - 15e-12:.6e} 0", f"{rise + 15e-12:.6e} {{vdd}}", f"{rise + 1e-9 - 15e-12:.6e} {{vdd}}",
               f"{rise + 1e-9 + 15e-12:.6e} 0"]
    return (f"Vrp ref_p 0 pwl({' '.join(pp)})\nVrn ref_n 0 pwl({' '.join(pn)})\n"
            f"Vrc refc 0 pwl({' '.join(rc)})\n")


WAVES = [("xosc.b0p", "xosc.b0n"), ("xosc.b1p", "xosc.b1n"), ("xosc.b2p", "xosc.b2n"), ("xosc.b3p", "xosc.b3n"),
         ("pls_p", "pls_n"), ("ref_p", "ref_n")]
WAVE_NAMES = ["c0", "c1", "c2", "c3", "pls", "ref"]


def deck(vdd, vcc, vbe, vtn, band, t_stop, inj, pulse, title):
    """pulse: 'pg' (the pulse generator drives the pair), 'short' (ideal rest
    levels on the pair's bases; the pulse generator drives a copy of the
    pair's input as its load)."""
    saves = sorted({f"v({n})" for p in WAVES for n in p})
    if pulse == "pg":
        pair = "pls_p pls_n"
        load = ""
    else:
        pair = "rp rn"
        load = ("* the pair's bases held at the pulse generator's rest levels (read at the operating point\n"
                "* of the same deck), shorted at 14 GHz; the generator drives a copy of the pair's input\n"
                "Erp rp 0 vol='v(pls_p)'\nErn rn 0 vol='v(pls_n)'\n")
    ref = reference((F_TARGET + SLIP) / NMUL, T_REF0, PERIODS) if inj else reference(1 / 1.0, 10.0, 0)
    return f"""{kb.deck_head(title)}
{stand_ins(vbe, vtn)}Vdd vdd 0 {vdd}
Vdo vdd_osc 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
Vinj inj_en 0 {vdd if inj else 0}
Vskip inj_skip 0 0
* trim at code 64
Vt6 trim6 0 {vdd}
{chr(10).join(f"Vt{b} trim{b} 0 0" for b in range(6))}
Vtune vtune 0 {vdd / 2}
{kb.band_sources(band)}
{ref}
Xpg ref_p ref_n refc inj_en inj_skip trim6 trim5 trim4 trim3 trim2 trim1 trim0 pls_p pls_n mp mn vbi vcs vdd vcc 0 pulsegen
{load}Xosc o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n t0p t0n tsp tsn
+ bd4 bd3 bd2 bd1 bd0 vtune {pair} mp mn rkp rkn en vbb vtn vbi vcs vdd_osc vdd vcc 0 oscillator
{chr(10).join(f"Cl{k}{s} o{k}{s} 0 15f" for k in range(8) for s in "pn")}
Ct0p t0p 0 20f
Ct0n t0n 0 20f
Ctsp tsp 0 20f
Ctsn tsn 0 20f
* the start: 1 mA for 20 ps into core 0's base-coil end after the operating point
Ikick xosc.b0n xosc.b0p pwl(0 0 10p 0 12p 1m 30p 1m 32p 0)
.options method=trap klu
.save {' '.join(saves)}
.tran {STEP:.4e} {t_stop:.4e} 0 {STEP:.4e}
.control
run
rusage time
wrdata inj_wave.txt {' '.join(f'v({a})-v({b})' for a, b in WAVES)}
.endc
.end
"""


def run(vdd, vcc, vbe, vtn, band, t_stop, inj, pulse, tag):
    text, seconds = kb.ngspice(deck(vdd, vcc, vbe, vtn, band, t_stop, inj, pulse, f"kabel-octa blk_inject: {tag}"),
                               tag, minutes=60)
    t, w = read_wave(kb.run_dir() / "inj_wave.txt", WAVE_NAMES)
    return t, w, seconds


def free_frequency(vdd, vcc, vbe, vtn, band, pulse, tag):
    t, w, seconds = run(vdd, vcc, vbe, vtn, band, T_FREE, False, pulse, tag)
    x = crossings(t, w["c0"])
    x = x[x > T_FROM]
    if len(x) < 20:
        raise kb.BenchError(f"{tag}: the oscillator did not start ({len(x)} crossings after {T_FROM * 1e9:.1f} ns)")
    _, T = line_fit(x, 1 / F_TARGET)
    print(f"# {tag}: band {band}, {1 / T / 1e9:.6f} GHz, {seconds:.0f} s")
    return 1 / T


def find_band(vdd, vcc, vbe, vtn):
    band, f = kb.band_bisect(lambda b: free_frequency(vdd, vcc, vbe, vtn, b, "pg", f"band_{b}"), F_TARGET)
    return band, f[band]


def slip(vdd, vcc, vbe, vtn, band, f_idle):
    fref = (f_idle + SLIP) / NMUL
    t_stop = T_REF0 + PERIODS / fref + 0.2e-9
    # the deck's reference runs at (F_TARGET + SLIP)/28: rebuild it at this run's rate
    text = deck(vdd, vcc, vbe, vtn, band, t_stop, True, "pg", "kabel-octa blk_inject: slip")
    text = text.replace(reference((F_TARGET + SLIP) / NMUL, T_REF0, PERIODS), reference(fref, T_REF0, PERIODS))
    out, seconds = kb.ngspice(text, "slip", minutes=90)
    t, w = read_wave(kb.run_dir() / "inj_wave.txt", WAVE_NAMES)
    T = 1 / f_idle
    c0 = crossings(t, w["c0"])
    c2f = crossings(t, w["c2"], rising=False)
    amp = float(np.max(w["pls"][t > T_REF0]))
    rest = float(np.median(w["pls"][t > T_REF0]))
    half = rest + (amp - rest) / 2
    up = crossings(t, w["pls"] - half, rising=True)
    dn = crossings(t, w["pls"] - half, rising=False)
    ref_x = crossings(t, w["ref"], rising=True)
    ref_x = ref_x[ref_x > T_REF0 - 5e-12]
    centres, widths = [], []
    for rx in ref_x[:PERIODS]:
        u, d = up[(up > rx) & (up < rx + 0.3e-9)], dn[(dn > rx) & (dn < rx + 0.4e-9)]
        if len(u) == 0 or len(d) == 0:
            raise kb.BenchError(f"no injection pulse after the reference edge at {rx * 1e9:.3f} ns")
        centres.append((u[0] + d[0]) / 2)
        widths.append(d[0] - u[0])
    # each core's phase before and after each pulse (line fits between
    # pulses, 0.25 ns clear of them), the kick the ring keeps: the mean of
    # the four cores' kicks (core 0 is kicked alone, and the ring shares the
    # step among its cores within a few hundred ps)
    xs = [crossings(t, w[f"c{k}"]) for k in range(4)]
    c2f = crossings(t, w["c2"], rising=False)
    errs, errs2, kicks = [], [], []
    for k in range(1, len(centres) - 1):
        ks, ok = [], True
        for n in range(4):
            before = xs[n][(xs[n] > centres[k - 1] + 0.25e-9) & (xs[n] < centres[k] - 0.15e-9)]
            after = xs[n][(xs[n] > centres[k] + 0.25e-9) & (xs[n] < centres[k + 1] - 0.15e-9)]
            if len(before) < 8 or len(after) < 8:
                ok = False
                break
            t0b, Tb = line_fit(before, T)
            pred = t0b + round((centres[k] - t0b) / Tb) * Tb
            t0a, Ta = line_fit(after, T)
            ks.append(t0a + round((pred - t0a) / Ta) * Ta - pred)
            if n == 0:
                e0 = (pred - centres[k] + T / 2) % T - T / 2
        before = c2f[(c2f > centres[k - 1] + 0.25e-9) & (c2f < centres[k] - 0.15e-9)]
        if not ok or len(before) < 8:
            continue
        t0b, Tb = line_fit(before, T)
        pred2 = t0b + round((centres[k] - t0b) / Tb) * Tb
        errs.append(e0)
        errs2.append((pred2 - centres[k] + T / 2) % T - T / 2)
        kicks.append(float(np.mean(ks)))
    if len(kicks) < 6:
        raise kb.BenchError(f"only {len(kicks)} pulses of the slip run could be read")
    # the phase response: kick against core 0's error, a two-harmonic
    # Fourier series (the response of a pulse half a cycle wide is not a pure
    # sinusoid); its stable zero (falling slope) is the locked phase
    e, d = np.array(errs), np.array(kicks)
    wv = 2 * math.pi / T
    cols = lambda x: np.column_stack([np.sin(wv * x), np.cos(wv * x), np.sin(2 * wv * x), np.cos(2 * wv * x),
                                      np.ones_like(x)])
    coef, *_ = np.linalg.lstsq(cols(e), d, rcond=None)
    rms = float(np.sqrt(np.mean((cols(e) @ coef - d) ** 2)))
    grid = np.linspace(-T / 2, T / 2, 4001)
    resp = cols(grid) @ coef
    zeros = [i for i in range(len(grid) - 1) if resp[i] > 0 >= resp[i + 1]]
    if not zeros:
        raise kb.BenchError(f"the phase response (from {resp.min() * 1e12:.3f} to {resp.max() * 1e12:.3f} ps) has no stable zero")
    i = min(zeros, key=lambda j: abs(grid[j]))
    e_lock = grid[i] - resp[i] * (grid[i + 1] - grid[i]) / (resp[i + 1] - resp[i])
    slope = float((cols(np.array([e_lock + 0.1e-12])) @ coef - cols(np.array([e_lock - 0.1e-12])) @ coef)[0] / 0.2e-12)
    beta = -slope
    amp_k = float((resp.max() - resp.min()) / 2)
    c = float(coef[4])
    # core 2's falling crossing at the locked phase: core 0's lock plus core 2's mean offset from core 0
    off2 = float(np.mean(((np.array(errs2) - e) + T / 2) % T - T / 2))
    e_lock2 = (e_lock + off2 + T / 2) % T - T / 2
    print(f"# slip: fref {fref / 1e6:.3f} MHz, widths {np.mean(widths) * 1e12:.2f} ps, "
          f"(core 0 error, ring kick) ps: {[(round(float(x) * 1e12, 2), round(float(y) * 1e12, 3)) for x, y in zip(e, d)]}, "
          f"{seconds:.0f} s")
    print(f"# slip: beta {beta:.4f}, core 0 rising crossing locked at {e_lock * 1e12:+.2f} ps from the pulse centre, "
          f"core 2 falling at {e_lock2 * 1e12:+.2f} ps; kick amplitude {amp_k * 1e12:.3f} ps, mean {c * 1e12:+.3f} ps, "
          f"fit rms {rms * 1e12:.3f} ps")
    return beta, e_lock, e_lock2, amp_k, float(np.mean(widths))


def body():
    name, vdd, vcc, temp = kb.corner()
    vbe, vtn = bias_levels()
    print(f"# stand-ins at {name}: Vbe {vbe:.4f} V, vbb = vbi {vbe + 0.15:.4f} V, vcs {vbe + 0.3:.4f} V, vtn {vtn:.4f} V")
    band, f_idle = find_band(vdd, vcc, vbe, vtn)
    f_short = free_frequency(vdd, vcc, vbe, vtn, band, "short", "pull_short")
    beta, lock0, lock2, kick, width = slip(vdd, vcc, vbe, vtn, band, f_idle)
    return {"beta": beta, "lock_phase_ps": lock2 * 1e12, "lock_phase_c0_ps": lock0 * 1e12,
            "kick_max_ps": kick * 1e12, "width_ps": width * 1e12, "pull_mhz": (f_idle - f_short) / 1e6, "f_idle_ghz": f_idle / 1e9,
            "band": float(band)}


if __name__ == "__main__":
    kb.main(body, FIGURES)
