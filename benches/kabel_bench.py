"""Shared plumbing of kabel-octa's command benches (tune, start, passive, loop,
powerup): the corner that signoff hands over, decks that include its header and
the blocks' netlist, ngspice runs, and the rule that a bench which finds nothing
prints nan for its figures and exits non-zero (design review, DR-12).

A bench runs from the project's root. signoff sets SIGNOFF_HEADER (models,
temperature, vdd and the corner's parameters), SIGNOFF_NETLIST (the blocks of
this bench, from blocks/), SIGNOFF_DIR (the run folder) and SIGNOFF_CORNER.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "meas" / "kabel_meas"


class BenchError(Exception):
    """Something that voids the bench's figures."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff (signoff sim or signoff run)")
    return value


def corner():
    """(name, vdd, vcc, temp) of the corner signoff runs."""
    return (env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VCC")), float(env("SIGNOFF_TEMP")))


def run_dir():
    folder = Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def netlist():
    """The blocks' netlist: signoff's (the transistors, from blocks/), or, while
    closing the loop on the IP's behavioural view, behav/ when the environment
    sets KABEL_VIEW=behav (a development run; signoff never sets it). In the
    behavioural view a block may still be transistors: KABEL_TRANSISTORS lists
    the blocks taken from signoff's netlist (the swap, block by block)."""
    if os.environ.get("KABEL_VIEW") != "behav":
        return env("SIGNOFF_NETLIST")
    import re
    keep = set(os.environ.get("KABEL_TRANSISTORS", "").split())
    text = Path(env("SIGNOFF_NETLIST")).read_text()
    parts = ["* the blocks: behavioural view, but for " + (" ".join(sorted(keep)) or "none")]
    for path in sorted((ROOT / "behav").glob("*.sp")):
        if path.stem not in keep:
            parts.append(path.read_text())
    for name in keep:
        found = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*", text)
        if not found:
            raise BenchError(f"{name} is not in signoff's netlist of this bench")
        parts.append(found[0])
    # subcircuits inside a block's file that are no block of their own
    # (osc_core in osc_array's file) come along
    cells = {path.stem for path in (ROOT / "behav").glob("*.sp")}
    for found in re.finditer(r"(?ims)^\.subckt (\S+)\b.*?^\.ends\b[^\n]*", text):
        if found[1].lower() not in cells:
            parts.append(found[0])
    target = run_dir() / "blocks_view.spice"
    target.write_text("\n".join(parts) + "\n")
    return str(target)


def deck_head(title):
    """Title, the corner's header and the blocks' netlist, then the levels above."""
    return "\n".join([
        f"* {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {netlist()}",
        f".include {ROOT / 'top' / 'oscillator.sp'}",
    ])


def ngspice(deck_text, name, minutes=60):
    """Run a deck in the run folder; return its log. Any error raises BenchError.
    (ngspice's 'singular matrix' warning alone is not one: a switch tree's
    nodes behind open switches float at DC and gmin holds them; an operating
    point that then fails says so as an error.)"""
    folder = run_dir()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    start = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {name} took more than {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    seconds = time.time() - start
    bad = [line for line in text.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                        r"Unable to open|could not find", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text, seconds


def measured(text, name):
    """The value of a .meas or print line 'name = number' in an ngspice log; a failed one raises."""
    found = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found or re.search(rf"(?mi)^\s*{re.escape(name)}\s*=\s*failed|meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", text):
        raise BenchError(f"the measure {name} found nothing")
    return float(found[-1])


def kabel_meas(args):
    """Run the measurement program; return its figures. A non-zero exit raises (DR-12)."""
    if not MEAS.exists():
        raise BenchError(f"{MEAS} is not built: run make -C meas")
    done = subprocess.run([str(MEAS), *map(str, args)], capture_output=True, text=True)
    values = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    if done.returncode != 0 or any(math.isnan(v) for v in values.values()):
        raise BenchError(f"kabel_meas {args[0]} found nothing: {done.stdout.strip()[-200:]} {done.stderr.strip()[-200:]}")
    return values


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    sys.stdout.flush()


def main(body, figure_names):
    """Run body() -> {figure: value}; on a failure print nan for every figure and exit 1."""
    try:
        figures = body()
    except BenchError as error:
        print(f"# bench failed: {error}", file=sys.stderr)
        print(f"# bench failed: {error}")
        report({name: float("nan") for name in figure_names})
        sys.exit(1)
    missing = [name for name in figure_names if name not in figures or not math.isfinite(figures[name])]
    report(figures)
    if missing:
        print(f"# no value for {missing}")
        sys.exit(1)


def dac_ends(vdd):
    """The dac block's DC output at codes 0 and 255, at this corner."""
    text, _ = ngspice(f"""{deck_head('kabel-octa tune bench: DAC ends')}
Xdac dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 vt vdd 0 dac
Vdd vdd 0 {vdd}
{chr(10).join(f"Vdc{b} dc{b} 0 0" for b in range(8))}
.control
op
let v_dac0 = v(vt)
print v_dac0
{chr(10).join(f"alter vdc{b} dc = {vdd}" for b in range(8))}
op
let v_dac255 = v(vt)
print v_dac255
.endc
.end
""", "dac_ends")
    return measured(text, "v_dac0"), measured(text, "v_dac255")



def band_search(freqs_of, target, probes=(3, 11, 19, 27)):
    """The bank code whose free-running frequency lies nearest target (code 0
    is the highest frequency), in rounds of runs side by side: freqs_of(codes)
    runs every code of a list and returns their frequencies in order. The
    probes first, then the four codes around the one that the straight line
    between the two codes that bracket target predicts, until two adjacent
    codes bracket it (the search a bisection makes in five runs one after
    another, in two rounds); at a range's end, the end code. Returns (band,
    {code: frequency})."""
    f = {}

    def run(codes):
        codes = sorted(set(c for c in codes if 0 <= c <= 31 and c not in f))
        f.update(zip(codes, freqs_of(codes)))

    run(probes)
    for _ in range(4):
        above = [c for c in f if f[c] > target]
        below = [c for c in f if f[c] <= target]
        if above and below:
            lo, hi = max(above), min(below)
            if hi - lo == 1:
                break
            p = lo + int((f[lo] - target) / (f[lo] - f[hi]) * (hi - lo))
            run([p - 1, p, p + 1, p + 2])
        elif below:             # every code run lies below: higher frequencies at lower codes
            if 0 in f:
                break
            run(range(min(below) - 4, min(below)))
        else:
            if 31 in f:
                break
            run(range(max(above) + 1, max(above) + 5))
    above = [c for c in f if f[c] > target]
    below = [c for c in f if f[c] <= target]
    if above and below and min(below) - max(above) == 1:
        return min((max(above), min(below)), key=lambda b: abs(f[b] - target)), f
    if not below and 31 in f or not above and 0 in f:
        return (31 if not below else 0), f       # the range's end: vtune may still reach it
    raise BenchError(f"the band search found no two adjacent codes about {target / 1e9} GHz: "
                     + ", ".join(f"{b}: {f[b] / 1e9:.4f}" for b in sorted(f)))


def band_sources(code, prefix="vbd", node="bd"):
    """Voltage sources standing for the logic's band[4:0] outputs."""
    return "\n".join(f"{prefix}{bit} {node}{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5))


def bias_block():
    """The bias block (no reset input: it starts from the rails by itself),
    for benches of the oscillator alone: vcs for the buffers; vbb, vbi and
    vtn for osc_array."""
    return "Xbias vcs vbb vbi vtn vdd vcc 0 bias\n"


# The injection pairs' bases as pulsegen holds them between pulses (design
# review F3, F20, F25): each core's pair fully steered into its n base, the
# n side at vbi and the p side PLS_SWING under it; mid, which swings between
# the same levels half the time each, at its mean.
PLS_SWING = 0.38          # pulsegen's coupled swing at tt (blk_pulsegen)
PLS_NODES = "pp0 pn0 pp1 pn1 pp2 pn2 pp3 pn3"


def injection_rest(kick=None):
    """Sources for the oscillator's pulse ports PLS_NODES and mid (mp, mn)
    at their rest levels. kick '+': core 0's pair steered into its p base
    for 20 ps from 10 ps, as a pulse does; '-': steered so until 10 ps, then
    back to rest (an edge of the other sign)."""
    if kick == "+":
        k = "Vkick kk 0 pulse(0 1 10p 5p 5p 20p 10)\n"
    elif kick == "-":
        k = "Vkick kk 0 pwl(0 1 10p 1 15p 0)\n"
    else:
        k = "Vkick kk 0 0\n"
    lines = [k.rstrip("\n"),
             f"Bpp0 pp0 0 v=v(vbi)-{PLS_SWING}+{PLS_SWING}*v(kk)",
             f"Bpn0 pn0 0 v=v(vbi)-{PLS_SWING}*v(kk)"]
    for c in (1, 2, 3):
        lines += [f"Bpp{c} pp{c} 0 v=v(vbi)-{PLS_SWING}", f"Bpn{c} pn{c} 0 v=v(vbi)"]
    lines += [f"Bmp mp 0 v=v(vbi)-{PLS_SWING / 2}", f"Bmn mn 0 v=v(vbi)-{PLS_SWING / 2}"]
    return "* the injection pairs at rest (pulsegen's levels between pulses)\n" + "\n".join(lines) + "\n"
