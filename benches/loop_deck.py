"""Decks of kabel-octa's loop bench: the whole multiplier (top/kabel_octa.sp,
as the product wires it) and the oscillator level that sets the presets.

Supplies of the whole deck (DR-11): each rail from an ideal source through a
bond wire of 1 nH and 0.2 ohm to the die, where top/kabel_octa.sp puts its
decap. Ground is ideal. The reference: each pad through 50 ohm from a source
of 1.25 V DC with a 0.4 Vpp square wave a side (0.8 Vppd), 20-80% edges of
40 ps, no noise. Before its first rising crossing it rests 10 mV a side below
and above its mean (20 mV differential, low): the reference buffer then
resolves a definite low level, so the reference's CMOS clock path and the
prescaler have a definite operating point, while the buffer's 2.5 ns input
coupling starts within 20 mV of its running level (a reference resting at
a rail level left it 0.2 V off and timed the first edges up to 33 ps early:
doc/failures.md). Loads: 15 fF a side on the eight outputs (the
serializer's inputs).

The logic runs in d_cosim (rtl/kabel_ctrl_cosim.sv built with vlnggen in the
run folder) behind one input vector and one output vector, bit orders as in
its header. d_cosim in ngspice 45 drives no output at the DC operating point
(doc/failures.md), so for the first nanosecond the deck ORs the stored band
and dac codes and osc_en into the logic's outputs (out = logic | (pre &
stored bit));
the logic shows the same codes by then, and the hand-over is without a
step. inj_en is low at the operating point (the logic in reset) and the
logic raises it at its first TRACK cycle (cosim_logic).

The cost levers of the tool notes (section "Cost of the whole deck"): KLU in
every transient deck here, a .save list of only the vectors the measures
read, and xtrtol=7 in the sign-off configuration's [spice] init.
"""

import kabel_bench as kb

BOND_L, BOND_R = "1n", "0.2"
T_REF_EDGE = 40e-12 / 0.6          # 0-100% of a 40 ps 20-80% edge
REST = 0.01                        # the reference's resting offset a side (V)
TRIM_BITS = 7
TRIM_MID = 1 << (TRIM_BITS - 1)    # 64: the trim's centre code


def bits(value, width):
    return [(value >> b) & 1 for b in range(width - 1, -1, -1)]   # most significant first


def supplies(vdd, vcc):
    return f"""* supplies through their bond wires (DR-11)
Vsvdd svdd 0 {vdd}
Lbvdd svdd bvdd {BOND_L}
Rbvdd bvdd vdd {BOND_R}
Vsvcc svcc 0 {vcc}
Lbvcc svcc bvcc {BOND_L}
Rbvcc bvcc vcc {BOND_R}
Vsosc sosc 0 {vdd}
Lbosc sosc bosc {BOND_L}
Rbosc bosc vdd_osc {BOND_R}
"""


def loads():
    """The serializer's inputs on the eight outputs, 15 fF a side."""
    return "\n".join(f"Cl{k}{s} o{k}{s} 0 15f" for k in range(8) for s in "pn") + "\n"


def head(title, whole=True):
    """Title, the corner's header, the blocks' netlist and, for the whole
    multiplier, top/kabel_octa.sp."""
    top_file = f".include {kb.ROOT / 'top' / 'kabel_octa.sp'}\n" if whole else ""
    return f"* {title}\n.include {kb.env('SIGNOFF_HEADER')}\n.include {kb.netlist()}\n{top_file}"


