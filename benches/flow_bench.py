#!/usr/bin/env python3
"""Flow bench: bident_ctrl through the stock OpenROAD flow, then routed timing at slow and fast."""

import re
import subprocess
import sys
import time

from spicerun import ROOT, BenchError, entry, in_run_folder

RUN_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")

LINE = re.compile(r"^([a-z_0-9]+) = (-?[0-9]+(?:\.[0-9]+)?)$")


def read_report(path):
    if not path.is_file():
        raise BenchError(f"the flow wrote no report at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            raise BenchError(f"{path.name}: line not understood: {line!r}")
        if match.group(1) in figures:
            raise BenchError(f"{path.name}: {match.group(1)} given twice")
        figures[match.group(1)] = float(match.group(2))

    needed = ["route_violations", "cells", "cell_area_um2"]
    needed += [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in CORNERS]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"{path.name} lacks " + ", ".join(missing))
    if figures["cells"] <= 0:
        raise BenchError(f"{path.name}: the routed design has no cells")
    return figures


def run(folder):
    if not RUN_SCRIPT.is_file():
        raise BenchError(f"no flow script at {RUN_SCRIPT}")
    work = folder / "flow"
    start = time.monotonic()
    result = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], capture_output=True,
                            text=True, cwd=ROOT)
    (folder / "flow_bench.log").write_text(result.stdout + result.stderr)
    wall = time.monotonic() - start
    print(f"flow wall time {wall:.0f} s", file=sys.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise BenchError(f"flow/run.sh exited with {result.returncode}")

    figures = read_report(work / "flow_report.txt")
    for corner in CORNERS:
        print(f"{corner}: setup {figures[f'setup_slack_{corner}_ns']:.4f} ns, "
              f"hold {figures[f'hold_slack_{corner}_ns']:.4f} ns", file=sys.stderr)
    print(f"cells {figures['cells']:.0f}, area {figures['cell_area_um2']:g} um2",
          file=sys.stderr)

    setup = min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    hold = min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    print(f"route_violations = {figures['route_violations']:.0f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


def main():
    in_run_folder(run, "flow_bench_")


if __name__ == "__main__":
    entry(main)
