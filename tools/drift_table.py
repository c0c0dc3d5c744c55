#!/usr/bin/env python3
"""Band steps that a temperature drift in lock takes, from the ring bench's tuning tables."""

import argparse
import json
import sys
import textwrap
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
COLD, HOT = -40, 125
BANDS = 16
WINDOW = 64               # reference cycles of a search window
FREF = 250e6
CHANNELS = [2 * (7 + m) * FREF for m in range(8)]


class TableError(Exception):
    pass


def read_table(run, corner, temp):
    path = Path(run) / "spec" / "ring" / f"{corner}_temp_{temp}" / "tuning.json"
    if not path.is_file():
        raise TableError(f"no tuning table at {path}")
    data = json.loads(path.read_text())
    vis, freqs, vdd = data.get("vi"), data.get("f_hz"), data.get("vdd")
    if not vis or len(vis) != 3 or not freqs or len(freqs) != BANDS or vdd is None:
        raise TableError(f"{path}: expected 16 bands at three vi points")
    if abs(vis[0] - 0.2) > 1e-6 or abs(vis[2] - (vdd - 0.2)) > 1e-6:
        raise TableError(f"{path}: vi points {vis} are not the window's ends and vlow")
    for band, row in enumerate(freqs):
        if len(row) != 3 or not all(f > 0 for f in row) or not row[0] < row[1] < row[2]:
            raise TableError(f"{path}: band {band} does not rise over the window: {row}")
    return {"path": path, "vi": vis, "f": freqs}


def holds(table, band, channel):
    low, _, high = table["f"][band]
    return low <= channel <= high


def vi_at(table, band, channel):
    """vi where the band runs the channel, linear between the table's points."""
    vis, row = table["vi"], table["f"][band]
    for (v0, f0), (v1, f1) in zip(zip(vis, row), zip(vis[1:], row[1:])):
        if f0 <= channel <= f1:
            return v0 + (v1 - v0) * (channel - f0) / (f1 - f0)
    return None


def searched(table, channel):
    """Bands that the search can keep, bit 3 first, with vi at vlow.

    A window counts whole fb periods, so a band within one count under the channel
    may be kept or dropped and both branches are followed.
    """
    found = set()

    def search(band, bit):
        if bit == 0:
            found.add(band)
            return
        trial = band | bit
        count = WINDOW * table["f"][trial][1] / channel
        if count <= WINDOW - 1:
            search(trial, bit >> 1)
        elif count >= WINDOW:
            search(band, bit >> 1)
        else:
            search(trial, bit >> 1)
            search(band, bit >> 1)

    search(0, 8)
    return sorted(found)


def settle(table, band, channel):
    """Band steps until the band holds the channel: (band, steps) or (None, steps) when
    the steps leave the bands or turn back, which raises cal_fail."""
    steps, direction = 0, 0
    while not holds(table, band, channel):
        way = 1 if channel > table["f"][band][2] else -1
        if direction and way != direction:
            return None, steps
        direction = way
        band += way
        steps += 1
        if not 0 <= band < BANDS:
            return None, steps
    return band, steps


def journey(start, end, channel):
    """Lock at one temperature end, drift to the other and back."""
    outcomes = []
    for first in searched(start, channel):
        locked, _ = settle(start, first, channel)
        if locked is None:
            outcomes.append({"search": first, "locked": None})
            continue
        there, out_steps = settle(end, locked, channel)
        back, back_steps = settle(start, there, channel) if there is not None else (None, 0)
        outcomes.append({"search": first, "locked": locked, "there": there, "out": out_steps,
                         "back": back, "back_steps": back_steps,
                         "vi_there": vi_at(end, there, channel) if there is not None else None,
                         "vi_unstepped": vi_at(end, locked, channel)})
    return outcomes


def describe(outcome):
    """Cells for the band locked, the drift to the other end and the drift back."""
    if outcome["locked"] is None:
        return "none (cal_fail)", "", ""
    if outcome["there"] is None:
        return str(outcome["locked"]), "cal_fail", ""
    if outcome["out"] == 0:
        drift = f"holds at {outcome['vi_there']:.3f} V"
    else:
        word = "up" if outcome["there"] > outcome["locked"] else "down"
        drift = f"{outcome['out']} {word} to {outcome['there']}"
    if outcome["back"] is None:
        back = "cal_fail"
    elif outcome["back_steps"] == 0:
        back = "holds"
    else:
        word = "up" if outcome["back"] > outcome["there"] else "down"
        back = f"{outcome['back_steps']} {word} to {outcome['back']}"
    return str(outcome["locked"]), drift, back


def tabulate(tables):
    """Rows of the channel table, and per corner and start the count of channels whose
    band holds at the other end and the most steps each way."""
    lines, summary = [], {}
    for corner in CORNERS:
        cold, hot = tables[corner]
        for m, channel in enumerate(CHANNELS):
            cells = [corner, str(m), f"{channel / 1e9:.1f}"]
            for start, end, key in ((cold, hot, "cold"), (hot, cold, "hot")):
                outcomes = journey(start, end, channel)
                described = [describe(o) for o in outcomes]
                for column in range(3):
                    cells.append(" or ".join(dict.fromkeys(d[column] for d in described)))
                entry = summary.setdefault((corner, key), {"holds": 0, "out": 0, "back": 0,
                                                           "fails": 0})
                entry["holds"] += all(o.get("out") == 0 for o in outcomes)
                entry["out"] = max([entry["out"]] + [o.get("out", 0) for o in outcomes])
                entry["back"] = max([entry["back"]] + [o.get("back_steps", 0) for o in outcomes])
                entry["fails"] += any(o["locked"] is None or o.get("there") is None
                                      or o.get("back") is None for o in outcomes)
            lines.append(cells)
    return lines, summary


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return out + [""]


def rst(lines, summary, run_name, sources):
    out = textwrap.wrap(f".. Generated by tools/drift_table.py from the ring bench's tuning "
                        f"tables of {run_name}. Do not edit.", 88, subsequent_indent="   ")
    out.append("")
    out += list_table(
        ["Corner", "Locked at", "Channels whose band holds at the other end",
         "Most steps to the other end", "Most steps back", "Channels that end in cal_fail"],
        [[corner, "-40 C" if key == "cold" else "125 C", f"{entry['holds']} of 8",
          str(entry["out"]), str(entry["back"]), str(entry["fails"])]
         for (corner, key), entry in summary.items()])
    out += list_table(
        ["Corner", "m", "Channel (GHz)",
         "Band locked at -40 C", "Warmed to 125 C", "Cooled back to -40 C",
         "Band locked at 125 C", "Cooled to -40 C", "Warmed back to 125 C"], lines)
    out.append("Tables read: " + ", ".join(f"``{path}``" for path in sources) + ".")
    out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help="sign-off folder holding spec/ring/CORNER_temp_T/tuning.json")
    parser.add_argument("--run-name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default="doc/drift_figures.rst")
    args = parser.parse_args()

    try:
        tables = {corner: (read_table(args.run, corner, COLD), read_table(args.run, corner, HOT))
                  for corner in CORNERS}
    except (TableError, ValueError) as error:
        sys.exit(f"drift_table: {error}")

    lines, summary = tabulate(tables)
    sources = [str(t["path"].relative_to(args.run)) for pair in tables.values() for t in pair]
    Path(args.out).write_text(rst(lines, summary, args.run_name, sources))
    for (corner, key), entry in summary.items():
        for name, value in entry.items():
            print(f"{corner}_{key}_{name} = {value}")


if __name__ == "__main__":
    main()
