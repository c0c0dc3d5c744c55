#!/usr/bin/env python3
"""Each block's shortest bench at the specification's crossings, and doc/crossings_figures.rst."""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bident.toml"
RESULTS = ROOT / "doc" / "crossings.json"
FIGURES = ROOT / "doc" / "crossings_figures.rst"
RUNS = Path("build/crossings")

# Temperature and supply that the corner does not give are set with --at; the
# corner's own passives stay unless the crossing names them. The passive crossings
# pin the corner's own temperature, so that a bench that sweeps both ends runs one.
CROSSINGS = {
    "slow_cold": ("ss", {"temp": "-40", "vdd": "0.665"},
                  "slow devices, -40 C, 0.665 V, r and c 1.2"),
    "fast_hot": ("ff", {"temp": "125", "vdd": "0.665"},
                 "fast devices, 125 C, 0.665 V, r and c 0.8"),
    "slow_rc_low": ("ss", {"temp": "125", "rscale": "0.8", "cscale": "0.8"},
                    "slow devices, 125 C, 0.665 V, r and c 0.8"),
    "fast_rc_high": ("ff", {"temp": "-40", "rscale": "1.2", "cscale": "1.2"},
                     "fast devices, -40 C, 0.735 V, r and c 1.2"),
}
PASSIVES = ("rscale", "cscale")

# Longest first, so that two slots stay full; the loop comes last, alone.
BENCHES = ["model", "ring", "viwin", "jitter", "cp", "pfd", "div", "leak", "loop"]
DECKS = {"pfd", "cp", "div", "leak"}
WORKERS = {"model": 2, "ring": 2}
ONLY_AT = {"loop": ["slow_cold"]}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s.*)?$")


def note(text):
    print(text, flush=True)


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip()


def commit():
    head = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--", "circuits", "benches", "signoff", "model",
                  "tools/crossings.py")
    return head + ("+changes" if changed else "")


# Rows of the configuration

def rows(config):
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    if data.get("include"):
        found += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return found + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def worst(row, values):
    """The value that comes nearest to failing the row, or a nan among them."""
    if any(math.isnan(value) for value in values):
        return math.nan
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    low, high = min(values), max(values)
    return low if low - row["min"] < row["max"] - high else high


def holds(row, value):
    return (not math.isnan(value) and ("min" not in row or value >= row["min"])
            and ("max" not in row or value <= row["max"]))


# Runs

def read_figures(folder):
    """{name: [values]} of the 'name = number' lines in a run's log."""
    logs = [folder / "command.log", folder / "run.log"]
    log = next((path for path in logs if path.is_file()), None)
    if log is None:
        return None, {}
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return log, figures


def point_folder(out, bench):
    places = sorted(place for place in (out / "spec" / bench).glob("*")
                    if not place.name.endswith(".standin")) if (out / "spec" / bench).is_dir() else []
    return places[0] if len(places) == 1 else None


def fault_of(text, bench):
    """signoff sim's own word on the run: None when it printed figures."""
    for line in text.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            said = line.split(": ", 1)[1]
            return None if re.match(r"[A-Za-z_]\w*=", said) else said
    return "signoff sim printed no summary of the run"


def standin_needed(bench, crossing):
    """signoff sim sets a parameter with --at only where the deck's own text uses it, and the
    decks leave the passives to the cells (SIGNOFF ERROR: the deck of bench cp never uses
    {cscale}); at a passive crossing a deck runs as a stand-in, see standin()."""
    return bench in DECKS and any(key in CROSSINGS[crossing][1] for key in PASSIVES)


def command_of(bench, crossing, out):
    corner, at, _ = CROSSINGS[crossing]
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for key, value in at.items():
        if not (standin_needed(bench, crossing) and key in PASSIVES):
            words += ["--at", f"{key}={value}"]
    return words + ["-j", "1", "--out", str(out)]


def standin_folder(out, bench):
    folder = point_folder(out, bench)
    return None if folder is None else folder.parent / f"{folder.name}.standin"


