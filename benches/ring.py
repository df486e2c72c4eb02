#!/usr/bin/env python3
"""kabel-octa development bench ring: the ring judged alone under ideal
injection (design review F20, F27; architecture, section Oscillator).

The oscillator level without the pulse generator: the oscillator
(top/oscillator.sp: osc_array, coils, the eight output buffers at 15 fF a
side, the tap buffers with stand-ins for the divider's and sampler's inputs),
the bias block, vtune and the bank code held by sources, ideal rails. The
injection pairs' bases are held at their rest levels (the pair fully steered,
as between pulses) and the injection is ideal, so that what the ring does
with a kick is known before any pulse generator is built:
  current      a differential current pulse (trapezoid, 5 ps edges, width at
               half height W) from each pulsed core's p base to its n base:
               it pulls the p base down, as the injection pair's tail does
               when a pulse steers it into that side;
  conductance  a conductance between each pulsed core's bases (a B source,
               i = g(t) (v(bp) - v(bn)), the same trapezoid in g): it pins
               the core's crossing and takes little amplitude.
Pulses repeat every 28 free-running periods (zero frequency offset), core k
delayed k T0/8 after core 0 in the lagging mode's order (stagger +1), the
other way (-1), or only core 0 pulsed (cores "0").

Steps (trap at 50 steps an oscillator cycle, KLU, .save of the measured
vectors, one transient a session):
1. free: 3.2 ns free-running, the frequency from 2 ns on, and core 0's
   negative base peak (a current pulse's zero-kick instant, where it only
   adds amplitude) and zero crossing (a conductance pulse's).
2. for each amplitude (KABEL_RING_AMPS), one run: the same start, then the
   pulses from T_PULSE at core 0's predicted instant plus KABEL_RING_OFFSET_PS
   (the start error) for KABEL_RING_PERIODS periods. The runs of the
   amplitudes go side by side (one ngspice thread each).

Figures, for each amplitude (suffix _a<i>, i = 0, 1, ...), from the last
KABEL_RING_READ periods:
  beta        the share of a phase error that one injection removes, from the
              run's own decay: e(c+1) = (1 - beta) e(c) on output 0's phase
              error per reference period against its final mean, over the
              periods whose error lies within 2.5 ps of it
  dj_out<k>_ps, dj_common_ps, dj_spacing_ps   dj of each output, the ring's
              common part and the largest spacing part (kabel_meas djparts;
              the folded patterns are in the run folder, djparts_a<i>.csv)
  dj_per_beta_ps   the worst output's dj over beta
  common_per_beta_ps, spacing_per_beta_ps
  amp_kick    the largest rise of core 0's base amplitude (peak-to-peak over
              each oscillator period) after a pulse, over its mean: dA/A
  amp_tau_ps  the amplitude's recovery: the time from the pulse until its
              excess falls to 1/e of its largest value (folded mean)
and f_free_ghz, amp_vppd (core 0's free-running base swing).

Knobs (a development bench; the defaults are the review's case of F27):
  KABEL_RING_KIND current|conductance, KABEL_RING_AMPS (mA or mS, commas),
  KABEL_RING_WIDTH_PS (35), KABEL_RING_STAGGER (+1, -1, 0 = core 0 only),
  KABEL_RING_BAND (15), KABEL_RING_VTUNE (0.62 V), KABEL_RING_PERIODS (30),
  KABEL_RING_READ (16), KABEL_RING_OFFSET_PS (5),
  KABEL_RING_VTN_MV (0: an offset on the cores' sink bias, for the
  amplitude-to-frequency sweep of the free-running run).
"""

import math
import os
import subprocess
import sys
import time

import numpy as np

import kabel_bench as kb

NMUL = 28
STEPS_PER_CYCLE = 50
F_NOM = 14e9
STEP = 1 / (F_NOM * STEPS_PER_CYCLE)
T_FREE = 6.0e-9          # free-running: the frequency from T_FIT on, once the amplitude has settled
T_FIT = 3.5e-9            # (the ring's frequency follows its amplitude while it settles)
T_PULSE = 6.2e-9          # first pulse (about)
EDGE = 5e-12

