#!/usr/bin/env python3
"""Gamma of the ring nodes and phase noise by source at 7 GHz, from the jitter bench's run folders (estimate)."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUNS = ROOT / "build" / "signoff" / "bident.sim.jitter" / "spec" / "jitter"
F0 = 7e9
COLOURS = {"p1": "C0", "p2": "C1", "p3": "C2"}


def read_isf(path):
    nodes = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            nodes.setdefault(row["node"], []).append((float(row["theta_rad"]), float(row["gamma"])))
    return {node: sorted(rows) for node, rows in nodes.items()}


def read_budget(path):
    with open(path) as table:
        reader = csv.reader(table)
        names = next(reader)
        rows = [[float(x) for x in row] for row in reader if row]
    if not rows:
        sys.exit(f"{path}: empty budget")
    return names, rows


def jitter_ps(freq, dbc):
    """rms jitter of an L(f) column, trapezoid in f."""
    total = 0.0
    for k in range(1, len(freq)):
        s0, s1 = (2 * 10 ** (dbc[j] / 10) for j in (k - 1, k))
        total += 0.5 * (s0 + s1) * (freq[k] - freq[k - 1])
    return math.sqrt(total) / (2 * math.pi * F0) * 1e12


def gamma_plot(runs, out):
    corners = [path.parent.parent for path in sorted(runs.glob("*/isf/ISF.csv"))]
    if not corners:
        sys.exit(f"no isf/ISF.csv under {runs}")
    # the corner with every node kicked, tt where the bench ran it
    folder = max(corners, key=lambda path: (len(read_isf(path / "isf" / "ISF.csv")),
                                            path.name == "tt"))
    nodes = read_isf(folder / "isf" / "ISF.csv")
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for node, rows in nodes.items():
        axis.plot([theta for theta, _ in rows], [gamma for _, gamma in rows], "o-", ms=3,
                  color=COLOURS.get(node), label=node)
    axis.axhline(0, color="0.6", lw=0.8)
    axis.set_xlim(0, 2 * math.pi)
    axis.set_xlabel("phase from the node's rising mid-swing edge (rad)")
    axis.set_ylabel("Gamma")
    axis.set_title(f"ring ISF at 7 GHz, {folder.name} (1 fC kicks, schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out} from {folder / 'isf' / 'ISF.csv'}")


def noise_plot(runs, out):
    budgets = sorted(runs.glob("*/BUDGET.csv"))
    if not budgets:
        sys.exit(f"no BUDGET.csv under {runs}")
    tables = {path.parent.name: read_budget(path) for path in budgets}

    def total(item):
        names, rows = item[1]
        column = names.index("total")
        return jitter_ps([row[0] for row in rows], [row[column] for row in rows])
    corner, (names, rows) = max(tables.items(), key=total)
    freq = [row[0] for row in rows]
    fig, axis = plt.subplots(figsize=(6.5, 4.2), dpi=100)
    colours = iter(plt.cm.tab20.colors)
    for column, name in enumerate(names[1:], start=1):
        values = [row[column] for row in rows]
        if max(values) < -200:
            continue
        style = dict(color="k", lw=2) if name == "total" else dict(color=next(colours), lw=1)
        axis.semilogx(freq, values, label=f"{name} {jitter_ps(freq, values):.2f} ps", **style)
    axis.set_xlabel("offset from 7 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-170, -80)
    axis.set_title(f"phase noise at 7 GHz by source, {corner} (estimate)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out} from {runs / corner / 'BUDGET.csv'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", type=Path, default=DEFAULT_RUNS,
                        help="folder holding one run folder a corner (tt, ss, ff)")
    parser.add_argument("--gamma", type=Path, default=ROOT / "doc" / "plots" / "gamma.png")
    parser.add_argument("--noise", type=Path, default=ROOT / "doc" / "plots" / "phase_noise.png")
    args = parser.parse_args()
    if not args.runs.is_dir():
        sys.exit(f"no run folder {args.runs}")
    gamma_plot(args.runs, args.gamma)
    noise_plot(args.runs, args.noise)


if __name__ == "__main__":
    main()
