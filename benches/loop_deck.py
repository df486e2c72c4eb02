"""Decks of kabel-octa's loop bench: the whole multiplier (top/kabel_octa.sp)
with its supplies, reference, loads and logic.

Supplies (DR-11): each rail from an ideal source through a bond wire of 1 nH
and 0.2 ohm to the die, where top/kabel_octa.sp puts its decap. Ground is
ideal. The reference: each pad through 50 ohm from a source of 1.25 V DC with
a 0.4 Vpp square wave (0.8 Vppd), 20-80% edges of 40 ps, no noise, resting
at its mean until its first rising crossing. Loads: 15 fF a side on the eight
outputs (the serializer's inputs).

The logic runs in d_cosim (rtl/kabel_ctrl_cosim.sv built with vlnggen in the
run folder) behind one input vector and one output vector, bit orders as in
its header. d_cosim in ngspice 45 drives no output at the DC operating point
(doc/failures.md), so for the first nanosecond the deck ORs the stored codes
into the logic's outputs (out = logic | (pre & stored bit)); the logic shows
the same codes by then, and the hand-over is without a step.
"""

import kabel_bench as kb

BOND_L, BOND_R = "1n", "0.2"
T_REF_EDGE = 40e-12 / 0.6          # 0-100% of a 40 ps 20-80% edge


def bits(value, width):
    return [(value >> b) & 1 for b in range(width - 1, -1, -1)]   # most significant first


def head(title, vdd, vcc, top_file=None):
    return f"""* {title}
.include {kb.env('SIGNOFF_HEADER')}
.include {kb.netlist()}
.include {top_file or kb.ROOT / 'top' / 'kabel_octa.sp'}
{kb.SHUNT}
{kb.bias_nodeset('xtop.')}* supplies through their bond wires (DR-11)
Vsvdd svdd 0 {vdd}
Lbvdd svdd bvdd {BOND_L}
Rbvdd bvdd vdd {BOND_R}
Vsvcc svcc 0 {vcc}
Lbvcc svcc bvcc {BOND_L}
Rbvcc bvcc vcc {BOND_R}
Vsosc sosc 0 {vdd}
Lbosc sosc bosc {BOND_L}
Rbosc bosc vdd_osc {BOND_R}
* loads of the serializer, 15 fF a side
{chr(10).join(f"Cl{k}{s} o{k}{s} 0 15f" for k in range(8) for s in "pn")}
"""


def reference(t_first, fref, periods):
    """The 50 ohm reference source: each side rests at its mean, 1.25 V, until
    t_first, where its first rising crossing is; from there a square wave
    with 40 ps edges (20-80%). Starting at the mean leaves every coupling
    capacitor of the reference path at its steady level, so the first edges
    are timed like the later ones (doc/failures.md)."""
    period, r = 1 / fref, T_REF_EDGE
    pts_p, pts_n = ["0 1.25", f"{t_first:.6e} 1.25", f"{t_first + r / 2:.6e} 1.45"], \
        ["0 1.25", f"{t_first:.6e} 1.25", f"{t_first + r / 2:.6e} 1.05"]
    for k in range(periods):
        fall, rise = t_first + (k + 0.5) * period, t_first + (k + 1) * period
        pts_p += [f"{fall - r / 2:.6e} 1.45", f"{fall + r / 2:.6e} 1.05", f"{rise - r / 2:.6e} 1.05", f"{rise + r / 2:.6e} 1.45"]
        pts_n += [f"{fall - r / 2:.6e} 1.05", f"{fall + r / 2:.6e} 1.45", f"{rise - r / 2:.6e} 1.45", f"{rise + r / 2:.6e} 1.05"]
    return (f"* reference: 1.25 V +- 0.2 V a side through 50 ohm, first rising crossing at {t_first:.6e}\n"
            f"Vrp srp 0 pwl({' '.join(pts_p)})\nVrn srn 0 pwl({' '.join(pts_n)})\nRrp srp inp 50\nRrn srn inn 50\n")


def top(trim=8):
    t = bits(trim, 4)
    return (f"Vtr3 trim3 0 {{vdd*{t[0]}}}\nVtr2 trim2 0 {{vdd*{t[1]}}}\nVtr1 trim1 0 {{vdd*{t[2]}}}\n"
            f"Vtr0 trim0 0 {{vdd*{t[3]}}}\n"
            "Xtop inp inn o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n\n"
            "+ band4 band3 band2 band1 band0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 osc_en inj_en\n"
            "+ trim3 trim2 trim1 trim0 por_n clk125 div125 ds1 ds0 bb3 bb2 bb1 bb0 vtune vdd vcc vdd_osc 0 kabel_octa\n")


