#!/usr/bin/env python3
"""Wall time of every bench run of a sign-off, from its log files' times."""

import sys
from pathlib import Path


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bident")
    rows = []
    for started in sorted(root.glob("spec/*/*/*.log.cmd")):
        log = started.with_suffix("")
        if not log.is_file():
            rows.append((started.parent.parent.name, started.parent.name, None))
            continue
        rows.append((started.parent.parent.name, started.parent.name,
                     log.stat().st_mtime - started.stat().st_mtime))
    if not rows:
        sys.exit(f"no bench runs under {root}")
    print(f"{'bench':<8} {'corner':<16} {'minutes':>8}")
    for bench, point, seconds in rows:
        shown = "no log" if seconds is None else f"{seconds / 60:8.1f}"
        print(f"{bench:<8} {point:<16} {shown:>8}")


if __name__ == "__main__":
    main()
