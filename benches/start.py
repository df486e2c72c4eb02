#!/usr/bin/env python3
"""kabel-octa bench start: start-up mode of the oscillator (row 2), with the
core current, headroom and base-collector bias of the design review (DR-4,
DR-5).

Four runs at the corner: bank code 0 with the DAC at code 255 (the highest
frequency) and bank code 31 with the DAC at code 0 (the lowest), the DAC's
end voltages from the dac block's DC run at the corner, each started
by a kick of either sign through the injection pair of core 0 (the four
pairs otherwise at pulsegen's rest levels): '+' steers the pair into its p
base for 20 ps at 10 ps, as a pulse does; '-' starts with the pair so
steered and returns it to rest at 10 ps, an edge of the other sign. Each run lasts 8 ns;
the last 2 ns are judged. One transient a ngspice session (design failures,
14 and 20), with KLU and a .save of only what the measures read (design
review, F11); each run's ngspice rusage (trantime) is in its log.

Figures:
  wanted_mode      1 when all four runs settle in the lagging 45-degree mode
                   (each core lags the one before by 45 +- 15 degrees, at
                   output buffers 0-3, which take cores 0-3) below 22 GHz, the
                   boundary between the lower mode (12-17 GHz over the corners
                   and codes) and the upper resonances of the ring (above 25
                   GHz in the passive bench); else 0
  core_current_ma  mean current of core 1 (both devices), from its collector
                   coil's halves, least and greatest over the runs
                   (core_current_min_ma, core_current_max_ma)
  osc_current_ma   mean current of vdd_osc (cores, injection and replica tails)
  vbc_fwd_max_v    the largest base-collector forward bias of any core device
                   at any time (DR-4, DR-5)
  headroom_min_v   the least voltage across any core's emitter sink (DR-4)
  amp_min_vppd     the least differential swing at the cores' bases
"""

import kabel_bench as kb

FIGURES = ["wanted_mode", "core_current_min_ma", "core_current_max_ma", "osc_current_ma", "vbc_fwd_max_v",
           "headroom_min_v", "amp_min_vppd"]
T_STOP = 8e-9
T_FROM = 6e-9
STEP = 0.7e-12   # 100 steps a cycle: the lags are read to a fraction of a degree


def deck(vdd, vcc, band, vt, kick):
    devices = [(k, s) for k in range(4) for s in "pn"]
    vbc = "\n".join(f"let dvbc{k}{s} = v(xosc.b{k}{s})-v(xosc.c{k}{s})\nmeas tran vbc{k}{s} max dvbc{k}{s} from=1n to={T_STOP}"
                    for k, s in devices)
    head = "\n".join(f"meas tran hr{k}{s} min v(xosc.xarr.xk{k}.e{s}) from=1n to={T_STOP}" for k, s in devices)
    amp = "\n".join(f"let dbase{k} = v(xosc.b{k}p)-v(xosc.b{k}n)\nmeas tran amp{k} pp dbase{k} from={T_FROM} to={T_STOP}"
                    for k in range(4))
    # only what the measures read is kept (design review, F11): the first four
    # outputs, vdd_osc's current, core 1's collector-coil halves, and every
    # core's bases, collectors and emitters
    saves = ([f"v(o{k}{s})" for k in range(4) for s in "pn"] + ["i(vdo)", "i(l.xosc.xcoil.lc1a)", "i(l.xosc.xcoil.lc1b)"]
             + [f"v(xosc.{n}{k}{s})" for n in "bc" for k, s in devices] + [f"v(xosc.xarr.xk{k}.e{s})" for k, s in devices])
    return f"""{kb.deck_head('kabel-octa start bench')}
Xosc o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n t0p t0n tsp tsn
+ bd4 bd3 bd2 bd1 bd0 vtune {kb.PLS_NODES} mp mn rkp rkn en vbb vtn vbi vcs vdd_osc vdd vcc 0 oscillator
* vtune at the DAC's end voltage (the dac block's DC output at this corner)
Vtune vtune 0 {vt}
{kb.band_sources(band)}
Vdd vdd 0 {vdd}
Vdo vdd_osc 0 {vdd}
Vcc vcc 0 {vcc}
Ven en 0 {vdd}
{kb.bias_block()}
{kb.injection_rest(kick)}{chr(10).join(f"Cl{k}{s} o{k}{s} 0 15f" for k in range(8) for s in "pn")}
Ct0p t0p 0 20f
Ct0n t0n 0 20f
Ctsp tsp 0 20f
Ctsn tsn 0 20f
.options method=trap klu
.save {' '.join(saves)}
.tran {STEP} {T_STOP} 0 {STEP}
.control
run
rusage trantime
wrdata start_wave.txt v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n)
meas tran idd avg i(vdo) from={T_FROM} to={T_STOP}
meas tran il1a avg i(l.xosc.xcoil.lc1a) from={T_FROM} to={T_STOP}
meas tran il1b avg i(l.xosc.xcoil.lc1b) from={T_FROM} to={T_STOP}
{vbc}
{head}
{amp}
.endc
.end
"""


def body():
    name, vdd, vcc, temp = kb.corner()
    ends = kb.dac_ends(vdd)
    runs = [(0, ends[1], "+"), (0, ends[1], "-"), (31, ends[0], "+"), (31, ends[0], "-")]
    modes, currents, supply, vbc, headroom, amps = [], [], [], [], [], []
    for band, vt, kick in runs:
        label = f"start_b{band}_{'p' if kick == '+' else 'm'}"
        text, seconds = kb.ngspice(deck(vdd, vcc, band, vt, kick), label)
        wave = kb.run_dir() / "start_wave.txt"
        figures = kb.kabel_meas(["mode", wave, "--sig", "1,2", "--sig", "3,4", "--sig", "5,6", "--sig", "7,8",
                                 "--from", T_FROM, "--to", T_STOP - 20e-12, "--fmax_ghz", 22])
        modes.append(figures["wanted_mode"])
        currents.append((abs(kb.measured(text, "il1a")) + abs(kb.measured(text, "il1b"))) * 1e3)
        supply.append(-kb.measured(text, "idd") * 1e3)
        vbc.append(max(kb.measured(text, f"vbc{k}{s}") for k in range(4) for s in "pn"))
        headroom.append(min(kb.measured(text, f"hr{k}{s}") for k in range(4) for s in "pn"))
        amps.append(min(kb.measured(text, f"amp{k}") for k in range(4)))
        print(f"# {label}: mode {figures['wanted_mode']:.0f}, {figures['freq_ghz']:.3f} GHz, lags "
              f"{[round(figures[f'lag_{k}_deg'], 1) for k in range(4)]}, core {currents[-1]:.2f} mA, "
              f"vdd_osc {supply[-1]:.1f} mA, vbc max {vbc[-1]:.3f} V, sink min {headroom[-1]:.3f} V, "
              f"swing {amps[-1]:.3f} Vppd, {seconds:.0f} s")
    return {
        "wanted_mode": float(min(modes)),
        "core_current_min_ma": min(currents),
        "core_current_max_ma": max(currents),
        "osc_current_ma": max(supply),
        "vbc_fwd_max_v": max(vbc),
        "headroom_min_v": min(headroom),
        "amp_min_vppd": min(amps),
    }


if __name__ == "__main__":
    kb.main(body, FIGURES)
