#!/usr/bin/env python3
"""kabel-octa bench loop: the whole transistor deck, locked, at one corner.

The procedure (issue: first closed loop; design review DR-9, DR-10):
1. Preset (short free-running oscillator runs: the oscillator level with the
   bias block and the DAC, injection idle): the bank code whose frequency at
   vtune = vdd/2 lies nearest 28 x fref, then the vtune that gives 28 x fref in
   that band (secant steps), then the 14-bit word whose DAC average gives that
   vtune (the DAC's DC levels at the two codes around it).
2. Pre-run: the whole deck with the logic's outputs held at the preset
   (injection enabled), started from .op with a small asymmetry on core 0 that
   starts the oscillator; the reference stays static until 4 ns, then gives
   six isolated rising edges, (43 + k/6) oscillator periods apart. From it:
   the free-running frequency (if it misses 28 x fref by more than 0.3 MHz,
   the word is corrected by the fitted slope and the pre-run repeated, twice
   at most), the oscillator's phase, the delay from a reference edge to the
   injection pulse's centre, and the kick of each isolated injection against
   its phase: the phase response, whose stable zero is the locked phase and
   whose slope there is beta.
3. The run: the whole deck with the logic in d_cosim, warm-started at the
   preset, the same start; the reference, periodic from its first rising
   edge, is delayed so that the first injection lands on the locked phase
   predicted from the pre-run. 40 reference cycles from that edge; trap
   integration at 200 steps an oscillator cycle. Cycles 0-10 settle, 30 are
   measured.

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
  bb_mean           mean of the sampler's sign (+1 = core 2 inverted positive)
  null_offset_ps    mean time of the sampler data's crossing after its clock
                    edge: the sampler null against the injection null (DR-3)
  p_<block>_mw      power by block, from the probes in each block's supply
  beta, lock_phase_ps  from the pre-run's phase response
  s_per_cycle       ngspice seconds per reference cycle of the run (DR-10)
"""

import math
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
STEPS_PER_CYCLE = 200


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
Xosc o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n t0p t0n t2p t2n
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
Ct2p t2p 0 20f
Ct2n t2n 0 20f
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
         "xtop.xosc.b2p", "xtop.xosc.b2n", "xtop.pls_p", "xtop.pls_n", "xtop.t2n", "xtop.t2p", "xtop.ck_p", "xtop.ck_n",
         "xtop.q_p", "xtop.q_n", "vdd_osc", "vtune", "inp", "inn"]


def kick_line(vbb):
    """A small asymmetry at the operating point that starts the oscillator."""
    return f".ic v(xtop.xosc.b0p)={vbb + 0.03:.4f}"


def sparse_reference(t_edges, width=0.9e-9):
    """Isolated rising edges (each followed by a falling edge 0.9 ns later)."""
    r = ld.T_REF_EDGE
    pts_p, pts_n = ["0 1.05"], ["0 1.45"]
    for te in t_edges:
        a = te - r / 2
        pts_p += [f"{a:.6e} 1.05", f"{a + r:.6e} 1.45", f"{a + width:.6e} 1.45", f"{a + width + r:.6e} 1.05"]
        pts_n += [f"{a:.6e} 1.45", f"{a + r:.6e} 1.05", f"{a + width:.6e} 1.05", f"{a + width + r:.6e} 1.45"]
    return (f"Vrp srp 0 pwl({' '.join(pts_p)})\nVrn srn 0 pwl({' '.join(pts_n)})\n"
            "Rrp srp inp 50\nRrn srn inn 50\n")


def op_vbb(vdd, vcc, band, code, vt):
    """The operating point's vbb (for the start asymmetry)."""
    deck = (ld.head("kabel-octa loop bench: operating point", vdd, vcc) + ld.top() + ld.forced_logic(band, code, 1, 1)
            + "Vrp srp 0 1.05\nVrn srn 0 1.45\nRrp srp inp 50\nRrn srn inn 50\n"
            + f".ic v(vtune)={vt:.6f}\n.control\nop\nlet vbbv = v(xtop.vbb)\nprint vbbv\n.endc\n.end\n")
    text, _ = kb.ngspice(deck, "op")
    return kb.measured(text, "vbbv")


