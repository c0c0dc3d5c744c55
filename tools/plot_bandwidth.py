#!/usr/bin/env python3
"""Closed-loop bandwidth by band at tt, ss and ff, trimmed and untrimmed (model)."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from model_fit import interpolate, read_params  # noqa: E402

MODEL = ROOT / "model" / "build" / "bident-model"
CHANNELS = [3.5e9 + 0.5e9 * k for k in range(8)]
MID_TRIM = 3


def trim_table():
    """Reset values of the logic's trim table, band 0 first."""
    text = (ROOT / "rtl" / "bident_ctrl.sv").read_text()
    match = re.search(r"TRIM_TABLE = \{([^}]*)\}", text)
    if not match:
        sys.exit("no TRIM_TABLE in rtl/bident_ctrl.sv")
    values = [int(v) for v in re.findall(r"3'd(\d)", match.group(1))]
    if len(values) != 16:
        sys.exit("TRIM_TABLE does not hold 16 entries")
    return values[::-1]


def response(params, band, trim, m):
    result = subprocess.run([str(MODEL), "response", "--params", str(params), "--band", str(band),
                             "--trim", str(trim), "--m", str(m)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"bident-model response failed: {result.stderr.strip()}")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return float(figures["bw_mhz"])


def cases(params):
    """(band, m) of every channel in every band whose window holds it."""
    values = read_params(params)
    grid = values["vi_grid_v"]
    low, high = values["window_low_v"][0], values["window_high_v"][0]
    found = []
    for band in range(16):
        row = values[f"freq_hz.{band:02d}"]
        f_low, f_high = interpolate(grid, row, low), interpolate(grid, row, high)
        for m, channel in enumerate(CHANNELS):
            if f_low <= channel <= f_high:
                found.append((band, m))
    return found


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/bandwidth.png")
    trims = trim_table()
    figure, axes = plt.subplots(figsize=(7, 4))
    styles = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    for name, colour in styles.items():
        params = ROOT / "tests" / "cases" / f"model_{name}.params"
        found = cases(params)
        bands = [band for band, _ in found]
        trimmed = [response(params, band, trims[band], m) for band, m in found]
        untrimmed = [response(params, band, MID_TRIM, m) for band, m in found]
        axes.plot(bands, trimmed, "o", color=colour, label=f"{name}, trim table")
        axes.plot(bands, untrimmed, "x", color=colour, label=f"{name}, trim {MID_TRIM}")
    axes.axhspan(6, 12, color="0.92", zorder=0)
    axes.set_xlabel("band")
    axes.set_ylabel("closed-loop -3 dB bandwidth (MHz)")
    axes.set_title("Model, every channel in every band that holds it")
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
