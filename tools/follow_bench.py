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
    log = Path("build/signoff") / f"{name}.sim.{args.bench}" / "spec" / args.bench / args.corner / "command.log"
    summary = Path("build") / f"{args.bench}.{args.corner}.sim.txt"
    summary.parent.mkdir(parents=True, exist_ok=True)
    if log.exists():
        log.unlink()

    with open(summary, "w") as out:
        sim = subprocess.Popen(["signoff", "sim", args.config, args.bench, "--corner", args.corner],
                               stdout=out, stderr=subprocess.STDOUT)
        shown = 0
        while True:
            done = sim.poll() is not None
            if log.exists():
                text = log.read_text(errors="replace")
                sys.stdout.write(text[shown:])
                sys.stdout.flush()
                shown = len(text)
            if done:
                break
            time.sleep(2)

    print(summary.read_text(), end="")
    if not log.exists():
        sys.exit(f"{args.bench}: no bench log at {log}")
    text = log.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "bench failed" in text:
        sys.exit(f"{args.bench}: the bench failed at {args.corner}")
    missing = [figure for figure in args.need if figure not in figures]
    if missing:
        sys.exit(f"{args.bench}: no {', '.join(missing)} in the log")
    print(f"{args.bench} at {args.corner}: ran, every needed figure printed")


if __name__ == "__main__":
    main()