def standin(bench, crossing):
    """A deck at a passive crossing, outside the sign-off tool: signoff sim runs the deck at
    the crossing's corner, temperature and supply; then ngspice runs a copy of its point
    folder's netlist with every '.param rscale=' and '.param cscale=' line set to the
    crossing's values. Its figures are this run's, read from the copy's run.log."""
    out = RUNS / crossing / bench
    command = command_of(bench, crossing, out)
    note(" ".join(command))
    done = subprocess.run(command, cwd=ROOT)
    folder = point_folder(ROOT / out, bench)
    if done.returncode != 0 or folder is None:
        sys.exit(f"stand-in: signoff sim exited with {done.returncode} or left no point folder")
    copy = standin_folder(ROOT / out, bench)
    copy.mkdir(exist_ok=True)
    at = CROSSINGS[crossing][1]
    netlist, changed = [], 0
    for line in (folder / "run.sp").read_text().splitlines():
        match = re.match(r"^\.param\s+(rscale|cscale)\s*=", line)
        if match:
            line, changed = f".param {match[1]}={at[match[1]]}", changed + 1
        netlist.append(line)
    if changed == 0:
        sys.exit("stand-in: the netlist sets neither rscale nor cscale")
    (copy / "run.sp").write_text("\n".join(netlist) + "\n")
    for name in ("cells.spice",):
        if (folder / name).is_file():
            (copy / name).write_text((folder / name).read_text())
    # signoff sim's own ngspice settings (threads, OSDI models, source path)
    environment = dict(os.environ, HOME=str(ROOT / out / "spice"))
    note(f"stand-in: ngspice -b run.sp in {copy.relative_to(ROOT)} with "
         + " ".join(f"{key}={at[key]}" for key in PASSIVES) + f" ({changed} lines set)")
    with open(copy / "run.log", "w") as log:
        ran = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, env=environment,
                             stdout=log, stderr=subprocess.STDOUT)
    sys.exit(ran.returncode)


def record(bench, crossing, command, workers, out, started, made, wall, cpu, text, code):
    folder = point_folder(out, bench)
    log, figures = read_figures(folder) if folder else (None, {})
    fault = fault_of(text, bench)
    if fault is None and not figures:
        fault = "no figures in the run's log"
    return {"bench": bench, "crossing": crossing,
            "command": " ".join(command) if isinstance(command, list) else command,
            "workers": workers, "commit": made, "date": started,
            "wall_s": round(wall, 1), "cpu_s": None if cpu is None else round(cpu, 1),
            "exit": code, "fault": fault, "log": str(log.relative_to(ROOT)) if log else None,
            "figures": figures}


class Job:
    def __init__(self, bench, crossing, slots):
        self.bench, self.crossing = bench, crossing
        self.workers = 1 if bench in DECKS else min(WORKERS.get(bench, 1), slots)
        # The loop runs its fit beside its transistor run, so it takes the machine alone.
        if bench == "loop":
            self.workers = self.cost = slots
        else:
            self.cost = self.workers
        self.out = RUNS / crossing / bench
        self.standin = standin_needed(bench, crossing)
        if self.standin:
            self.command = [sys.executable, "tools/crossings.py", "--standin", bench, crossing]
        else:
            self.command = command_of(bench, crossing, self.out)

    def start(self):
        self.out.parent.mkdir(parents=True, exist_ok=True)
        self.started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        self.clock = time.time()
        self.commit = commit()
        environment = dict(os.environ, BIDENT_WORKERS=str(self.workers))
        self.stdout = open(RUNS / crossing_file(self.crossing, self.bench), "w")
        self.process = subprocess.Popen(self.command, cwd=ROOT, stdout=self.stdout,
                                        stderr=subprocess.STDOUT, env=environment)
        note(f"started {self.bench} at {self.crossing}: {' '.join(self.command)}")

    def finish(self, status, usage):
        self.stdout.close()
        wall = time.time() - self.clock
        text = (RUNS / crossing_file(self.crossing, self.bench)).read_text(errors="replace")
        code = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        if self.standin:
            return record_standin(self, wall, cpu, text, code)
        return record(self.bench, self.crossing, self.command, self.workers, ROOT / self.out,
                      self.started, self.commit, wall, cpu, text, code)


def record_standin(job, wall, cpu, text, code):
    at = CROSSINGS[job.crossing][1]
    words = (" ".join(command_of(job.bench, job.crossing, job.out))
             + ", then ngspice on a copy of its netlist with "
             + " and ".join(f"{key}={at[key]}" for key in PASSIVES)
             + " (stand-in: signoff sim sets no passive on a deck)")
    folder = standin_folder(ROOT / job.out, job.bench)
    log, figures = read_figures(folder) if folder and folder.is_dir() else (None, {})
    fault = None
    if code != 0:
        fault = f"the stand-in exited with {code}: " + (text.strip().splitlines() or [""])[-1]
    elif not figures:
        fault = "no figures in the stand-in's log"
    return {"bench": job.bench, "crossing": job.crossing, "command": words, "standin": True,
            "workers": job.workers, "commit": job.commit, "date": job.started,
            "wall_s": round(wall, 1), "cpu_s": round(cpu, 1), "exit": code, "fault": fault,
            "log": str(log.relative_to(ROOT)) if log else None, "figures": figures}


