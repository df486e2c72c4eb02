#!/usr/bin/env python3
"""kabel-octa bench passive: the coupling network of the oscillator, in AC.

Two measurements at the corner's bias (osc_array on, bank code 16, vtune at
vdd/2), both from small-signal AC:

1. Passive gain, as in "A 0.1 mm2 35 GHz octa-phase series-resonance VCO with
   dual magnetic coupling" (section II): the collector ports are driven by
   ideal sources in a mode's pattern (core n at -45n degrees for the wanted,
   lagging mode; +45n for the parasitic, leading one), the bases are loaded by
   the array's own devices (base capacitance) and the gain is V_G0/V_D0.
     gain_ratio     peak |V_G0/V_D0| of the wanted pattern over the parasitic
     k_self_eff     |V_G0/V_D0| with only collector 0 driven, at 1 GHz, times
                    sqrt(Lc/Lb): the self coupling as the bases see it
     k_cross_eff    the same from collector 1 to base 0 (negative)
     alpha          k_self_eff / k_cross_eff
     alpha_14g      Re of the same ratio of gains at 14 GHz, where the base
                    and collector capacitances turn the phasors (the correction
                    the published design describes in its section III)
2. Mode-forced loop gain (the figure that selects the mode in this design,
   whose cores are transconductors, not voltage sources): one array's bases
   are driven in a mode's pattern around vbb, its collectors drive the coils,
   and the base coils end on a second array biased alike (a replica load);
   the loop gain is V(base coil 0)/V(drive 0). A pattern can grow only at a
   frequency where the loop gain's phase is zero and its magnitude above 1.
     lg_wanted      the wanted (-45) pattern's loop gain at zero phase
     f_wanted_ghz   where that is
     lg_parasitic   the largest zero-phase loop gain of the +45 and +-135
                    patterns (0 where a pattern never reaches zero phase)
     lg_margin      lg_wanted - lg_parasitic
Frequencies 4 to 40 GHz, 1801 points.
3. The coils' quality factor (top/coils.sp alone, design review F5): each of
   the eight differential coils driven in turn by a differential AC current
   at its two ends, the other coils' ends open, every centre tap on an AC
   ground; Q = Im(Z)/Re(Z) of the differential impedance at 14 GHz.
     coil_q_min     the least Q of the eight coils (specification: 10-12)
     coil_q_max     the largest
"""

import math
import numpy as np
import kabel_bench as kb

FIGURES = ["coil_q_min", "coil_q_max", "gain_ratio", "k_self_eff", "k_cross_eff", "alpha", "alpha_14g", "lg_wanted", "lg_parasitic", "lg_margin",
           "f_wanted_ghz"]
LC, LB = 0.55e-9, 0.43e-9   # the coils' differential inductances (top/coils.sp defaults)


def common(vdd, vcc):
    return f"""Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vdo vdd_osc 0 {vdd}
Ven en 0 {vdd}
Vtune vtune 0 {vdd / 2}
{kb.band_sources(16)}
{kb.bias_block()}
{kb.injection_rest()}Rrkp rkp vdd_osc 1meg
Rrkn rkn vdd_osc 1meg
"""


def array(name, c, b, bt):
    nodes = " ".join(f"{c}{k}{s}" for k in range(4) for s in "pn") + " " + " ".join(f"{b}{k}{s}" for k in range(4) for s in "pn")
    return (f"X{name} {nodes} {' '.join(f'{bt}{k}' for k in range(4))} bd4 bd3 bd2 bd1 bd0 vtune {kb.PLS_NODES} mp mn rkp rkn en "
            "vbb vtn vbi vdd_osc vdd 0 osc_array")


def coils(c, b, bt):
    nodes = " ".join(f"{c}{k}{s}" for k in range(4) for s in "pn") + " " + " ".join(f"{b}{k}{s}" for k in range(4) for s in "pn")
    return f"Xcoil {nodes} ctc {' '.join(f'{bt}{k}' for k in range(4))} 0 coils\nVctc ctc 0 dc {{vddv}}"


def passive_deck(vdd, vcc, pattern):
    """Collector ports driven in a pattern: list of (core, amplitude, phase)."""
    drive = []
    for k in range(4):
        amp, ph = pattern.get(k, (0, 0))
        drive.append(f"Vdp{k} cd{k}p ctc dc 0 ac {amp / 2} {ph}\nVdn{k} cd{k}n ctc dc 0 ac {amp / 2} {ph + 180}")
    return f"""{kb.deck_head('kabel-octa passive bench: forced collectors')}
.param vddv={vdd}
{common(vdd, vcc)}
{array('arr', 'cd', 'b', 'bt')}
{coils('cd', 'b', 'bt')}
{chr(10).join(drive)}
.ac lin 1801 4e9 40e9
.control
run
let g0 = (v(b0p)-v(b0n))/(v(cd0p)-v(cd0n)+1e-30)
let g3 = (v(b3p)-v(b3n))
wrdata passive_ac.txt real(v(b0p)-v(b0n)) imag(v(b0p)-v(b0n)) real(v(b3p)-v(b3n)) imag(v(b3p)-v(b3n))
.endc
.end
"""


