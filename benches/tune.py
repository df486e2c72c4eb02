#!/usr/bin/env python3
"""kabel-octa bench tune: the free-running oscillator's tuning curves (row 1).

For each of the 32 bank codes and each end of the varactor DAC (code 0 and
code 255: the dac block's DC output at this corner, held on vtune), the
oscillator (osc_array, coils, the eight
output buffers loaded by 15 fF a side, the tap buffers) starts from a kick and
runs 2.9 ns; the frequency is 8 periods over the time from output 0's first
rising crossing after 2 ns to its ninth, at 50 time steps a cycle (tool
notes, ngspice). The slowest start (slow_hot, code 31, DAC code 0) is within
2% of its final swing at 2 ns; 8 periods read within 100 ppm of 13 periods
(the first loop's window, to 3.2 ns) at four points over the corners
(2026-12-20), and save a tenth of the run.
One transient a ngspice session, 64 sessions (design failures, 14 and 20).
Cost (design review, F11): KLU, and only output 0 saved; each point's
ngspice rusage (trantime) is in its log, and the bench prints the minutes of
ngspice for the corner.

Figures (row 1 of the specification):
  fmin_ghz         lowest frequency: bank code 31 with the DAC at code 0
  fmax_ghz         highest frequency: bank code 0 with the DAC at code 255
  overlap_min_mhz  least overlap of adjacent codes' fine ranges: for codes k and
                   k+1 (k+1 is lower), f(k+1, DAC 255) - f(k, DAC 0)
and, for the datasheet and the loop: step_max_mhz (largest band step at DAC
code 0), fine_min_mhz (least fine range of a code), kvco_mhz_per_v (fine range
of code 16 over the DAC's span). A table of all points goes to tune.csv in the
run folder.
"""

import kabel_bench as kb

FIGURES = ["fmin_ghz", "fmax_ghz", "overlap_min_mhz", "step_max_mhz", "fine_min_mhz", "kvco_mhz_per_v"]
T_STOP = 2.9e-9   # 9 rising crossings after T_FROM down to 11.3 GHz
T_FROM = 2.0e-9
STEP = 1.4e-12


def deck(vdd, vcc, code, level, end):
    """One bank code at one DAC end (vtune = level), one transient a session:
    a second transient after 'alter' in the same session failed at its first
    time step (code 30, tt), where a fresh session runs (doc/failures.md)."""
    return f"""{kb.deck_head('kabel-octa tune bench')}
Xosc o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n t0p t0n tsp tsn
+ bd4 bd3 bd2 bd1 bd0 vtune {kb.PLS_NODES} mp mn rkp rkn en vbb vtn vbi vcs vdd_osc vdd vcc 0 oscillator
* vtune held at the DAC's end voltages from the dac block's DC run (its
* output is a DC level here; its devices need not run in the transient)
Vtune vtune 0 {level}
{kb.band_sources(code)}
Vdd vdd 0 {vdd}
Vdo vdd_osc 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
{kb.bias_block()}
* injection and replica at rest, as between pulses; the kick: one 20 ps
* pulse of core 0's injection pair at 10 ps
{kb.injection_rest('+')}* serializer loads, 15 fF a side; divider and sampler loads on the taps
{chr(10).join(f"Cl{k}{s} o{k}{s} 0 15f" for k in range(8) for s in "pn")}
Ct0p t0p 0 20f
Ct0n t0n 0 20f
Ctsp tsp 0 20f
Ctsn tsn 0 20f
Rrkp rkp vdd_osc 1meg
Rrkn rkn vdd_osc 1meg
* KLU, and only output 0 kept: the one vector the measures read (design
* review, F11)
.options method=trap klu
.save v(o0p) v(o0n)
.control
set noaskquit
""" + control(code, end) + """
.endc
.end
"""


def control(code, end):
    return "\n".join([f"tran {STEP} {T_STOP} 0 {STEP}",
                      "let d0 = v(o0p)-v(o0n)",
                      f"meas tran ta when d0=0 rise=1 from={T_FROM}",
                      f"meas tran tb when d0=0 rise=9 from={T_FROM}",
                      "let per = (tb-ta)/8",
                      f"let f_{end}_{code} = 1/per",
                      f"print f_{end}_{code}",
                      "rusage trantime"])


def body():
    name, vdd, vcc, temp = kb.corner()
    ends = kb.dac_ends(vdd)
    print(f"# DAC ends at {name}: {ends[0]:.4f} V and {ends[1]:.4f} V")
    f, seconds = {}, 0.0
    for code in range(32):
        for end, level in (("lo", ends[0]), ("hi", ends[1])):
            text, took = kb.ngspice(deck(vdd, vcc, code, level, end), f"tune_{code}_{end}")
            seconds += took
            f[code, end] = kb.measured(text, f"f_{end}_{code}")
    with open(kb.run_dir() / "tune.csv", "w") as out:
        out.write("code,f_dac0_ghz,f_dac255_ghz\n")
        for code in range(32):
            out.write(f"{code},{f[code, 'lo'] / 1e9:.5f},{f[code, 'hi'] / 1e9:.5f}\n")
    overlaps = [(f[k + 1, "hi"] - f[k, "lo"]) / 1e6 for k in range(31)]
    steps = [(f[k, "lo"] - f[k + 1, "lo"]) / 1e6 for k in range(31)]
    fines = [(f[k, "hi"] - f[k, "lo"]) / 1e6 for k in range(32)]
    if min(steps) <= 0:
        raise kb.BenchError(f"the bank is not monotonic: least step {min(steps):.1f} MHz")
    print(f"# tune at {name}: {seconds:.0f} s of ngspice for 64 points ({seconds / 60:.1f} minutes, "
          f"{seconds / 64:.1f} s a point)")
    return {
        "fmin_ghz": min(f[k, "lo"] for k in range(32)) / 1e9,
        "fmax_ghz": max(f[k, "hi"] for k in range(32)) / 1e9,
        "overlap_min_mhz": min(overlaps),
        "step_max_mhz": max(steps),
        "fine_min_mhz": min(fines),
        "kvco_mhz_per_v": fines[16] / vdd,
    }


if __name__ == "__main__":
    kb.main(body, FIGURES)