def reference(t_first, fref, periods):
    """The 50 ohm reference source: rests 10 mV a side off its mean (low)
    until its first rising edge, which leaves the rest 1.7 ps before t_first
    at the slope of every later edge (40 ps, 20-80%), so that it crosses zero
    at t_first, on the grid of the edges that follow; from there a square
    wave. (A first edge from the rest over a whole edge time crossed zero 30
    ps early, and the run's first pulse came 25 ps before the train's grid:
    doc/failures.md, 44.)"""
    period, r = 1 / fref, T_REF_EDGE
    lo, hi = 1.05, 1.45
    lead = REST * r / (hi - lo)        # from the rest to the mean at the edges' slope
    pts_p = ["0 {:.4f}".format(1.25 - REST), f"{t_first - lead:.12e} {1.25 - REST:.4f}", f"{t_first + r / 2:.12e} {hi}"]
    pts_n = ["0 {:.4f}".format(1.25 + REST), f"{t_first - lead:.12e} {1.25 + REST:.4f}", f"{t_first + r / 2:.12e} {lo}"]
    for k in range(periods):
        fall, rise = t_first + (k + 0.5) * period, t_first + (k + 1) * period
        pts_p += [f"{fall - r / 2:.12e} {hi}", f"{fall + r / 2:.12e} {lo}", f"{rise - r / 2:.12e} {lo}", f"{rise + r / 2:.12e} {hi}"]
        pts_n += [f"{fall - r / 2:.12e} {lo}", f"{fall + r / 2:.12e} {hi}", f"{rise - r / 2:.12e} {hi}", f"{rise + r / 2:.12e} {lo}"]
    return (f"* reference: 1.25 V +- 0.2 V a side through 50 ohm, resting 20 mV low, first rising crossing at "
            f"{t_first:.12e}\nVrp srp 0 pwl({' '.join(pts_p)})\nVrn srn 0 pwl({' '.join(pts_n)})\nRrp srp inp 50\nRrn srn inn 50\n")


def trim_sources(trim, prefix="trim"):
    """The replica trim's bits held by sources (the register of the next
    logic issue; the loop bench chooses the code)."""
    return "".join(f"Vtr{b} {prefix}{b} 0 {{vdd*{(trim >> b) & 1}}}\n" for b in range(TRIM_BITS))


def top():
    trims = " ".join(f"trim{b}" for b in range(TRIM_BITS - 1, -1, -1))
    return ("Xtop inp inn o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n\n"
            "+ band4 band3 band2 band1 band0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 osc_en inj_en inj_skip\n"
            f"+ {trims} por_n clk125 div125 ds1 ds0 bb3 bb2 bb1 bb0 vtune vdd vcc vdd_osc 0 kabel_octa\n")


def forced_logic(band, code, osc_en=1, inj_en=0):
    """The logic's outputs held by sources (open loop)."""
    lines = [f"Vfb{b} band{b} 0 {{vdd*{(band >> b) & 1}}}" for b in range(5)]
    lines += [f"Vfd{b} dac{b} 0 {{vdd*{(code >> b) & 1}}}" for b in range(8)]
    lines += [f"Vfo osc_en 0 {{vdd*{osc_en}}}", f"Vfi inj_en 0 {{vdd*{inj_en}}}"]
    return "\n".join(lines) + "\n"


