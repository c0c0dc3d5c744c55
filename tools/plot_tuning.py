#!/usr/bin/env python3
"""Tuning curves from the ring bench at tt: band frequency at both ends of vi."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = Path("build/signoff/bident.sim.ring/spec/ring")
FIGURE = re.compile(r"^band(\d\d)_(lo|hi)_ghz = ([0-9.]+)$")


def read(log):
    bands = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            band, side, value = int(match.group(1)), match.group(2), float(match.group(3))
            bands.setdefault(band, {})[side] = value
    if len(bands) != 16 or any(len(sides) != 2 for sides in bands.values()):
        sys.exit(f"{log}: not a complete ring bench run")
    return bands


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/tuning.png")
    runs = [("tt, -40 C", RUNS / "tt_temp_-40" / "command.log", "-"),
            ("tt, 125 C", RUNS / "tt_temp_125" / "command.log", "--")]
    fig, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    for label, log, style in runs:
        if not log.is_file():
            sys.exit(f"no ring bench log at {log}: run make ring first")
        bands = read(log)
        for band, sides in sorted(bands.items()):
            axis.plot([0, 1], [sides["lo"], sides["hi"]], style, color=f"C{band % 10}",
                      label=label if band == 0 else None)
    axis.axhspan(3.5, 7.0, color="0.9", zorder=0)
    axis.set_xticks([0, 1], ["vi = 0.2 V", "vi = vdd - 0.2 V"])
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Bands 0 to 15, ring bench, schematic")
    axis.legend(loc="upper left")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
