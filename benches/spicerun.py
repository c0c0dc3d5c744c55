"""Corner set-up, kit cells and ngspice runs shared by the command benches."""

import functools
import math
import os
import re
import subprocess
import sys
import tempfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


def corner():
    """The corner that signoff hands to a command bench."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR",
             "RSCALE", "CSCALE", "CWIRE", "VT_SIGMA_1FIN"]
    env = {}
    for name in names:
        value = os.environ.get("SIGNOFF_" + name)
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set")
        env[name.lower()] = value
    for name in ["vdd", "temp", "rscale", "cscale", "cwire", "vt_sigma_1fin"]:
        env[name] = float(env[name])
    env["seed"] = int(os.environ.get("SIGNOFF_SEED") or 1)
    env["dir"] = Path(env["dir"])
    env["wirescale"] = wire_scale(env["header"])
    env["cwire"] *= env["wirescale"]
    return env


WIRESCALE = re.compile(r"(?im)^\.param\s+wirescale\s*=\s*([0-9.]+)\s*$")
INCLUDE = re.compile(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$')


def wire_scale(header):
    """The wire-load scale that the header's includes set (2 in the layout step).

    The netlists write every wire load as cwire*wirescale, and env["cwire"] is
    the load that they then carry.
    """
    found = []
    for path in [header] + INCLUDE.findall(Path(header).read_text()):
        if Path(path).suffix == ".spice" and Path(path).is_file():
            found += WIRESCALE.findall(Path(path).read_text())
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} wirescale definitions in its includes, not 1")
    return float(found[0])


@functools.lru_cache(maxsize=None)
def _kit_library(library):
    """Every cell of the kit's extracted netlist, read once per process.

    The kit writes its transistors as M lines with a W that the OSDI model
    rejects, so they become N lines sized by L and nfin. Keep the L: the
    model's default is 21 nm, not the cells' 20 nm.

    We tried the schematic cells of the kit's CDL netlist for the bench
    drivers as well. With them, runs at ff and -40 C stopped with "timestep
    too small" at the driver output within a few nanoseconds (3 decks of 3),
    while the same decks with the extracted cells ran through (3 of 3).
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk) / "asap7" / "netlist" / f"asap7sc7p5t_28_{library}.sp"
    if not path.is_file():
        raise BenchError(f"no kit netlist at {path}")
    blocks, ports = {}, {}
    current = None
    for line in path.read_text().splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            current = head[1]
            blocks[current] = []
            ports[current] = head[2:]
        if current is not None:
            if line[:1] in ("M", "m"):
                line = "N" + " ".join(word for word in line.split()
                                      if not re.match(r"(?i)w=", word))
            blocks[current].append(line)
            if head and head[0].lower() == ".ends":
                current = None
    return blocks, ports


def kit_ports(name, library="R"):
    """Port order of a kit cell."""
    _, ports = _kit_library(library)
    if name not in ports:
        raise BenchError(f"kit cell {name} not found")
    return ports[name]


def kit_cells(names, library="R"):
    """Subcircuits of the named kit cells, with the helpers they call."""
    blocks, _ = _kit_library(library)
    text = []
    for name in names:
        if name not in blocks:
            raise BenchError(f"kit cell {name} not found")
        helpers = [h for h in blocks if h.startswith("PM_" + name + "%")]
        for helper in helpers + [name]:
            text.extend(blocks[helper])
    return "\n".join(text) + "\n"


def kit_instance(instance, cell, pins, library="R"):
    """An X line for a kit cell with its pins given by port name."""
    ports = kit_ports(cell, library)
    missing = [port for port in ports if port not in pins]
    if missing or len(pins) != len(ports):
        raise BenchError(f"{instance}: pins {sorted(pins)} do not match {cell} {ports}")
    return f"{instance} " + " ".join(pins[port] for port in ports) + f" {cell}\n"


def workers():
    """ngspice runs that one bench instance may keep going at once.

    signoff runs up to eight bench instances side by side, one for each core,
    so each keeps one worker unless told otherwise. The make targets, which
    run one bench at one corner, give it more.
    """
    value = os.environ.get("BIDENT_WORKERS", "1")
    try:
        count = int(value)
    except ValueError:
        raise BenchError(f"BIDENT_WORKERS={value} is not a whole number") from None
    if count < 1:
        raise BenchError(f"BIDENT_WORKERS={value} must be 1 or more")
    return count


def spiceinit(folder):
    pdk = os.environ["PDK_ROOT"]
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"no OSDI model at {osdi}")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=15\nosdi " + str(osdi) + "\n")


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# A singular matrix during gmin stepping is only a warning: the run decides.
FATAL = re.compile(r"(?i)(^error|\berror:|timestep too small|simulation interrupted|"
                   r"aborted|fatal|no such file|could not find)")


TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)(.*)$", re.M)
END = re.compile(r"^\.end\s*$", re.M)
RETRY_STEPS = (0.5, 0.3)
RETRY_SHUNTS = ("1e12", "1e13", "1e15")