def prerun(vdd, vcc, band, code, vt, vbb, f_est, tag):
    t_p = 4.0e-9
    spacing = (43 + 1 / 6) / f_est
    edges = [t_p + k * spacing for k in range(6)]
    t_stop = edges[-1] + 2.0e-9
    step = 1 / (F_TARGET * STEPS_PER_CYCLE)
    deck = (ld.head("kabel-octa loop bench: pre-run", vdd, vcc) + ld.top() + ld.forced_logic(band, code, 1, 1)
            + sparse_reference(edges) + f".ic v(vtune)={vt:.6f}\n" + kick_line(vbb) + "\n"
            + f".options method=trap\n.tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n.control\nrun\n"
            + f"wrdata pre_wave.txt v(xtop.xosc.b2p)-v(xtop.xosc.b2n) v(xtop.pls_p)-v(xtop.pls_n) v(inp)-v(inn)\n"
            + ".endc\n.end\n")
    text, seconds = kb.ngspice(deck, f"prerun_{tag}", minutes=120)
    t, w = read_wave(kb.run_dir() / "pre_wave.txt", ["c2", "pls", "ref"])
    c2f = crossings(t, w["c2"], rising=False)        # core 2 inverted rises where core 2 falls
    free = c2f[(c2f > 2.5e-9) & (c2f < edges[0] - 0.05e-9)]
    if len(free) < 20:
        raise kb.BenchError(f"the oscillator did not start in the pre-run ({len(free)} crossings before 4 ns)")
    t0, T = line_fit(free, 1 / F_TARGET)
    f_free = 1 / T
    ref_x = crossings(t, w["ref"], rising=True)
    pls_up = crossings(t, w["pls"] - 0.0, rising=True)
    pls_dn = crossings(t, w["pls"] - 0.0, rising=False)
    kicks, delays = [], []
    for te in edges:
        rx = ref_x[np.argmin(abs(ref_x - te))]
        up = pls_up[(pls_up > rx) & (pls_up < rx + 0.3e-9)]
        dn = pls_dn[(pls_dn > rx) & (pls_dn < rx + 0.4e-9)]
        if len(up) == 0 or len(dn) == 0:
            raise kb.BenchError(f"no injection pulse after the reference edge at {te * 1e9:.3f} ns")
        centre = (up[0] + dn[0]) / 2
        delays.append(centre - rx)
        before = c2f[(c2f > centre - 1.6e-9) & (c2f < centre - 0.15e-9)]
        after = c2f[(c2f > centre + 0.4e-9) & (c2f < centre + 1.9e-9)]
        tb0, Tb = line_fit(before, T)
        ta0, Ta = line_fit(after, T)
        nb = round((centre - tb0) / Tb)
        pred = tb0 + nb * Tb                     # the crossing near the centre, had there been no kick
        na = round((pred - ta0) / Ta)
        actual = ta0 + na * Ta                   # the same crossing, extrapolated back from after the kick
        phase = ((pred - centre) / T + 0.5) % 1 - 0.5     # crossing after the centre, in periods
        kicks.append((phase * T, actual - pred))
    e = np.array([k[0] for k in kicks])
    d = np.array([k[1] for k in kicks])
    # kick(e) = a sin(w e) + b cos(w e) + c; stable zero where the kick opposes e
    w_ = 2 * math.pi / T
    A = np.column_stack([np.sin(w_ * e), np.cos(w_ * e), np.ones_like(e)])
    (a, b, c), *_ = np.linalg.lstsq(A, d, rcond=None)
    amp, ph = math.hypot(a, b), math.atan2(b, a)   # kick = amp sin(w e + ph) + c
    # zeros of amp sin(x) = -c with x = w e + ph; stable where d(kick)/de < 0
    x1 = math.asin(max(-1, min(1, -c / amp)))
    zeros = [x1, math.pi - x1]
    stable = [x for x in zeros if math.cos(x) < 0][0]
    e_lock = ((stable - ph) / w_ / T + 0.5) % 1 * T - 0.5 * T
    beta = -amp * w_ * math.cos(stable)
    print(f"# pre-run {tag}: f_free {f_free / 1e9:.6f} GHz ({(f_free - F_TARGET) / 1e6:+.3f} MHz), "
          f"injection delay {np.mean(delays) * 1e12:.2f} ps (spread {np.ptp(delays) * 1e12:.2f}), "
          f"kicks {[(round(x * 1e12, 2), round(y * 1e12, 3)) for x, y in kicks]}, lock at {e_lock * 1e12:.2f} ps, "
          f"beta {beta:.3f}, {seconds:.0f} s")
    return dict(f_free=f_free, t0=t0, T=T, delay=float(np.mean(delays)), e_lock=e_lock, beta=beta, first_edge=edges[0])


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