def crossing_file(crossing, bench):
    return f"{crossing}.{bench}.out"


def run_all(jobs, slots, results):
    waiting, running = list(jobs), {}
    while waiting or running:
        free = slots - sum(job.cost for job in running.values())
        for job in list(waiting):
            if job.cost <= free:
                job.start()
                running[job.process.pid] = job
                waiting.remove(job)
                free -= job.cost
        if not running:
            break
        pid, status, usage = os.wait4(-1, 0)
        job = running.pop(pid, None)
        if job is None:
            continue
        entry = job.finish(status, usage)
        results[f"{job.crossing}/{job.bench}"] = entry
        save(results)
        said = entry["fault"] or f"{sum(map(len, entry['figures'].values()))} figures"
        note(f"ended {job.bench} at {job.crossing} after {entry['wall_s']:.0f} s "
             f"({entry['cpu_s']:.0f} CPU s): {said}")


def imported(bench, crossing, folder, how=None):
    """A run that was made elsewhere, read from its point folder: the loop at slow_cold, or a
    stand-in whose bench was changed in a scratch copy (how says what was changed)."""
    folder = Path(folder).resolve()
    log, figures = read_figures(folder)
    if log is None:
        sys.exit(f"{folder}: no command.log or run.log")
    header = folder / "header.spice"
    point = header.read_text().splitlines()[0].lstrip("* ") if header.is_file() else folder.name
    when = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
    failed = "bench failed" in log.read_text(errors="replace") or not figures
    command = f"signoff sim {CONFIG} {bench} (run elsewhere, point {point})"
    if how:
        command += f", a stand-in: {how}"
    return {"bench": bench, "crossing": crossing, "command": command, "standin": bool(how),
            "workers": None, "commit": None, "date": when.strftime("%Y-%m-%d %H:%M UTC"),
            "wall_s": None, "cpu_s": None, "exit": None,
            "fault": "the bench failed (its log)" if failed else None,
            "log": str(folder / log.name), "figures": figures}


# Results file and the table

def load():
    if RESULTS.is_file():
        return json.loads(RESULTS.read_text())["runs"]
    return {}


def save(results):
    text = {"generated_by": "tools/crossings.py", "crossings": {
        name: {"corner": corner, "at": at, "words": words}
        for name, (corner, at, words) in CROSSINGS.items()}, "runs": results}
    RESULTS.write_text(json.dumps(text, indent=1, sort_keys=True) + "\n")
    FIGURES.write_text(render(results))


def shown(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g} to {max(values):.5g} ({len(values)} values)"


def table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(map(str, widths))}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0] or '..'}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return out + [""]


