#!/usr/bin/env python3
"""Lock transient of the transistor loop at tt: phase error and vi.

Arguments: the PNG to write, and optionally the wave.txt of a loop run other
than the one that make loop leaves.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = Path("build/signoff/bident.sim.loop/spec/loop/tt/loop/wave.txt")
MEASURE = Path("model/build/bident-measure")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/lock.png")
    run = Path(sys.argv[2]) if len(sys.argv) > 2 else RUN
    if not run.is_file():
        sys.exit(f"no loop run at {run}: run make loop first")
    result = subprocess.run([str(MEASURE), "phase", str(run), "--vdd", "0.7",
                             "--fref", "250e6", "--ref", "v(ref)", "--fb", "v(fb)"],
                            capture_output=True, text=True, check=True)
    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    t_ref = [float(row[0]) for row in rows]
    error = [float(row[1]) for row in rows]

    time, vi = [], []
    with run.open() as table:
        names = table.readline().split()
        column = names.index("v(xpll.vi)")
        for k, line in enumerate(table):
            if k % 50 == 0:
                fields = line.split()
                time.append(float(fields[0]) * 1e9)
                vi.append(float(fields[column]))

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(t_ref, error, ".-", markersize=3)
    top.axhline(0, color="0.6", linewidth=0.8)
    top.set_ylabel("fb - ref at the detector (ps)")
    top.set_title("7 GHz lock from a 100 ps step, loop bench, tt, schematic")
    bottom.plot(time, vi)
    bottom.set_ylabel("vi (V)")
    bottom.set_xlabel("time (ns)")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main()
