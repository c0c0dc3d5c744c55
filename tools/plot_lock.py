#!/usr/bin/env python3
"""Lock transient of the transistor loop and the model: phase error and vi at each reference edge.

Arguments: the PNG to write, the loop bench's run folder, then the corners to draw (tt
by default). Each corner's series.txt and model_series.txt are the ones that its loop
bench run left.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = Path("build/signoff/bident.sim.loop/spec/loop")


def read(path):
    rows = []
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["t_ns", "error_ps", "vi_v"]:
        sys.exit(f"{path}: not a phase series with vi")
    for line in lines[1:]:
        words = line.split()
        if len(words) != 3:
            sys.exit(f"{path}: row not understood: {line}")
        rows.append([float(word) for word in words])
    return rows


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/lock.png")
    runs = Path(sys.argv[2]) if len(sys.argv) > 2 else RUNS
    corners = sys.argv[3:] or ["tt"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in corners:
        path = runs / corner / "loop" / "series.txt"
        if not path.is_file():
            sys.exit(f"no loop run at {path}: run the loop bench at {corner} first")
        rows = read(path)
        time = [row[0] for row in rows]
        top.plot(time, [row[1] for row in rows], ".-", markersize=3, label=corner)
        bottom.plot(time, [(row[2] - rows[0][2]) * 1e3 for row in rows], ".-", markersize=3,
                    label=f"{corner}, from {rows[0][2]:.4f} V")
        model_path = path.with_name("model_series.txt")
        if not model_path.is_file():
            sys.exit(f"no model series at {model_path}")
        model = read(model_path)
        model_time = [row[0] for row in model]
        top.plot(model_time, [row[1] for row in model], "-", linewidth=1,
                 label=f"{corner}, model")
        bottom.plot(model_time, [(row[2] - model[0][2]) * 1e3 for row in model], "-",
                    linewidth=1, label=f"{corner}, model")
    top.axhline(0, color="0.6", linewidth=0.8)
    top.set_ylabel("fb - ref at the detector (ps)")
    top.set_title("7 GHz lock from a 100 ps step: schematic (dots) and model (line)",
                  fontsize=10)
    top.legend(fontsize=8)
    bottom.set_ylabel("vi change (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