def render(results):
    names = list(CROSSINGS)
    benches = [bench for bench in BENCHES if any(entry["bench"] == bench for entry in results.values())]
    out = [".. Generated by tools/crossings.py (make crossings) from doc/crossings.json. Do not edit.",
           "", "Figures at the crossings", "========================", ""]
    out += table(["Crossing", "Corner and conditions", "signoff sim options"],
                 [[name, words, " ".join(f"``--at {key}={value}``" for key, value in at.items())
                   + f" at ``--corner {corner}``"] for name, (corner, at, words) in CROSSINGS.items()])

    out += ["A deck (" + ", ".join(f"``{bench}``" for bench in sorted(DECKS)) + ") at a passive "
            "crossing is a stand-in: signoff sim sets a parameter only where the deck's own text "
            "uses it, and the decks leave rscale and cscale to the cells, so signoff sim runs the "
            "deck at the crossing's corner, temperature and supply, and ngspice then runs a copy "
            "of that netlist with its rscale and cscale lines set to the crossing's values. Its "
            "figures come from that copy, outside the sign-off tool.", ""]
    out += ["Runs", "----", ""]
    lines = []
    for bench in benches:
        for crossing in names:
            entry = results.get(f"{crossing}/{bench}")
            if not entry:
                continue
            cost = (f"{entry['wall_s']:.0f} s wall, {entry['cpu_s']:.0f} CPU s"
                    if entry.get("wall_s") is not None else "")
            lines.append([bench, crossing, f"``{entry['command']}``", entry.get("commit") or "",
                          entry["date"], cost,
                          entry["fault"] or ("ran as a stand-in" if entry.get("standin") else "ran")])
    out += table(["Bench", "Crossing", "Command", "Commit", "Date", "Cost", "Outcome"], lines)

    out += ["Rows", "----", "",
            "Each row of the configuration and the limits file whose bench ran, with its worst value "
            "at each crossing (schematic netlists).", ""]
    lines = []
    for row in rows(CONFIG):
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue
        figure = row["figure"].split(".", 1)[1]
        cells = []
        for crossing in names:
            entry = results.get(f"{crossing}/{bench}")
            if not entry:
                cells.append("not run")
                continue
            values = entry["figures"].get(figure)
            if not values:
                cells.append("no value" + (" (run failed)" if entry["fault"] else ""))
                continue
            value = worst(row, values)
            cells.append(f"{value:.5g} {'met' if holds(row, value) else 'missed'}"
                         + (" (stand-in)" if entry.get("standin") else ""))
        lines.append([row["name"], f"``{row['figure']}``", limit_text(row), *cells])
    out += table(["Row", "Figure", "Limit", *names], lines)

    out += ["Every figure", "------------", "",
            "A name that a run printed more than once (a deck's measure in a loop) is given as "
            "its range.", ""]
    for bench in benches:
        out += [f"``{bench}``", "~" * (len(bench) + 4), ""]
        figures = []
        for crossing in names:
            entry = results.get(f"{crossing}/{bench}")
            for name in (entry or {}).get("figures", {}):
                if name not in figures:
                    figures.append(name)
        lines = [[name] + [shown((results.get(f"{crossing}/{bench}") or {}).get("figures", {}).get(name))
                           for crossing in names] for name in figures]
        if lines:
            out += table(["Figure", *names], lines)
        else:
            out += ["No run printed a figure.", ""]
    return "\n".join(out).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="*", default=BENCHES,
                        help=f"some of {' '.join(BENCHES)}")
    parser.add_argument("--crossings", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--slots", type=int, default=2,
                        help="ngspice processes at once; a command bench takes its workers")
    parser.add_argument("--loop-run", help="point folder of a loop run at slow_cold made elsewhere")
    parser.add_argument("--render", action="store_true", help="rewrite the table from the results file")
    parser.add_argument("--standin", nargs=2, metavar=("BENCH", "CROSSING"),
                        help="one deck at a passive crossing (a job of this script)")
    parser.add_argument("--import-standin", nargs=4, metavar=("BENCH", "CROSSING", "FOLDER", "HOW"),
                        help="record a point folder of a bench changed in a scratch copy, "
                             "HOW saying what was changed, and rewrite the table")
    args = parser.parse_args()
    os.chdir(ROOT)
    if args.standin:
        standin(*args.standin)
        return
    if unknown := sorted(set(args.benches) - set(BENCHES)) + sorted(set(args.crossings) - set(CROSSINGS)):
        sys.exit(f"unknown bench or crossing: {' '.join(unknown)}")

    results = load()
    if args.import_standin:
        bench, crossing, folder, how = args.import_standin
        if bench not in BENCHES or crossing not in CROSSINGS:
            sys.exit(f"unknown bench or crossing: {bench} {crossing}")
        results[f"{crossing}/{bench}"] = imported(bench, crossing, folder, how)
        save(results)
        return
    if args.render:
        save(results)
        return
    if args.loop_run:
        results["slow_cold/loop"] = imported("loop", "slow_cold", args.loop_run)
        save(results)
    jobs = [Job(bench, crossing, args.slots) for bench in BENCHES if bench in args.benches
            for crossing in args.crossings if crossing in ONLY_AT.get(bench, CROSSINGS)]
    if args.loop_run:
        jobs = [job for job in jobs if job.bench != "loop"]
    elif "slow_cold/loop" not in results and "loop" not in args.benches:
        folder = point_folder(ROOT / RUNS / "slow_cold" / "loop", "loop")
        if folder:
            results["slow_cold/loop"] = imported("loop", "slow_cold", folder)
    RUNS.mkdir(parents=True, exist_ok=True)
    started = time.time()
    run_all(jobs, args.slots, results)
    save(results)

    usage = os.times()
    note(f"crossings: {len(jobs)} runs in {time.time() - started:.0f} s wall, "
         f"{usage.children_user + usage.children_system:.0f} CPU s")
    broken = [key for key in (f"{job.crossing}/{job.bench}" for job in jobs) if results[key]["fault"]]
    if broken:
        sys.exit(f"crossings: runs that printed no figures or failed: {' '.join(broken)}")


if __name__ == "__main__":
    main()