def forced_logic(band, code, osc_en=1, inj_en=0):
    """The logic's outputs held by sources (open loop: pre-runs)."""
    lines = [f"Vfb{b} band{b} 0 {{vdd*{(band >> b) & 1}}}" for b in range(5)]
    lines += [f"Vfd{b} dac{b} 0 {{vdd*{(code >> b) & 1}}}" for b in range(8)]
    lines += [f"Vfo osc_en 0 {{vdd*{osc_en}}}", f"Vfi inj_en 0 {{vdd*{inj_en}}}"]
    return "\n".join(lines) + "\n"


def cosim_logic(band, word, so_path, vdd):
    """kabel_ctrl in d_cosim, warm-started at (band, word), with the deck's
    operating-point preset for its first nanosecond."""
    wb, ww = bits(band, 5), bits(word, 14)
    lines = ["* ---- the logic: kabel_ctrl in d_cosim, warm start (DR-9) ----",
             f".model adcb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
             f".model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=20p t_fall=20p)",
             ".model and2 d_and(rise_delay=1p fall_delay=1p input_load=1e-15)",
             ".model or2 d_or(rise_delay=1p fall_delay=1p input_load=1e-15)",
             f'.model ctrl d_cosim(simulation="{so_path}" delay=100p)',
             "Vwarm awarm 0 {vdd}"]
    lines += [f"Vwb{4 - i} awb{4 - i} 0 {{vdd*{v}}}" for i, v in enumerate(wb)]
    lines += [f"Vww{13 - i} aww{13 - i} 0 {{vdd*{v}}}" for i, v in enumerate(ww)]
    lines.append("Vpre apre 0 pwl(0 {vdd} 1n {vdd} 1.00005n 0)")
    lines.append("ain [por_n clk125 div125 ds1 ds0 bb3 bb2 bb1 bb0 awarm apre] "
                 "[d_rst_n d_clk d_div d_ds1 d_ds0 d_bb3 d_bb2 d_bb1 d_bb0 d_warm d_pre] adcb")
    lines.append("aws [" + " ".join(f"awb{b}" for b in range(4, -1, -1)) + " " + " ".join(f"aww{b}" for b in range(13, -1, -1))
                 + "] [" + " ".join(f"d_wb{b}" for b in range(4, -1, -1)) + " " + " ".join(f"d_ww{b}" for b in range(13, -1, -1)) + "] adcb")
    lines.append("actrl [d_rst_n d_clk d_div d_ds1 d_ds0 d_bb3 d_bb2 d_bb1 d_bb0 d_warm "
                 + " ".join(f"d_wb{b}" for b in range(4, -1, -1)) + " " + " ".join(f"d_ww{b}" for b in range(13, -1, -1)) + "]")
    outs = [f"band{b}" for b in range(4, -1, -1)] + [f"dac{b}" for b in range(7, -1, -1)] + ["osc_en", "inj_en"]
    lines.append("+ [" + " ".join(f"d_{o}" for o in outs) + "] ctrl")
    stored = {f"band{b}": f"d_wb{b}" for b in range(5)}
    stored |= {f"dac{b}": f"d_ww{b + 6}" for b in range(8)}
    stored |= {"osc_en": "d_warm", "inj_en": "d_warm"}
    for o in outs:
        lines.append(f"apa_{o} [d_pre {stored[o]}] d_p_{o} and2")
        lines.append(f"apo_{o} [d_{o} d_p_{o}] d_g_{o} or2")
    lines.append("aout [" + " ".join(f"d_g_{o}" for o in outs) + "] [" + " ".join(outs) + "] dacb")
    return "\n".join(lines) + "\n"


def run_top():
    """The whole multiplier as the runs use it: a copy of top/kabel_octa.sp in
    the run folder, in which the bias block's por_n input is tied to vdd.
    Why (doc/failures.md): ngspice's ways to the operating point (gmin
    stepping, source stepping, the transient's own) all start with por_n low
    and the bias block in reset; por_n then rises in one jump (the power-on
    reset's hysteresis) and the bias loop must leave its hard reset within
    one Newton solve, which diverges with every block on it. In a locked run
    por_n stays high (1.1996 V at tt against vdd 1.2 V, at two pMOS gates),
    so the deck is the product's but for that one wire; the power-on reset
    still drives the prescalers and the logic, and the power-up bench runs
    the reset into the bias block (DR-6). A time-switched B-source in its
    place (vdd at the operating point, por_n after 1 ps) did not converge
    either (tt, 2026-12-20)."""
    text = (kb.ROOT / "top" / "kabel_octa.sp").read_text()
    line = "Xbias por_n vcs vbb vbi vtn vdd_bias vcc_bias gnd bias"
    if line not in text:
        raise kb.BenchError("top/kabel_octa.sp has no bias instance of the expected form")
    text = text.replace(line, "* bench copy (benches/loop_deck.py, run_top): the bias block's por_n input on vdd\n"
                              "Xbias vdd vcs vbb vbi vtn vdd_bias vcc_bias gnd bias")
    text = text.replace(".include oscillator.sp", f".include {kb.ROOT / 'top' / 'oscillator.sp'}")
    path = kb.run_dir() / "run_top.sp"
    path.write_text(text)
    return path