def main_run(vdd, vcc, band, word, code, vt, vbb, t_first, so):
    t_stop = t_first + CYCLES * T_REF + 0.3e-9
    step = 1 / (F_TARGET * STEPS_PER_CYCLE)
    probes = " ".join(f"v({n})" for n in WAVES)
    supplies = "i(vsvdd) i(vsvcc) i(vsosc)"
    blocks = ["vppor", "vppor_c", "vpbias_d", "vpbias_c", "vpref", "vppgi", "vppgr", "vposc_d", "vposc_c", "vpt4",
              "vpsam", "vpd4", "vpd7", "vpcc_c", "vpcc_d", "vppr", "vpdes", "vpdac"]
    t_w0 = t_first + SETTLE * T_REF
    meas = "\n".join(f"meas tran ib_{b} avg i(v.xtop.{b}) from={t_w0:.6e} to={t_w0 + 30 * T_REF:.6e}" for b in blocks)
    meas += "\n" + "\n".join(f"meas tran is_{s} avg i({s}) from={t_w0:.6e} to={t_w0 + 30 * T_REF:.6e}" for s in ("vsvdd", "vsvcc", "vsosc"))
    deck = (ld.head("kabel-octa loop bench: the locked run", vdd, vcc) + ld.top() + ld.cosim_logic(band, word, so, vdd)
            + ld.reference(t_first, FREF, CYCLES + 2) + f".ic v(vtune)={vt:.6f}\n" + kick_line(vbb) + "\n"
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
    vbb = op_vbb(vdd, vcc, band, code, vt_word)
    f_est = F_TARGET
    for attempt in range(3):
        pre = prerun(vdd, vcc, band, code, vt_word, vbb, f_est, str(attempt))
        miss = pre["f_free"] - F_TARGET
        if abs(miss) <= 0.3e6:
            break
        vt = vt_word - miss / slope
        word, vt_word = word_for(vt, levels)
        code = word >> 6
        f_est = pre["f_free"]
    else:
        raise kb.BenchError(f"the preset stays {miss / 1e6:.3f} MHz from 28 x fref after three pre-runs")
    # the first injection lands on the locked phase: core 2 falls through zero
    # e_lock after the pulse centre. Free-running, core 2 falls at t0 + n T.
    t_lo = pre["first_edge"] - pre["T"]
    # candidate centre times c with (t0 + n T) - c = e_lock: c = t0 + n T - e_lock
    n = math.ceil((t_lo + pre["delay"] - pre["t0"] + pre["e_lock"]) / pre["T"])
    centre = pre["t0"] + n * pre["T"] - pre["e_lock"]
    t_first = centre - pre["delay"]
    print(f"# preset: band {band}, word {word} (code {code}, vtune {vt_word:.5f} V), first reference edge at "
          f"{t_first * 1e9:.4f} ns; {time.time() - start:.0f} s before the run")
    text, seconds, blocks = main_run(vdd, vcc, band, word, code, vt_word, vbb, t_first, so)
    return measure(text, seconds, blocks, t_first, pre, vdd, vcc)


def measure(text, seconds, blocks, t_first, pre, vdd, vcc):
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
    for c in range(SETTLE + 1):
        a = t_first + c * T_REF
        e = x0[(x0 >= a) & (x0 < a + T_REF)]
        if len(e) < NMUL - 1:
            raise kb.BenchError(f"output 0 has {len(e)} edges in reference cycle {c}")
        ideal = a + np.round((e - e[0]) * F_TARGET) / F_TARGET
        errs.append(np.mean(e - ideal))
    slope = np.polyfit(np.arange(len(errs)), np.array(errs), 1)[0]
    fig["settle_slope_ppm"] = abs(slope) / T_REF * 1e6
    win = (t >= t_w0) & (t <= t_w1)
    fig["ripple_osc_mv"] = float(np.ptp(w["vdd_osc"][win])) * 1e3
    # sampler: sign of q half a period after each clock edge; null offset
    ck = crossings(t, w["xtop.ck_p"] - w["xtop.ck_n"])
    ck = ck[(ck >= t_w0) & (ck < t_w1)]
    q = w["xtop.q_p"] - w["xtop.q_n"]
    signs = [np.sign(np.interp(c + T_REF / 2, t, q)) for c in ck]
    fig["bb_mean"] = float(np.mean(signs)) if signs else float("nan")
    data = w["xtop.t2n"] - w["xtop.t2p"]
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
    np.savetxt(kb.run_dir() / "phase_error.csv", np.column_stack([np.arange(len(errs)), np.array(errs) * 1e12]),
               delimiter=",", header="cycle,phase_error_ps", comments="")
    return fig


if __name__ == "__main__":
    kb.main(body, FIGURES)
