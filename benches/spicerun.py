"""Corner set-up, kit cells and ngspice runs shared by the command benches."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
    return env


def kit_cells(names, library="R"):
    """Subcircuits of the named kit cells, with the helpers they call.

    The kit writes its transistors as M lines with a W that the OSDI model
    rejects, so they become N lines sized by L and nfin. Keep the L: without
    it the model's default length leaves the cells' operating point
    unsolvable at -40 C.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk) / "asap7" / "netlist" / f"asap7sc7p5t_28_{library}.sp"
    if not path.is_file():
        raise BenchError(f"no kit netlist at {path}")
    blocks = {}
    current = None
    for line in path.read_text().splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            current = head[1]
            blocks[current] = []
        if current is not None:
            if line[:1] in ("M", "m"):
                line = "N" + " ".join(word for word in line.split()
                                      if not re.match(r"(?i)w=", word))
            blocks[current].append(line)
            if head and head[0].lower() == ".ends":
                current = None
    text = []
    for name in names:
        if name not in blocks:
            raise BenchError(f"kit cell {name} not found")
        helpers = [h for h in blocks if h.startswith("PM_" + name + "%")]
        for helper in helpers + [name]:
            text.extend(blocks[helper])
    return "\n".join(text) + "\n"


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
RETRY_STEPS = (0.5, 0.3)


def run(deck, folder):
    """Run one deck in its own folder and return the figures it echoes.

    ngspice exits 0 after most failures, so its log decides: any error line
    voids the run. The OSDI model now and then returns NaN at one time point
    and the run stops with "timestep too small"; the same deck with a smaller
    maximum step gets past it, so such a run is tried again at 0.5 and 0.3
    of its step before it counts as failed. A failed operating point is not
    tried again, because the step does not bear on it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    for scale in (1.0,) + RETRY_STEPS:
        text = _attempt(_scaled(deck, scale), folder)
        bad = [line for line in text.splitlines() if FATAL.search(line)]
        if not bad:
            break
        stalled = any("timestep too small" in line.lower() for line in bad) and not any(
            "initial timepoint" in line or "op failed" in line for line in bad)
        if not stalled or not TRAN.search(deck):
            break
        print(f"retrying {folder.name}: timestep too small at step scale {scale}",
              file=sys.stderr)
    if bad:
        raise BenchError(f"ngspice failed in {folder}: " + "; ".join(bad[:3]))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def _scaled(deck, scale):
    if scale == 1.0:
        return deck

    def shrink(match):
        step = float(match.group(1)) * scale
        return f".tran {step:.4e} {match.group(2)} 0 {step:.4e}{match.group(4)}"
    return TRAN.sub(shrink, deck)


def _attempt(deck, folder):
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        text += f"\nerror: ngspice exited with {result.returncode}\n"
    return text


def run_many(jobs, workers=None):
    """Run (deck, folder) pairs, one ngspice thread each, in a fixed pool."""
    workers = workers or min(8, os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BenchError:
            for future in futures:
                future.cancel()
            raise


def header(env):
    return (f".include {env['header']}\n.include {env['netlist']}\n")


def entry(main):
    """Run a bench's main, turning a BenchError into a failed exit."""
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
