#!/usr/bin/env python3
"""Run one bench at one corner through signoff sim and stream its log.

signoff sim exits non-zero while any row of the bench has no value yet, so our
own exit status comes from the bench's log: 0 when every named figure was
printed and the bench did not fail.
"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--config", default="signoff/bident.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--need", nargs="*", default=[],
                        help="figures that a successful run prints")
    args = parser.parse_args()

    name = Path(args.config).stem
    runs = Path("build/signoff") / f"{name}.sim.{args.bench}" / "spec" / args.bench
    summary = Path("build") / f"{args.bench}.{args.corner}.sim.txt"
    summary.parent.mkdir(parents=True, exist_ok=True)

    def logs():
        """The corner's own log, or one a temperature point (ring: tt_temp_-40 and so on)."""
        if not runs.is_dir():
            return []
        return sorted(folder / "command.log" for folder in runs.iterdir()
                      if folder.name == args.corner
                      or folder.name.startswith(args.corner + "_temp_"))

    for old in logs():
        if old.exists():
            old.unlink()

    with open(summary, "w") as out:
        sim = subprocess.Popen(["signoff", "sim", args.config, args.bench, "--corner", args.corner],
                               stdout=out, stderr=subprocess.STDOUT)
        shown = {}
        while True:
            done = sim.poll() is not None
            for log in logs():
                if log.exists():
                    text = log.read_text(errors="replace")
                    end = text.rfind("\n") + 1 if not done else len(text)
                    for line in text[shown.get(log, 0):end].splitlines():
                        print(f"{log.parent.name}: {line}")
                    sys.stdout.flush()
                    shown[log] = max(shown.get(log, 0), end)
            if done:
                break
            time.sleep(2)

    print(summary.read_text(), end="")
    found = [log for log in logs() if log.exists()]
    if not found:
        sys.exit(f"{args.bench}: no bench log under {runs} for {args.corner}")
    for log in found:
        text = log.read_text(errors="replace")
        figures = {}
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        if "bench failed" in text:
            sys.exit(f"{args.bench}: the bench failed at {log.parent.name}")
        missing = [figure for figure in args.need if figure not in figures]
        if missing:
            sys.exit(f"{args.bench}: no {', '.join(missing)} in the log at {log.parent.name}")
    print(f"{args.bench} at {args.corner}: ran, every needed figure printed")


if __name__ == "__main__":
    main()
