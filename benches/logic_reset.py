#!/usr/bin/env python3
"""Logic reset test: bident_ctrl in Icarus with every input unknown until reset ends,
then a whole search and lock."""

import re
import shutil
import subprocess
import sys

from spicerun import ROOT, BenchError, entry, in_run_folder

RTL = ROOT / "rtl"
TESTBENCH = RTL / "tb" / "bident_ctrl_reset_tb.sv"
SUMMARY = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
CASE = re.compile(r"^case (reset\.\S+): (pass|FAIL .+)$", re.MULTILINE)
CASE_NAMES = ("reset.search_band", "reset.search_count", "reset.close_cycle", "reset.lock")


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    sources = sorted(RTL.glob("*.sv"))
    if not sources or not TESTBENCH.is_file():
        raise BenchError(f"no logic sources under {RTL}")

    binary = folder / "bident_ctrl_reset.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "bident_ctrl_reset_tb", "-o", str(binary),
         *map(str, sources), str(TESTBENCH)],
        capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        sys.stderr.write(compile_run.stderr)
        raise BenchError("iverilog failed to compile the reset test")

    sim = subprocess.run(["vvp", "-N", str(binary)], capture_output=True, text=True,
                         cwd=folder)
    (folder / "run.log").write_text(sim.stdout + sim.stderr)
    found = SUMMARY.findall(sim.stdout)
    if sim.returncode != 0 or len(found) != 1:
        sys.stderr.write(sim.stdout + sim.stderr)
        raise BenchError("the reset test ended without its summary line")

    # Every check of the search must report, once each
    cases = CASE.findall(sim.stdout)
    if sorted(name for name, _ in cases) != sorted(CASE_NAMES):
        sys.stderr.write(sim.stdout)
        raise BenchError("the reset test did not report each of its search checks once")

    for line in sim.stdout.splitlines():
        if line.startswith(("unknown:", "note:")):
            print(line, file=sys.stderr)
    for name, outcome in cases:
        print(f"case {name}: {outcome}")
    print(f"unknown_outputs = {found[0]}")


def main():
    in_run_folder(run, "logic_reset_")


if __name__ == "__main__":
    entry(main)
