#!/usr/bin/env python3
"""Logic bench: bident_ctrl closed around the loop model, then the Icarus reset test,
whose search checks count as cases. The model's overshoot and lock figures are passed
on as they come."""

import os
import re
import subprocess
import sys

from spicerun import ROOT, BenchError, entry, in_run_folder

BENCH = ROOT / "model" / "build" / "bident-logic-bench"
SETS = [ROOT / "tests" / "cases" / f"model_{corner}.params" for corner in ("tt", "ss", "ff")]
RESET_TEST = ROOT / "benches" / "logic_reset.py"

CASE = re.compile(r"^case (\S+): (pass|FAIL .+)$")
FIGURE = re.compile(r"^(cases|failures) = (\d+)$")
MEASURED = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+\.\d+)$")
OWN_NAMES = {"cases", "failures", "unknown_outputs"}
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def run_cases(folder):
    if not BENCH.is_file():
        raise BenchError(f"{BENCH} is not built (make model)")
    missing = [path.name for path in SETS if not path.is_file()]
    if missing:
        raise BenchError("no parameter set " + ", ".join(missing) + " in tests/cases")

    result = subprocess.run([str(BENCH), *map(str, SETS)], capture_output=True, text=True,
                            cwd=folder)
    (folder / "logic_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise BenchError(f"bident-logic-bench exited with {result.returncode}")

    # Every line must be a case, a measured figure or one of the two totals, and the
    # totals must agree with the cases.
    outcomes = []
    figures = {}
    measured = {}
    for line in result.stdout.splitlines():
        case = CASE.match(line)
        figure = FIGURE.match(line)
        value = MEASURED.match(line)
        if case:
            outcomes.append(case.group(2))
            if case.group(2) != "pass":
                print(line, file=sys.stderr)
        elif figure and figure.group(1) not in figures:
            figures[figure.group(1)] = int(figure.group(2))
        elif value and value.group(1) not in OWN_NAMES | set(measured):
            measured[value.group(1)] = value.group(2)
        else:
            raise BenchError(f"bident-logic-bench printed a line not understood: {line}")
    if set(figures) != {"cases", "failures"}:
        raise BenchError("bident-logic-bench ended without its totals")
    failed = sum(outcome != "pass" for outcome in outcomes)
    if figures["cases"] != len(outcomes) or figures["failures"] != failed or not outcomes:
        raise BenchError("bident-logic-bench totals do not match its case lines")
    return figures["cases"], figures["failures"], measured


def run_reset(folder):
    reset_folder = folder / "reset"
    reset_folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(reset_folder))
    result = subprocess.run([sys.executable, str(RESET_TEST)], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    sys.stderr.write(result.stderr)
    found = UNKNOWN.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError("the reset test did not run to its summary")

    outcomes = []
    for line in result.stdout.splitlines():
        case = CASE.match(line)
        if case:
            outcomes.append(case.group(2))
            if case.group(2) != "pass":
                print(line, file=sys.stderr)
        elif not UNKNOWN.match(line):
            raise BenchError(f"the reset test printed a line not understood: {line}")
    if not outcomes:
        raise BenchError("the reset test reported no search checks")
    return int(found[0]), len(outcomes), sum(outcome != "pass" for outcome in outcomes)


def run(folder):
    cases, failures, measured = run_cases(folder)
    unknown, reset_cases, reset_failures = run_reset(folder)
    for name, value in measured.items():
        print(f"{name} = {value}")
    print(f"failures = {failures + reset_failures}")
    print(f"cases = {cases + reset_cases}")
    print(f"unknown_outputs = {unknown}")


def main():
    in_run_folder(run, "logic_bench_")


if __name__ == "__main__":
    entry(main)