def run(deck, folder):
    """Run one deck in its own folder and return the figures it echoes.

    ngspice exits 0 after most failures, so its log decides: any error line
    voids the run. The OSDI model now and then returns NaN at one time point
    and the run stops with "timestep too small"; the same deck with a smaller
    maximum step gets past it, so such a run is tried again at 0.5 and 0.3
    of its step before it counts as failed, and the stalled log is kept.

    A failed operating point is tried again from the deck's own operating
    point at a warmer temperature (warm_start), and then with a shunt on
    every node as well, and the failed logs are kept.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    scales = list(RETRY_STEPS)
    scale = 1.0
    while True:
        text, bad = _attempt_solved(_scaled(deck, scale), folder)
        if not bad:
            break
        stalled = any("timestep too small" in line.lower() for line in bad) and not _op_failed(bad)
        if not stalled or not TRAN.search(deck) or not scales:
            break
        stall = next(line for line in bad if "timestep too small" in line.lower())
        print(f"retrying {folder.name} at step scale {scales[0]}: {stall.strip()}", file=sys.stderr)
        (folder / "run.log").replace(folder / f"run_stalled_{scale:g}.log")
        scale = scales.pop(0)
    if bad:
        raise BenchError(f"ngspice failed in {folder}: " + "; ".join(bad[:3]))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def _op_failed(bad):
    return any("initial timepoint" in line or "op failed" in line.lower()
               or "operating point could not" in line for line in bad)


def _attempt_solved(deck, folder):
    """One run, tried again while its operating point fails.

    The first retry starts every node from the deck's own operating point at
    WARM_C (warm_start), and the later ones add each of RETRY_SHUNTS to that.
    Returns the last log's text and its error lines. The CPU time of every
    try, the warm run's too, adds up in cpu_s.txt.
    """
    seconds = 0.0
    nodeset = None
    tries = [(False, None), (True, None)] + [(True, shunt) for shunt in RETRY_SHUNTS]
    for tried, (warm, shunt) in enumerate(tries):
        if warm and nodeset is None:
            nodeset = warm_start(deck, folder)
            seconds += float((folder / "cpu_s.txt").read_text())
            if not nodeset:
                print(f"{folder.name}: no operating point at {WARM_C} C either, "
                      "log kept as warm_start.log", file=sys.stderr)
        start = nodeset if warm else ""
        if warm and not start and shunt is None:
            continue
        if tried:
            (folder / "run.log").replace(folder / f"run_op_failed_{tried}.log")
            how = [way for way, used in ((f"from its {WARM_C} C operating point", start),
                                         (f"with rshunt={shunt}", shunt)) if used]
            print(f"retrying {folder.name} {' and '.join(how)}: operating point failed",
                  file=sys.stderr)
        text = _attempt(_before_end(deck, start + _shunt(shunt)), folder)
        seconds += float((folder / "cpu_s.txt").read_text())
        (folder / "cpu_s.txt").write_text(f"{seconds:.1f}\n")
        bad = [line for line in text.splitlines() if FATAL.search(line)]
        if not bad or not _op_failed(bad) or not END.search(deck):
            break
    return text, bad


def _shunt(shunt):
    return "" if shunt is None else f".options rshunt={shunt}\n"


def _before_end(deck, lines):
    if not lines:
        return deck
    match = list(END.finditer(deck))[-1]
    return deck[:match.start()] + lines + deck[match.start():]


# Warm start

WARM_C = 27
ANALYSIS = re.compile(r"(?i)^\.(tran|op|dc|ac|noise|tf|pz|sens|disto|four|fourier|meas|measure|"
                      r"print|plot|probe|save)\b")
IC_NODE = re.compile(r"(?i)v\(([^)]+)\)\s*=")


def warm_start(deck, folder):
    """.nodeset line with every node of the deck's own operating point at WARM_C, or ''.

    At -40 C the operating point of decks that hold the quiet bias failed
    after gmin and source stepping with every node at NaN, and which decks
    failed moved with any small edit, a shunt or a nodeset of the bias's
    nodes alone. The same deck at WARM_C solves, and from that point on
    every node Newton reaches the cold point directly. The warm deck keeps
    the deck's .ic holds and options and replaces its analyses with a single
    time point (or an op where the deck runs no transient), and its log
    stays beside the deck as warm_start.log.
    """
    lines = deck.splitlines()
    kept, inside = [], False
    for line in lines:
        head = line.strip().lower()
        if head.startswith(".control"):
            inside = True
        elif head.startswith(".endc"):
            inside = False
        elif not inside and not ANALYSIS.match(line.strip()) and not END.match(line):
            kept.append(line)
    transient = re.search(r"(?im)^\s*\.?tran\s", deck) is not None
    analysis = "tran 1e-14 2e-14 0 1e-14" if transient else "op"
    warm = ("\n".join(kept) + f"\n.temp {WARM_C}\n.control\n{analysis}\n"
            "set filetype=ascii\nwrite warm_start.raw\n.endc\n.end\n")
    text = _attempt(warm, folder, "warm_start")
    if any(FATAL.search(line) for line in text.splitlines()):
        return ""
    held = {node.lower() for line in lines if line.lower().startswith(".ic")
            for node in IC_NODE.findall(line)}
    values = _first_point(folder / "warm_start.raw")
    (folder / "warm_start.raw").unlink()
    settings = [f"v({node})={value:.6g}" for node, value in values.items()
                if "#" not in node and node not in held]
    if not settings:
        return ""
    rows = [" ".join(settings[k:k + 8]) for k in range(0, len(settings), 8)]
    return ".nodeset " + "\n+ ".join(rows) + "\n"


def _first_point(path):
    """Node voltages at the first point of an ascii raw file, by node name."""
    try:
        lines = path.read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        first = lines.index("Values:") + 1
        values = [float(lines[first].split()[1])]
        values += [float(lines[first + k].strip()) for k in range(1, count)]
    except (OSError, ValueError, StopIteration, IndexError) as error:
        raise BenchError(f"{path}: {error}") from None
    return {name[2:-1].lower(): value for name, value in zip(names, values)
            if name.lower().startswith("v(")}


def _scaled(deck, scale):
    if scale == 1.0:
        return deck

    def shrink(match):
        step = float(match.group(1)) * scale
        return f".tran {step:.4e} {match.group(2)} 0 {step:.4e}{match.group(4)}"
    return TRAN.sub(shrink, deck)


def _attempt(deck, folder, name="run"):
    """One ngspice run; its CPU seconds go to cpu_s.txt beside the log."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_s.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    text = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0:
        text += f"\nerror: ngspice exited with {process.returncode}\n"
    return text


