#!/usr/bin/env python3
# ============================================================================
# plots.py  Tuning curve and lock transient plots
# ============================================================================
"""Draws doc/plots/*.png from a loop run folder.

    python3 benches/plots.py build/loop/tt doc/plots tt
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def table(path):
    lines = Path(path).read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"plots: no rows in {path}")
    return [[float(value) for value in row] for row in rows]


def tuning_plot(run, out, corner):
    curves = sorted(run.glob("tuning_band*.txt"))
    if not curves:
        raise SystemExit(f"plots: no tuning curve in {run}")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for path in curves:
        rows = table(path)
        band = path.stem.replace("tuning_band", "")
        axes.plot([row[0] for row in rows], [row[1] for row in rows], "o-", label=f"band {band}")
    axes.axhline(4.0, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Preset band tuning curve, {corner}, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "tuning_curve.png")


def lock_plot(run, out, corner):
    rows = table(run / "phase_error.txt")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot([row[0] for row in rows], [row[1] for row in rows], ".-", markersize=3)
    for limit in (20, -20):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("PFD phase error (ps)")
    axes.set_title(f"Lock transient from a 100 ps step, {corner}, schematic")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png")


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: plots.py RUN_FOLDER OUT_FOLDER CORNER")
    run, out, corner = Path(argv[1]), Path(argv[2]), argv[3]
    out.mkdir(parents=True, exist_ok=True)
    tuning_plot(run, out, corner)
    lock_plot(run, out, corner)


if __name__ == "__main__":
    main(sys.argv)
