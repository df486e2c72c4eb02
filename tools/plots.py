#!/usr/bin/env python3
"""Generator of kabel-octa's PNG plots in doc/ (these files are generated: run
`make plots`, or `python3 tools/plots.py`, after the runs named below).

  doc/tuning_tt.png   tuning curves at the typical corner: frequency of each
                      bank code at the DAC's two ends, from the tune bench's
                      table (tune.csv of `signoff sim signoff/kabel_octa.toml
                      tune --corner tt`)
  doc/lock_tt.png     the locked run's phase error of output 0 against the
                      reference cycle, from the loop bench's table
                      (phase_error.csv of `signoff sim signoff/kabel_octa.toml
                      loop --corner tt`); the title says whether the run was
                      of the transistors or of the behavioural view
                      (KABEL_VIEW=behav), from the table's "# view:" line

The tables are copied into doc/data/ beside the plots (with the run folder
they came from on their first line), so that the plots can be made again
without rerunning the benches: the script reads build/ when the run is there,
else doc/data/.
"""

import shutil
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc" / "data"
RUNS = {
    "tune_tt.csv": ROOT / "build/signoff/kabel_octa.sim.tune/spec/tune/tt/tune.csv",
    "phase_error_tt.csv": ROOT / "build/signoff/kabel_octa.sim.loop/spec/loop/tt/phase_error.csv",
}


def table(name):
    """The table from its run if it is there (copied to doc/data/), else doc/data/."""
    DATA.mkdir(parents=True, exist_ok=True)
    run, kept = RUNS[name], DATA / name
    if run.exists():
        kept.write_text(f"# from {run.relative_to(ROOT)}\n" + run.read_text())
    if not kept.exists():
        sys.exit(f"plots: no table {name}: run the bench that makes {run.relative_to(ROOT)}")
    lines = kept.read_text().split("\n")
    skip = next(k for k, line in enumerate(lines) if not line.startswith("#"))   # "# from ...", "# view: ..."
    return np.genfromtxt(kept, delimiter=",", names=True, skip_header=skip)


def tuning():
    t = table("tune_tt.csv")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code, lo, hi in zip(t["code"], t["f_dac0_ghz"], t["f_dac255_ghz"]):
        ax.plot([code, code], [lo, hi], color="tab:blue", lw=3, solid_capstyle="butt")
    ax.axhspan(13.72, 14.28, color="tab:green", alpha=0.15, label="13.72-14.28 GHz (row 1)")
    ax.set_xlabel("bank code (each bar: DAC code 0 to 255)")
    ax.set_ylabel("free-running frequency (GHz)")
    ax.set_title("kabel-octa tuning curves, typical corner (bench tune)")
    ax.legend(loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "tuning_tt.png")


def lock():
    t = table("phase_error_tt.csv")
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(t["cycle"], t["phase_error_ps"], "o-")
    ax.set_xlabel("reference cycle of the locked run")
    ax.set_ylabel("phase error of output 0 (ps)")
    # the loop bench writes "# view: ..." (transistors, or the behavioural
    # view of KABEL_VIEW=behav) at the table's head; the title carries it
    heads = [line for line in (DATA / "phase_error_tt.csv").read_text().split("\n") if line.startswith("# view: ")]
    if not heads:
        sys.exit("plots: phase_error_tt.csv does not say which view ran (a table of an older loop bench)")
    view = heads[0][len("# view: "):]
    ax.set_title(f"kabel-octa locked run, typical corner (bench loop, {view})")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    tuning()
    lock()