KIND = os.environ.get("KABEL_RING_KIND", "current")
AMPS = [float(a) for a in os.environ.get("KABEL_RING_AMPS", "2,3").split(",")]
WIDTH = float(os.environ.get("KABEL_RING_WIDTH_PS", "35")) * 1e-12
STAGGER = int(os.environ.get("KABEL_RING_STAGGER", "1"))
BAND = int(os.environ.get("KABEL_RING_BAND", "15"))
VTUNE = float(os.environ.get("KABEL_RING_VTUNE", "0.62"))
PERIODS = int(os.environ.get("KABEL_RING_PERIODS", "30"))
READ = int(os.environ.get("KABEL_RING_READ", "16"))
OFFSET = float(os.environ.get("KABEL_RING_OFFSET_PS", "5")) * 1e-12
VTN_MV = float(os.environ.get("KABEL_RING_VTN_MV", "0"))
CFRAC = float(os.environ.get("KABEL_RING_CFRAC", "0"))     # share of the charge into the collectors
GMIX = float(os.environ.get("KABEL_RING_GMIX", "0"))       # mS: a conductance pulse at each core's crossing beside the current
GWIDTH = float(os.environ.get("KABEL_RING_GWIDTH_PS", "18")) * 1e-12   # its width

BASES = [(f"xosc.b{k}p", f"xosc.b{k}n") for k in range(4)] + [(f"xosc.c{k}p", f"xosc.c{k}n") for k in range(4)]
OUTS = [(f"o{k}{s}", None) for k in range(8) for s in "pn"]


def crossings(t, x, rising=True):
    s = (x[:-1] < 0) & (x[1:] >= 0) if rising else (x[:-1] > 0) & (x[1:] <= 0)
    j = np.where(s)[0]
    return t[j] - x[j] * (t[j + 1] - t[j]) / (x[j + 1] - x[j])


def line_fit(times):
    step = float(np.median(np.diff(times)))
    n = np.round((times - times[0]) / step)
    T, t0 = np.polyfit(n, times, 1)
    return t0, T


def injection(pulse_t0, t_ref, amp, dt_c=0.0):
    """The ideal pulses: one source a pulsed core, first centre pulse_t0 (core 0);
    with KABEL_RING_CFRAC a share into the collectors, dt_c after the base's."""
    cores = [0] if STAGGER == 0 else [0, 1, 2, 3]
    scale = 4.0 if STAGGER == 0 else 1.0          # core 0 alone carries the four pulses' charge
    flat = max(WIDTH - EDGE, 1e-13)
    lines = []
    for k in cores:
        centre = pulse_t0 + STAGGER * k * (t_ref / NMUL) / 8
        td = centre - WIDTH / 2 - EDGE / 2
        if KIND == "current":
            if CFRAC < 1:
                lines.append(f"Iinj{k} xosc.b{k}p xosc.b{k}n pulse(0 {(1 - CFRAC) * scale * amp * 1e-3:.6e} {td:.6e} {EDGE:.3e} "
                             f"{EDGE:.3e} {flat:.6e} {t_ref:.9e})")
            if CFRAC > 0:
                lines.append(f"Icnj{k} xosc.c{k}p xosc.c{k}n pulse(0 {CFRAC * scale * amp * 1e-3:.6e} {td + dt_c:.6e} "
                             f"{EDGE:.3e} {EDGE:.3e} {flat:.6e} {t_ref:.9e})")
        if KIND == "conductance" or GMIX > 0:
            gamp, gc = (scale * amp, centre) if KIND == "conductance" else (scale * GMIX, centre + t_ref / NMUL / 4)
            gw = WIDTH if KIND == "conductance" else GWIDTH
            lines.append(f"Vg{k} g{k} 0 pulse(0 {gamp * 1e-3:.6e} {gc - gw / 2 - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
                         f"{max(gw - EDGE, 1e-13):.6e} {t_ref:.9e})")
            lines.append(f"Bg{k} xosc.b{k}p xosc.b{k}n i=v(g{k})*(v(xosc.b{k}p)-v(xosc.b{k}n))")
        if False:
            lines.append(f"Vg{k} g{k} 0 pulse(0 {scale * amp * 1e-3:.6e} {td:.6e} {EDGE:.3e} {EDGE:.3e} {flat:.6e} {t_ref:.9e})")
            lines.append(f"Bg{k} xosc.b{k}p xosc.b{k}n i=v(g{k})*(v(xosc.b{k}p)-v(xosc.b{k}n))")
    return "\n".join(lines) + "\n"


