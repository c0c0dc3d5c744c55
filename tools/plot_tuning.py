#!/usr/bin/env python3
"""Tuning curves at tt, ss and ff from the model bench's fitted tables (schematic)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from model_fit import read_params  # noqa: E402

CORNERS = [("tt", "0.55", "tt, 25 C"), ("ss", "C0", "ss, 125 C"), ("ff", "C3", "ff, -40 C")]


def tables(source):
    """Parameter files of the three corners: tests/cases, or a signoff run's model folder."""
    paths = {}
    for corner, _, _ in CORNERS:
        if source is None:
            paths[corner] = ROOT / "tests" / "cases" / f"model_{corner}.params"
        else:
            paths[corner] = source / corner / "fit" / "model.params"
        if not paths[corner].is_file():
            sys.exit(f"no fitted table at {paths[corner]}")
    return paths


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/tuning.png")
    source = Path(sys.argv[2]) if len(sys.argv) > 2 else None
    paths = tables(source)

    fig, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    for corner, colour, label in CORNERS:
        params = read_params(paths[corner])
        vis = params["vi_grid_v"]
        for band in range(16):
            row = params.get(f"freq_hz.{band:02d}")
            if row is None or len(row) != len(vis):
                sys.exit(f"{paths[corner]}: band {band} missing or short")
            axis.plot(vis, [f / 1e9 for f in row], "-", color=colour, linewidth=0.9,
                      marker=".", markersize=3, label=label if band == 0 else None)
        low, high = params["window_low_v"][0], params["window_high_v"][0]
        axis.axvline(low, color=colour, linewidth=0.5, linestyle=":")
        axis.axvline(high, color=colour, linewidth=0.5, linestyle=":")
    axis.axhspan(3.5, 7.0, color="0.92", zorder=0)
    axis.set_xlabel("vi (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Bands 0 to 15, model bench fit tables, schematic", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