def loop_deck(vdd, vcc, mode):
    drive = []
    for k in range(4):
        ph = mode * 45 * k
        drive.append(f"Vgp{k} g{k}p vbb dc 0 ac 0.5 {ph}\nVgn{k} g{k}n vbb dc 0 ac 0.5 {ph + 180}")
    return f"""{kb.deck_head('kabel-octa passive bench: mode-forced loop gain')}
.param vddv={vdd}
{common(vdd, vcc)}
* the driven array: bases forced, collectors on the coils
{array('drv', 'c', 'g', 'btd')}
{chr(10).join(f"Cbtd{k} btd{k} 0 1p" for k in range(4))}
{chr(10).join(drive)}
* the coils, whose base ends land on a replica array (its collectors held)
{coils('c', 'r', 'btr')}
{array('rep', 'rc', 'r', 'btr')}
{chr(10).join(f"Vrc{k}{s} rc{k}{s} 0 dc {vdd}" for k in range(4) for s in "pn")}
{chr(10).join(f"Rbtr{k} btr{k} 0 1g" for k in range(4))}
.ac lin 1801 4e9 40e9
.control
run
wrdata loop_ac.txt real(v(r0p)-v(r0n)) imag(v(r0p)-v(r0n))
.endc
.end
"""


def coil_q_deck(coil):
    """One differential coil driven by 1 A differential at 14 GHz, the rest open."""
    ends = " ".join(f"c{k}{s}" for k in range(4) for s in "pn") + " " + " ".join(f"b{k}{s}" for k in range(4) for s in "pn")
    return f"""* kabel-octa passive bench: the quality factor of coil {coil}
.include {kb.ROOT / 'top' / 'coils.sp'}
Xcoil {ends} ctc bt0 bt1 bt2 bt3 0 coils
Vctc ctc 0 0
{chr(10).join(f"Vbt{k} bt{k} 0 0" for k in range(4))}
Ip 0 {coil}p dc 0 ac 1
In {coil}n 0 dc 0 ac 1
.ac lin 1 14e9 14e9
.control
run
let z = v({coil}p)-v({coil}n)
let q_{coil} = imag(z)/real(z)
print q_{coil}
.endc
.end
"""


def read(name, columns):
    data = np.loadtxt(kb.run_dir() / name)
    f = data[:, 0]
    out = [data[:, 2 * i + 1] for i in range(columns)]
    return f, out


def body():
    name, vdd, vcc, temp = kb.corner()
    results = {}
    # 3. the coils' Q at 14 GHz (first: it needs no bias)
    q = []
    for coil in [f"{kind}{k}" for kind in "cb" for k in range(4)]:
        text, _ = kb.ngspice(coil_q_deck(coil), f"coil_q_{coil}")
        q.append(kb.measured(text, f"q_{coil}"))
    print(f"# coil Q at 14 GHz: collector coils {[round(x, 3) for x in q[:4]]}, base coils {[round(x, 3) for x in q[4:]]}")
    results["coil_q_min"], results["coil_q_max"] = min(q), max(q)
    # 1. passive gain of the two patterns
    peaks = {}
    for label, mode in (("wanted", -1), ("parasitic", 1)):
        kb.ngspice(passive_deck(vdd, vcc, {k: (1, mode * 45 * k) for k in range(4)}), f"passive_{label}")
        f, (re0, im0, re3, im3) = read("passive_ac.txt", 4)
        peaks[label] = float(np.max(np.hypot(re0, im0)))
    results["gain_ratio"] = peaks["wanted"] / peaks["parasitic"]
    # couplings: collector 0 alone drives base 0 (self) and base 3 (cross, through the crossover)
    kb.ngspice(passive_deck(vdd, vcc, {0: (1, 0)}), "passive_self")
    f, (re0, im0, re3, im3) = read("passive_ac.txt", 4)
    low = int(np.argmin(abs(f - 4e9)))
    mid = int(np.argmin(abs(f - 14e9)))
    g_self = complex(re0[low], im0[low])
    g_cross = -complex(re3[low], im3[low])   # base 3 sees collector 0 inverted (core 4)
    scale = math.sqrt(LC / LB)
    results["k_self_eff"] = abs(g_self) * scale * np.sign(g_self.real)
    results["k_cross_eff"] = abs(g_cross) * scale * np.sign(g_cross.real)
    results["alpha"] = results["k_self_eff"] / results["k_cross_eff"]
    results["alpha_14g"] = (complex(re0[mid], im0[mid]) / -complex(re3[mid], im3[mid])).real
    # 2. mode-forced loop gain
    best = {}
    for mode in (-1, 1, -3, 3):
        kb.ngspice(loop_deck(vdd, vcc, mode), f"loop_gain_{mode:+d}")
        f, (re, im) = read("loop_ac.txt", 2)
        phase = np.angle(re + 1j * im)
        zero = [(float(np.hypot(re[j], im[j])), float(f[j])) for j in range(len(f) - 1)
                if np.sign(np.sin(phase[j])) != np.sign(np.sin(phase[j + 1])) and np.cos(phase[j]) > 0]
        best[mode] = max(zero) if zero else (0.0, float("nan"))
        print(f"# mode {mode * 45:+d} deg: loop gain at zero phase {[(round(g, 3), round(fr / 1e9, 2)) for g, fr in zero]}")
    results["lg_wanted"] = best[-1][0]
    results["f_wanted_ghz"] = best[-1][1] / 1e9
    results["lg_parasitic"] = max(best[m][0] for m in (1, -3, 3))
    results["lg_margin"] = results["lg_wanted"] - results["lg_parasitic"]
    print(f"# peak passive gain: wanted {peaks['wanted']:.3f}, parasitic {peaks['parasitic']:.3f}")
    return results


if __name__ == "__main__":
    kb.main(body, FIGURES)