def deck(vdd, vcc, t_stop, inj_lines, title, wave):
    saves = sorted({f"v({n})" for p in BASES + OUTS for n in p if n})
    rest = kb.injection_rest()
    return f"""{kb.deck_head(title)}
Xbias vcs vbb vbi vtn0 vdd vcc 0 bias
* vtn to the cores' sinks, with the sweep's offset (0 for the pulsed runs)
Vvtn vtn vtn0 {VTN_MV * 1e-3:.4f}
{rest}Xosc o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n t0p t0n tsp tsn
+ band4 band3 band2 band1 band0 vtune {kb.PLS_NODES} mp mn rk_p rk_n osc_en
+ vbb vtn vbi vcs vdd_osc vdd vcc 0 oscillator
* stand-ins for what the tap buffers drive: div4's and the sampler's inputs, about 20 fF a side
Ct0p t0p 0 20f
Ct0n t0n 0 20f
Ctsp tsp 0 20f
Ctsn tsn 0 20f
{kb.band_sources(BAND, prefix='vbd', node='band')}
Vtune vtune 0 {VTUNE:.5f}
Vosc osc_en 0 {vdd}
Vdd vdd 0 {vdd}
Vdo vdd_osc 0 {vdd}
Vcc vcc 0 {vcc}
{chr(10).join(f"Cl{k}{s} o{k}{s} 0 15f" for k in range(8) for s in "pn")}
* the start: 1 mA for 20 ps into core 0's base-coil end after the operating point
Ikick xosc.b0n xosc.b0p pwl(0 0 10p 0 12p 1m 30p 1m 32p 0)
{inj_lines}.options method=trap klu
.save {' '.join(saves)}
.tran {STEP:.4e} {t_stop:.4e} 0 {STEP:.4e}
.control
run
rusage time
wrdata {wave} {' '.join(f'v({a})-v({b})' for a, b in BASES)} {' '.join(f'v({a})' for a, _ in OUTS)}
.endc
.end
"""


