#!/usr/bin/env python3
"""Tuning curves from the ring bench: tt and the slowest and fastest points."""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = Path("build/signoff/bident.sim.ring/spec/ring")


def load(folder):
    tables = []
    for path in sorted(folder.glob("*/tuning.json")):
        table = json.loads(path.read_text())
        freqs = table["f_hz"]
        if len(freqs) != 16 or any(len(row) != len(table["vi"]) for row in freqs):
            sys.exit(f"{path}: not a complete tuning table")
        table["mean_hz"] = sum(map(sum, freqs)) / sum(map(len, freqs))
        table["label"] = f"{table['corner']}, {table['temp']:g} C"
        tables.append(table)
    return tables


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/tuning.png")
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else RUNS
    tables = load(folder)
    typical = [t for t in tables if t["corner"] == "tt"]
    slow = [t for t in tables if t["corner"] == "ss"]
    fast = [t for t in tables if t["corner"] == "ff"]
    if not typical or not slow or not fast:
        sys.exit(f"{folder}: the ring bench has not run at tt, ss and ff")

    # extremes by measurement, over the whole table
    chosen = [(table, "0.55", "-" if k == 0 else ":")
              for k, table in enumerate(sorted(typical, key=lambda t: t["temp"]))]
    chosen.append((min(slow, key=lambda t: t["mean_hz"]), "C0", "-"))
    chosen.append((max(fast, key=lambda t: t["mean_hz"]), "C3", "-"))

    fig, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    for table, colour, style in chosen:
        for band, row in enumerate(table["f_hz"]):
            axis.plot(table["vi"], [f / 1e9 for f in row], style, color=colour, linewidth=0.9,
                      marker=".", markersize=3, label=table["label"] if band == 0 else None)
    axis.axhspan(3.5, 7.0, color="0.92", zorder=0)
    axis.set_xlabel("vi (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Bands 0 to 15, ring bench, schematic", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
