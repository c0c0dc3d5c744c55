#!/usr/bin/env python3
"""Supply power of each block in the loop bench's settled deck, from one of its runs."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spicerun import BenchError, run  # noqa: E402

SUBCKT = re.compile(r"^\.subckt pll vdd (.*)$", re.M | re.I)
ENDS = re.compile(r"^\.ends\b.*$", re.M | re.I)
INSTANCE = re.compile(r"^(x\w+) vdd (.*)$", re.I)
TOP = re.compile(r"^(xpll) vdd (.*)$", re.M | re.I)
TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.M)
CONTROL = re.compile(r"^\.control\n.*?^\.endc\n", re.M | re.S)
VDD = re.compile(r"^\.param vdd=(\S+)$", re.M)
PERIOD = 4e-9


def metered(deck, vdd, cycles, skip):
    """The deck with every block of pll on a supply of its own, run for skip + cycles
    reference cycles, and a control block that prints each block's mean power."""
    head = SUBCKT.search(deck)
    if not head:
        raise BenchError("no .subckt pll in the deck")
    end = ENDS.search(deck, head.end())
    body = deck[head.end():end.start()]

    blocks, cells, lines = [], {}, []
    for line in body.splitlines():
        match = INSTANCE.match(line)
        if match:
            blocks.append(match.group(1).lower())
            cells[blocks[-1]] = match.group(2).split()[-1].lower()
            line = f"{match.group(1)} vdd_{blocks[-1]} {match.group(2)}"
        elif re.search(r"\bvdd\b", line) and not line.startswith("*"):
            raise BenchError(f"pll line on vdd that is no block: {line}")
        lines.append(line)
    if not blocks:
        raise BenchError("no block of pll sits on vdd")
    ports = " ".join(f"vdd_{block}" for block in blocks)
    deck = (deck[:head.start()] + f".subckt pll {ports} {head.group(1)}" + "\n".join(lines)
            + "\n" + deck[end.start():])

    top = TOP.search(deck)
    if not top:
        raise BenchError("no xpll instance on vdd")
    # A meter's current flows from vdd into its block, so it reads positive where the
    # supply's own reads negative.
    meters = "".join(f"Vp_{block} vdd vdd_{block} 0\n" for block in blocks)
    deck = deck[:top.start()] + meters + f"xpll {ports} {top.group(2)}" + deck[top.end():]

    tran = TRAN.search(deck)
    if not tran:
        raise BenchError("no .tran line in the deck")
    stop = (skip + cycles + 1.5) * PERIOD
    deck = deck[:tran.start()] + f".tran {tran.group(1)} {stop:.4e} 0 {tran.group(3)}" + deck[tran.end():]

    control = [".control", "run",
               f"meas tran t_from when v(ref)={vdd / 2:.4f} rise={skip + 1}",
               f"meas tran t_to when v(ref)={vdd / 2:.4f} rise={skip + cycles + 1}",
               "meas tran i_total avg i(Vdd) from=$&t_from to=$&t_to"]
    for block in blocks:
        control += [f"meas tran i_{block} avg i(Vp_{block}) from=$&t_from to=$&t_to",
                    f"echo \"i_{block}_a = $&i_{block}\""]
    control += ["echo \"i_total_a = $&i_total\"", ".endc", ""]
    if not CONTROL.search(deck):
        raise BenchError("no .control block in the deck")
    return CONTROL.sub("\n".join(control), deck, count=1), blocks, cells


def supply(run_folder):
    header = (Path(run_folder) / "header.spice").read_text()
    match = VDD.search(header)
    if not match:
        raise BenchError(f"no .param vdd in {run_folder}/header.spice")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a loop bench corner folder, for example "
                        "build/signoff/bident/spec/loop/tt")
    parser.add_argument("--workdir", default="build/power")
    parser.add_argument("--cycles", type=int, default=8, help="reference cycles averaged")
    parser.add_argument("--skip", type=int, default=2, help="reference cycles left out first")
    parser.add_argument("--run-name", default="the loop bench run given",
                        help="the run, as the datasheet names it")
    parser.add_argument("--out", help="a table of the blocks for the datasheet")
    args = parser.parse_args()

    try:
        source = Path(args.run) / "settled" / "run.sp"
        if not source.is_file():
            raise BenchError(f"no settled deck at {source}")
        vdd = supply(args.run)
        deck, blocks, cells = metered(source.read_text(), vdd, args.cycles, args.skip)
        figures = run(deck, Path(args.workdir))
        missing = [f"i_{block}_a" for block in blocks + ["total"] if f"i_{block}_a" not in figures]
        if missing:
            raise BenchError(f"ngspice printed no {', '.join(missing)}")
    except BenchError as error:
        sys.exit(f"power_blocks: {error}")

    by_cell, total = {}, 0.0
    for block in blocks:
        power = figures[f"i_{block}_a"] * vdd * 1e6
        total += power
        count, summed = by_cell.get(cells[block], (0, 0.0))
        by_cell[cells[block]] = (count + 1, summed + power)
        print(f"{block}_uw = {power:.1f}")
    supplied = -figures["i_total_a"] * vdd * 1e6
    print(f"blocks_uw = {total:.1f}")
    print(f"total_uw = {supplied:.1f}")
    if abs(total - supplied) > 0.005 * supplied:
        sys.exit(f"power_blocks: the blocks add up to {total:.1f} uW against {supplied:.1f} uW "
                 "from vdd")

    if args.out:
        lines = [[cell, str(count), f"{power:.1f}", f"{100 * power / total:.1f}"]
                 for cell, (count, power) in by_cell.items()]
        lines.append(["all blocks", str(len(blocks)), f"{total:.1f}", "100.0"])
        text = [f".. Generated by tools/power_blocks.py from the settled deck of {args.run_name}.",
                "   Do not edit.", "", ".. list-table::", "   :header-rows: 1", ""]
        for cells_of_row in [["Block", "Instances", "Power (uW)", "Share (%)"]] + lines:
            text.append(f"   * - {cells_of_row[0]}")
            text.extend(f"     - {cell}" for cell in cells_of_row[1:])
        Path(args.out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