def read(path):
    data = np.loadtxt(path)
    t = data[:, 0]
    cols = [data[:, 2 * i + 1] for i in range(data.shape[1] // 2)]
    return t, cols


def amplitude(t, x, t_from, t_to, period):
    """Peak-to-peak of x over each oscillator period in the window: (centres, values)."""
    n = int((t_to - t_from) / period)
    c, v = [], []
    for i in range(n):
        a = t_from + i * period
        m = (t >= a) & (t < a + period)
        if m.sum() > 5:
            c.append(a + period / 2)
            v.append(float(np.ptp(x[m])))
    return np.array(c), np.array(v)


def free_run(vdd, vcc):
    text, seconds = kb.ngspice(deck(vdd, vcc, T_FREE, "", "kabel-octa ring bench: free-running", "free_wave.txt"),
                               "free", minutes=30)
    t, cols = read(kb.run_dir() / "free_wave.txt")
    x = crossings(t, cols[0])
    x = x[(x > T_FIT) & (x < T_FREE - 20e-12)]
    if len(x) < 10:
        raise kb.BenchError(f"the ring did not start ({len(x)} crossings of core 0 from {T_FIT * 1e9} ns)")
    t0, T = line_fit(x)
    _, a = amplitude(t, cols[0], T_FIT, T_FREE - T, T)
    # core 0's negative peak and falling crossing of v(b0p)-v(b0n) near 3 ns:
    # a current pulse from p to n at the negative peak only adds amplitude;
    # a conductance centred on a crossing moves no crossing
    m = (t > T_FREE - 0.5e-9) & (t < T_FREE - 0.5e-9 + T)
    t_neg = float(t[m][np.argmin(cols[0][m])])
    t_neg = t0 + ((t_neg - t0) % T)
    t_negc = float(t[m][np.argmin(cols[4][m])])
    dt_c = (t_negc - t_neg + T / 2) % T - T / 2
    _, ac = amplitude(t, cols[4], T_FIT, T_FREE - T, T)
    print(f"# free-running: {1 / T / 1e9:.6f} GHz, core 0 base swing {np.mean(a):.4f} Vppd, collector swing "
          f"{np.mean(ac):.4f} Vppd, the collector's negative peak {dt_c * 1e12:+.2f} ps after the base's, {seconds:.0f} s")
    return T, t0, t_neg, float(np.mean(a)), dt_c


def pulsed_deck(vdd, vcc, T, t0, t_neg, amp, i, dt_c):
    t_ref = NMUL * T
    # core 0's instant: the negative peak for a current pulse, the crossing after it
    # (a quarter period later, rising) for a conductance pulse
    inst = t_neg if KIND == "current" else t_neg + T / 4
    n = math.ceil((T_PULSE - inst) / T)
    pulse_t0 = inst + n * T + OFFSET
    t_stop = pulse_t0 + PERIODS * t_ref + 0.2e-9
    return (deck(vdd, vcc, t_stop, injection(pulse_t0, t_ref, amp, dt_c), f"kabel-octa ring bench: {KIND} {amp}",
                 f"run_a{i}_wave.txt"), pulse_t0, t_ref, t_stop)


def run_parallel(decks):
    """The amplitudes' runs side by side, one ngspice process each."""
    folder = kb.run_dir()
    procs = []
    for name, text in decks:
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        procs.append((name, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                             stderr=subprocess.STDOUT), log))
    for name, p, log in procs:
        try:
            p.wait(timeout=90 * 60)
        except subprocess.TimeoutExpired:
            p.kill()
            raise kb.BenchError(f"ngspice on {name} took more than 90 minutes") from None
        log.close()
        text = (folder / f"{name}.log").read_text()
        if p.returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
            raise kb.BenchError(f"ngspice failed on {name} (exit {p.returncode}); see {folder / (name + '.log')}")


def judge(i, pulse_t0, t_ref, T):
    wave = kb.run_dir() / f"run_a{i}_wave.txt"
    t, cols = read(wave)
    o0 = cols[8] - cols[9]
    x0 = crossings(t, o0)
    errs = []
    for c in range(PERIODS):
        a = pulse_t0 + c * t_ref
        e = x0[(x0 >= a) & (x0 < a + t_ref)]
        if len(e) < NMUL - 1:
            raise kb.BenchError(f"amplitude {i}: output 0 has {len(e)} edges in period {c}")
        ph = np.angle(np.mean(np.exp(2j * math.pi * (e - a) / T)))
        errs.append(ph * T / (2 * math.pi))
    errs = np.array(errs)
    final = float(np.angle(np.mean(np.exp(2j * math.pi * errs[-READ:] / T)))) * T / (2 * math.pi)
    dev = (errs - final + T / 2) % T - T / 2
    near = np.abs(dev[:-1]) < 2.5e-12
    near &= np.abs(dev[:-1]) > 0.03e-12
    idx = np.where(near)[0]
    idx = idx[idx < PERIODS - READ]
    beta = float(1 - np.polyfit(dev[idx], dev[idx + 1], 1)[0]) if len(idx) >= 3 else float("nan")
    for c in range(PERIODS):
        print(f"# a{i} phase_error period {c}: {dev[c] * 1e12:+.4f} ps")
    t_w0 = pulse_t0 + (PERIODS - READ) * t_ref - t_ref / 2
    t_w1 = t_w0 + READ * t_ref
    sigs = []
    for k in range(8):
        sigs += ["--sig", f"{8 + 2 * k + 1},{8 + 2 * k + 2}"]
    parts = kb.kabel_meas(["djparts", wave, *sigs, "--from", t_w0, "--to", t_w1, "--fref", 1 / t_ref, "--n", NMUL,
                           "--t0", pulse_t0 - t_ref / 2, "--table", kb.run_dir() / f"djparts_a{i}.csv"])
    fig = {f"{k}_a{i}": v for k, v in parts.items() if k.startswith("dj_")}
    worst = max(parts[f"dj_out{k}_ps"] for k in range(8))
    fig[f"beta_a{i}"] = beta
    fig[f"dj_per_beta_ps_a{i}"] = worst / beta
    fig[f"common_per_beta_ps_a{i}"] = parts["dj_common_ps"] / beta
    fig[f"spacing_per_beta_ps_a{i}"] = parts["dj_spacing_ps"] / beta
    # core 0's amplitude after the pulses, folded over the read periods
    c, a = amplitude(t, cols[0], t_w0, t_w1, T)
    place = (c - pulse_t0) % t_ref
    bins = np.floor(place / T).astype(int)
    fold = np.array([a[bins == b].mean() for b in range(NMUL) if (bins == b).any()])
    mean = float(np.median(fold))
    excess = fold - mean
    top = int(np.argmax(excess))
    fig[f"amp_kick_a{i}"] = float(excess[top] / mean)
    below = np.where(excess[top:] < excess[top] / math.e)[0]
    fig[f"amp_tau_ps_a{i}"] = float(below[0] * T * 1e12) if len(below) else float("nan")
    return fig


def body():
    name, vdd, vcc, temp = kb.corner()
    start = time.time()
    T, t0, t_neg, amp, dt_c = free_run(vdd, vcc)
    fig = {"f_free_ghz": 1 / T / 1e9, "amp_vppd": amp}
    if os.environ.get("KABEL_RING_FREE_ONLY"):
        return fig
    decks, times = [], []
    for i, a in enumerate(AMPS):
        text, pulse_t0, t_ref, t_stop = pulsed_deck(vdd, vcc, T, t0, t_neg, a, i, dt_c)
        decks.append((f"run_a{i}", text))
        times.append(pulse_t0)
    run_parallel(decks)
    for i, a in enumerate(AMPS):
        print(f"# amplitude {i}: {a} {'mA' if KIND == 'current' else 'mS'}, {KIND}, stagger {STAGGER}, width {WIDTH * 1e12:.1f} ps")
        fig.update(judge(i, times[i], NMUL * T, T))
    print(f"# bench {time.time() - start:.0f} s")
    return fig


if __name__ == "__main__":
    kb.main(body, ["f_free_ghz", "amp_vppd"])