def side_by_side(call, jobs, count=None):
    """call(*job) for every job, count at a time, results in order.

    The first BenchError cancels the jobs that have not started.
    """
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(call, *job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BenchError:
            for future in futures:
                future.cancel()
            raise


def run_many(jobs, count=None):
    """Run (deck, folder) pairs, one ngspice thread each, in a fixed pool."""
    return side_by_side(run, jobs, count)


def header(env):
    return (f".include {env['header']}\n.include {env['netlist']}\n")


def entry(main):
    """Run a bench's main, turning a BenchError into a failed exit."""
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def in_run_folder(run, prefix):
    """Call run(folder) in $SIGNOFF_DIR, or in a temporary folder outside signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = Path(folder)
        path.mkdir(parents=True, exist_ok=True)
        run(path)
    else:
        with tempfile.TemporaryDirectory(prefix=prefix) as scratch:
            run(Path(scratch))


def run_first(decks, folder):
    """Run the decks in turn in one folder until one runs through; return its figures.

    Each deck is one attempt with no step retry, for decks whose steps are set
    by their own pacing rather than by the maximum step, though a failed
    operating point is tried again as in run. The logs of the
    decks that failed are kept as run_failed_N.log, and cpu_s.txt holds the
    CPU time of every attempt.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    seconds = 0.0
    for attempt, deck in enumerate(decks):
        text, bad = _attempt_solved(deck, folder)
        seconds += float((folder / "cpu_s.txt").read_text())
        (folder / "cpu_s.txt").write_text(f"{seconds:.1f}\n")
        if not bad:
            break
        (folder / "run.log").replace(folder / f"run_failed_{attempt}.log")
        print(f"{folder.name}: deck {attempt} did not run through, log kept as "
              f"run_failed_{attempt}.log", file=sys.stderr)
    else:
        raise BenchError(f"ngspice failed in {folder}: " + "; ".join(bad[:3]))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# Mismatch

def seed_number(name):
    return zlib.crc32(name.encode())


def mismatch(text, seed, sigma, cells):
    """The cells netlist with a threshold offset on every device of the named cells.

    Each device draws from its own generator, keyed by the seed's name and by
    its cell and instance name, so a device added elsewhere moves no other
    device's offset.
    """
    lines, cell, count = [], None, 0
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1] if words[1] in cells else None
            found.add(cell)
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell and words and words[0][0] in "nN":
            fins = [w for w in words if w.lower().startswith("nfin=")]
            if len(fins) != 1 or any(w.lower().startswith("delvtrand=") for w in words):
                raise BenchError(f"{cell}: device line not understood: {line}")
            nfin = float(fins[0].split("=")[1])
            rng = numpy.random.default_rng([seed_number(seed), seed_number(f"{cell}.{words[0]}")])
            line = f"{line} delvtrand={rng.standard_normal() * sigma / math.sqrt(nfin):.6e}"
            count += 1
        lines.append(line)
    if not set(cells) <= found:
        raise BenchError(f"cells missing from the netlist: {sorted(set(cells) - found)}")
    return "\n".join(lines) + "\n", count