def cosim_logic(band, word, so_path, vdd):
    """kabel_ctrl in d_cosim, warm-started at (band, word), with the deck's
    operating-point preset for its first nanosecond: while apre is high each
    band and dac output and osc_en is the stored bit, whatever the logic
    gives (before its first evaluation d_cosim's outputs are unknown;
    doc/failures.md, 45); from 1 ns the logic's own outputs. inj_en has no
    preset: the logic holds injection off in reset and raises it at its
    first TRACK cycle (design review F23). ngspice's mixed operating point
    first solves the analog part with every bridge output at 0 V (band 0,
    DAC code 0, the oscillator off), then again from that solution with the
    bridges' resolved outputs; with osc_en also 0 V in the first solution
    the second had to turn the oscillator's bias on, which neither Newton
    nor the steps managed at tt at 7 of 7 words, so osc_en's preset is held
    in the analog domain (max of the bridge's output and apre: the
    oscillator enabled in both solutions, 7 of 7; doc/failures.md, 56). The
    deck's operating point is the product's at the stored codes with the
    logic in reset and the oscillator enabled (the warm start, DR-9)."""
    wb, ww = bits(band, 5), bits(word, 14)
    lines = ["* ---- the logic: kabel_ctrl in d_cosim, warm start (DR-9) ----",
             f".model adcb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
             f".model dacb0 dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=20p t_fall=20p)",
             f".model dacb1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} input_load=1e-15 t_rise=20p t_fall=20p)",
             ".model and2 d_and(rise_delay=1p fall_delay=1p input_load=1e-15)",
             ".model or2 d_or(rise_delay=1p fall_delay=1p input_load=1e-15)",
             ".model inv1 d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)",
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
    stored |= {"osc_en": "d_warm"}
    lines.append("apn d_pre d_npre inv1")
    for o in outs:
        if o == "inj_en":
            # no preset: low at the operating point, the logic's own after
            lines.append(f"apl_{o} [d_npre d_{o}] d_l_{o} and2")
            lines.append(f"apo_{o} [d_l_{o} d_{o}] d_g_{o} or2")
            continue
        lines.append(f"apa_{o} [d_pre {stored[o]}] d_p_{o} and2")
        lines.append(f"apl_{o} [d_npre d_{o}] d_l_{o} and2")
        lines.append(f"apo_{o} [d_l_{o} d_p_{o}] d_g_{o} or2")
    # the bridges' level for an unknown input is the stored bit's
    value = {f"band{b}": (band >> b) & 1 for b in range(5)} | {f"dac{b}": (word >> (b + 6)) & 1 for b in range(8)}
    value |= {"osc_en": 1, "inj_en": 0}
    node = {o: o for o in outs} | {"osc_en": "lg_osc_en"}
    for v in (0, 1):
        group = [o for o in outs if value[o] == v]
        if group:
            lines.append(f"aout{v} [" + " ".join(f"d_g_{o}" for o in group) + "] [" + " ".join(node[o] for o in group)
                         + f"] dacb{v}")
    # osc_en's preset also in the analog domain: the mixed operating point's
    # first analog solution has every bridge output at 0 V, and with the
    # oscillator off there the second solution had to turn its bias on
    # (doc/failures.md, 56)
    lines.append("Bosc osc_en 0 v=max(v(lg_osc_en),v(apre))")
    return "\n".join(lines) + "\n"


def kick(prefix, at=10e-12):
    """The start: 1 mA for 20 ps into core 0's base-coil end b0p, out of b0n
    (about 0.1 V on the base tank), from `at`. A current, not an .ic: the
    base coil is a short at DC, so a forced base voltage fights the coil's
    few ohms (doc/failures.md)."""
    t = at
    return f"Ikick {prefix}b0n {prefix}b0p pwl(0 0 {t:.4e} 0 {t + 2e-12:.4e} 1m {t + 20e-12:.4e} 1m {t + 22e-12:.4e} 0)\n"


def vtune_preset(vt, hold=10e-9):
    """The DAC's output pole at the word's average, as a warm start finds it
    after the pole and the oscillator have settled: a source at that level
    through a 10 ohm switch that is closed for the operating point and opens
    at `hold`. The DAC's string can only give whole codes at DC, and the
    pole (80 ns) would take the run's length to reach the sigma-delta's
    average (doc/failures.md, 43). The switch stays closed while the
    oscillator starts: its swing, rectified in the varactors' channels, draws
    charge from vtune (it rose 5.3 mV within 2 ns and came back over about
    100 ns through the DAC's pole, 1.5-1.9 MHz of drift over a locked run:
    doc/failures.md, 48 and 58); held, vtune stays at the DAC's level, where
    the settled warm start has it."""
    return (f"Vvtp vtp 0 {vt:.6f}\nSvtp vtp vtune svtp 0 swvtp\n"
            f"Vsvtp svtp 0 pwl(0 1 {hold:.4e} 1 {hold + 1e-12:.4e} 0)\n"
            ".model swvtp sw(vt=0.5 vh=0.1 ron=10 roff=1e12)\n")


def tran(step, t_stop, saves):
    """Trap at the run's step, KLU, and only the vectors listed saved."""
    return (f".options method=trap klu\n.save {' '.join(saves)}\n"
            f".tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n")


# ---------------------------------------------------------------- oscillator level
def reference_path():
    """The bias block, the reference buffer, the cml2cmos of the reference and
    the pulse generator, wired as in top/kabel_octa.sp (ideal rails vdd and
    vcc): the oscillator level and the trim run share them."""
    trims = " ".join(f"trim{b}" for b in range(TRIM_BITS - 1, -1, -1))
    return ("Xbias vcs vbb vbi vtn vdd vcc 0 bias\nXref inp inn ref_p ref_n vcs vcc 0 refbuf\n"
            "Xccr ref_p ref_n ref500 vcs vcc vdd 0 cml2cmos\n"
            f"Xpg ref_p ref_n ref500 inj_en inj_skip {trims} pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n mid_p mid_n vbi vcs vdd vcc 0 pulsegen\n")


def inj_source(inj_en, vdd):
    """inj_en of the oscillator-level runs. With injection, the run starts
    from the operating point with injection off and inj_en rises at 0.5 ns,
    2.7 ns before the reference's first edge, as the logic raises it after
    its reset: with inj_en high at DC the operating point at slow_hot was not
    found at any of 20 points (doc/notes/op.md, op3), with it low it was."""
    if not inj_en:
        return "Vinj inj_en 0 0"
    return f"Vinj inj_en 0 pwl(0 0 0.5n 0 0.52n {vdd})"


def osc_level(vdd, vcc, band, vt, trim, inj_en):
    """The oscillator level of the presets (architecture, Verification): the
    oscillator (osc_array, coils, output and tap buffers, top/oscillator.sp)
    with every load the whole multiplier puts on it (15 fF a side on the
    outputs; div4 on core 0's tap, with div7's input as its load; the
    sampler on core 3's tap; the replica stage's tap buffer and the
    sampler's clock input), the reference
    buffer, the pulse generator with the cml2cmos whose CMOS reference
    clocks its skip retiming, the bias block, vtune held at the DAC's
    level by a source (the DAC holds a code; its output is a DC level here,
    and its pole and devices need not run) and ideal rails. The lines below
    follow top/kabel_octa.sp's wiring of these blocks."""
    return f"""* oscillator level: the blocks around the cores, wired as in top/kabel_octa.sp
.include {kb.ROOT / 'top' / 'oscillator.sp'}
{reference_path()}Xosc o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n t0p t0n tsp tsn
+ band4 band3 band2 band1 band0 vtune pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n mid_p mid_n rk_p rk_n osc_en
+ vbb vtn vbi vcs vdd_osc vdd vcc 0 oscillator
Xt4 rk_p rk_n ck_p ck_n vcs vcc 0 tapbuf
Xsam tsn tsp ck_p ck_n q_p q_n vcs vcc 0 sampler
Xd4 t0p t0n d4p d4n osc_en vcs vcc 0 div4
* div7 is not here: it loads only div4's outputs, not the cores, and its
* latches, holding a count with the clock at rest, gave the operating point
* more than one solution (doc/failures.md, 41); its input stands in for it:
* 200 fF coupling into about 60 fF of clock bases, 46 fF a side
Cd4p d4p 0 46f
Cd4n d4n 0 46f
* the load behind the sampler: one cml2cmos input, about 10 fF a side
Cqp q_p 0 10f
Cqn q_n 0 10f
{kb.band_sources(band, prefix='vbd', node='band')}
Vtune vtune 0 {vt:.6f}
{trim_sources(trim)}Vosc osc_en 0 {{vdd}}
{inj_source(inj_en, vdd)}
Vskip inj_skip 0 0
Vdd vdd 0 {vdd}
Vdo vdd_osc 0 {vdd}
Vcc vcc 0 {vcc}
{loads()}"""
