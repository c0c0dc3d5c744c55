#!/usr/bin/env python3
"""Run one bench at one corner through signoff sim and stream its log, with the
progress of its long ngspice runs about once a minute.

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

# A deck that runs its transient from .control makes ngspice -b print the simulated
# time some four times a second into run.log, each line ended by a carriage return
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")
TRAN = re.compile(r"(?im)^\.tran\s+\S+\s+(\S+)")
REPORT_S = 60
QUIET_S = 30


def running_decks(folder, now):
    """Every ngspice run under folder that has run REPORT_S or more and is still going.

    A log counts as going while it grew in the last QUIET_S seconds and has no
    row count after its last time point. Yields the run's folder below folder,
    its simulated and stop time in seconds (stop None if unread) and the wall
    seconds since its deck was written.
    """
    for log in sorted(folder.rglob("run.log")):
        try:
            status = log.stat()
            started = log.with_name("run.sp").stat().st_mtime
        except OSError:
            continue
        if now - status.st_mtime > QUIET_S or now - started < REPORT_S:
            continue
        with open(log, "rb") as handle:
            handle.seek(max(0, status.st_size - 4096))
            tail = handle.read()
        times = REFERENCE.findall(tail)
        if not times or b"No. of Data Rows" in tail.rsplit(b"Reference value", 1)[1]:
            continue
        try:
            simulated = float(times[-1])
        except ValueError:
            continue
        stop = None
        try:
            match = TRAN.search(log.with_name("run.sp").read_text(errors="replace"))
            stop = float(match.group(1)) if match else None
        except (OSError, ValueError):
            pass
        yield log.parent.relative_to(folder), simulated, stop, now - started


def progress_line(corner, name, simulated, stop, seconds):
    text = f"{corner}: run {name} at {simulated * 1e9:.1f}"
    if stop:
        text += f" of {stop * 1e9:.1f} ns ({100 * simulated / stop:.0f} %)"
    else:
        text += " ns"
    text += f", {seconds / 60:.0f} min in"
    if stop and simulated > 0:
        left = seconds * (stop - simulated) / simulated
        text += f", about {max(1, round(left / 60))} min to go"
    return text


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
        report = time.monotonic() + REPORT_S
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
            if time.monotonic() >= report:
                report += REPORT_S
                for log in logs():
                    for deck in running_decks(log.parent, time.time()):
                        print(progress_line(log.parent.name, *deck))
                sys.stdout.flush()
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
