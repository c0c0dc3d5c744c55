#!/usr/bin/env python3
"""Transistor loop bench: preset for 7 GHz, a 100 ps phase step, lock."""

import re
import subprocess
import sys
import threading
from pathlib import Path

from assembly import (controls, inverter, kit, output_load, pll_netlist,
                      start)
from spicerun import ROOT, BenchError, corner, entry, header, run, workers
import model_fit
from model_fit import capacitor, interpolate, read_params
from tuning import tuning_table

F_TARGET = 7.0e9
F_REF = 250e6
M_CODE = 7                 # N = 28
TRIM = 3                   # mid trim, (5 + 3) / 8.5
STEP = 100e-12             # ref leads fb by this much on its first edge
VI_OFFSET = 0.002          # vi starts this far below its open-loop point
SETTLE_CYCLES = 30         # reference cycles for the step to settle
WINDOW = 20                # reference cycles judged at the end
RATE_TOLERANCE = 0.35      # measured vi rate against the integral pump's
MEASURE = ROOT / "model" / "build" / "bident-measure"
MODEL = ROOT / "model" / "build" / "bident-model"


def note(text):
    print(text, file=sys.stderr, flush=True)


def window(vdd):
    return 0.2, vdd - 0.2


def preset_workers():
    """The band choice and its table hold up the transistor run, so they take two."""
    return max(2, workers())


def choose_band(env):
    """Band that runs nearest 7 GHz at the middle of the vi window.

    One short table at that vi over every band; the fit then sweeps only
    the chosen band.
    """
    low, high = window(env["vdd"])
    table = tuning_table(dict(env, dir=env["dir"] / "fit"), list(range(16)),
                         [(low + high) / 2], "coarse", preset_workers())
    errors = [abs(row[0] - F_TARGET) for row in table["f_hz"]]
    return errors.index(min(errors))


def crossing(vis, row, vdd):
    """vi at which the band's fitted row reaches 7 GHz inside the window, with its slope."""
    low, high = window(vdd)
    for (v0, f0), (v1, f1) in zip(zip(vis, row), zip(vis[1:], row[1:])):
        if f0 <= F_TARGET <= f1 and f1 > f0:
            vi = v0 + (v1 - v0) * (F_TARGET - f0) / (f1 - f0)
            if low <= vi <= high:
                return vi, (f1 - f0) / (v1 - v0)
    raise BenchError("the chosen band does not reach 7 GHz inside the vi window")


def preset(env, band, vis, row):
    """Open-loop vi for 7 GHz by interpolation in the fitted row and one check run."""
    vi, slope = crossing(vis, row, env["vdd"])
    f = tuning_table(env, [band], [vi], "check")["f_hz"][0][0]
    return vi - (f - F_TARGET) / slope, vi, f


def integral_current(band, vi, params):
    """Integral pump current at this band, trim and vi, in amperes, from the fit."""
    itrk = interpolate(params["vi_grid_v"], params[f"itrk_a.{band:02d}"], vi)
    ratio = interpolate(params["pump_itrk_a"], params[f"ii_ratio.{TRIM}"], itrk, extend=True)
    return ratio * itrk


def loop_deck(env, band, vi, vr, ref_delay, tstop, record):
    """The whole loop on transistors from preset codes, vi and the running vr.

    vr is the fitted table's mean vr at vi. The operating point holds vr
    there rather than at the stopped ring's level (31 mV higher at ff), so
    the start of the ring does not kick the bias gate ibp, whose filter
    would take some 100 ns to forget it while the loop settles.

    With no ref_delay, ref stays idle and a copy of its driver, loaded by a
    spare detector held in reset, gives the driver's delay instead.
    """
    vdd = env["vdd"]
    if ref_delay is None:
        source = ("Vref_src ref_src 0 {vdd}\n"
                  "Vprobe_src probe_src 0 pulse({vdd} 0 1n 15p 15p 2n 4n)\n"
                  + inverter("xprobe_drv", "INVx1_ASAP7_75t_R", "vdd_bench", "probe_src", "probe")
                  + "Cw_probe probe 0 {cwire*wirescale}\n"
                  "xprobe_load vdd_bench 0 probe 0 ctl_hi pu pub pd pdb pfd\n")
        probe = (f"meas tran src_fall when v(probe_src)={vdd / 2} fall=1\n"
                 f"meas tran drv_rise when v(probe)={vdd / 2} rise=1\n"
                 "let drv = drv_rise - src_fall\n"
                 'echo "driver_s = $&drv"\n')
    else:
        source = (f"Vref_src ref_src 0 pulse({{vdd}} 0 {ref_delay:.6e} 15p 15p "
                  f"{0.5 / F_REF - 15e-12:.6e} {1 / F_REF:.6e})\n")
        probe = ""
    ref = (source + inverter("xref_drv", "INVx1_ASAP7_75t_R", "vdd_bench", "ref_src", "ref")
           + "Cw_ref ref 0 {cwire*wirescale}\nCw_ref_src ref_src 0 {cwire*wirescale}\n")
    drivers = controls(band, TRIM, M_CODE, 0, supply="vdd_bench")
    save = final = ""
    if record:
        save = ("set wr_singlescale\nset wr_vecnames\n"
                "wrdata wave.txt v(ref) v(fb) v(clk_out) i(Vdd) v(xpll.vi) v(xpll.vr)\n")
        begin = tstop - WINDOW / F_REF
        final = (f"meas tran vi_end avg v(xpll.vi) from={begin:.6e} to={tstop:.6e}\n"
                 'echo "vi_end = $&vi_end"\n')
    return f"""loop band {band} vi {vi:.4f}
{header(env)}{kit()}{pll_netlist()}
Vdd vdd 0 {{vdd}}
Vdd_bench vdd_bench 0 {{vdd}}
{ref}{drivers}
xpll vdd 0 ref hold b0 b1 b2 b3 t0 t1 t2 m0 m1 m2 clk_out fb pll
{output_load(supply="vdd_bench")}
Cw_fb fb 0 {{cwire*wirescale}}
.ic v(xpll.vi)={vi:.5f} {detector_idle(env)}
{start("xpll.", vr=vr)}.options method=trap
.tran 2e-12 {tstop:.6e} 0 2e-12
.control
run
meas tran fb_first when v(fb)={vdd / 2} rise=1
echo "fb_first_s = $&fb_first"
{probe}{save}{final}.endc
.end
"""


def detector_idle(env):
    """Both detector arms armed and no edge pending, for the operating point.

    The detector's latches have two stable states in DC, and without this the
    operating point left up or dn asserted. Both pumps then ran until an edge
    reset the detector, which moved vi by about 3 mV before the first ref
    edge at tt.
    """
    text = Path(env["netlist"]).read_text()
    body = text[text.find(".subckt pfd "):]
    body = body[:body.find(".ends")]
    nodes = {"uarm": "{vdd}", "useen": "0", "darm": "{vdd}", "dseen": "0"}
    for node in nodes:
        if not re.search(rf"\s{node}\s", body):
            raise BenchError(f"no node {node} in the detector for its idle state")
    return " ".join(f"v(xpll.xpfd.{node})={value}" for node, value in nodes.items())


def transistors(deck, env):
    """Transistors that the loop deck simulates, through every subcircuit."""
    text = deck + Path(env["netlist"]).read_text()
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
        elif words[0][0] in "xX":
            bodies.setdefault("", []).append(words)

    def count(name):
        total = 0
        for words in bodies.get(name, []):
            if words[0][0] in "nN":
                total += 1
            elif words[0][0] in "xX":
                total += count(words[-1].lower())
        return total
    return count("")


def measure(env, folder, command, *extra):
    if not MEASURE.is_file():
        raise BenchError(f"{MEASURE} is not built (make model)")
    result = subprocess.run(
        [str(MEASURE), command, str(folder / "wave.txt"), "--vdd", str(env["vdd"]),
         "--fref", str(F_REF), "--ref", "v(ref)", "--fb", "v(fb)", *extra],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"bident-measure {command}: " + result.stderr.strip())
    return result.stdout


def loop_figures(env, folder):
    text = measure(env, folder, "loop", "--clk", "v(clk_out)", "--supply", "i(vdd)",
                   "--window", str(WINDOW))
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    for name in ("step_ps", "wander_ps", "static_offset_ps", "phase_sign", "fout_ghz",
                 "spur_dbc", "power_mw"):
        if name not in figures:
            raise BenchError(f"bident-measure loop gave no {name}")
    return figures


def phase_series(env, folder):
    """One row per matched reference edge: time, fb - ref and vi, also kept as a file."""
    text = measure(env, folder, "phase", "--vi", "v(xpll.vi)")
    (folder / "series.txt").write_text(text)
    rows = []
    for line in text.splitlines()[1:]:
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"phase series row not understood: {line}")
        rows.append(tuple(float(word) for word in words))
    if len(rows) < WINDOW + 2:
        raise BenchError(f"only {len(rows)} matched reference edges")
    return rows


class Fit(threading.Thread):
    """The rest of the model's fit, run beside the transistor run.

    Only the tuning table stands before the preset. The other block decks
    serve the comparison with the model at the end, so they need not hold
    up the transistor run.
    """

    def __init__(self, env, band, table):
        super().__init__()
        self.env, self.band, self.table = env, band, table
        self.path = self.error = None

    def run(self):
        try:
            self.path = model_fit.fit(self.env, self.env["dir"] / "fit", workers(),
                                      bands=[self.band], table=self.table)
        except BenchError as error:
            self.error = error

    def result(self):
        self.join()
        if self.error:
            raise self.error
        return self.path


def agreement(params, band, vi, step_ps, loop_folder):
    result = subprocess.run(
        [str(MODEL), "agree", "--params", str(params), "--band", str(band),
         "--trim", str(TRIM), "--m", str(M_CODE), "--vi", f"{vi:.6f}",
         "--step-ps", f"{step_ps:.3f}", "--series", str(loop_folder / "series.txt"),
         "--model-series", str(loop_folder / "model_series.txt")],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("bident-model agree: " + result.stderr.strip())
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "agreement_pct":
            return float(value)
    raise BenchError("bident-model agree printed no agreement_pct")


def cpu_seconds(folder):
    """CPU time of the run in folder, as spicerun wrote it."""
    try:
        return float((folder / "cpu_s.txt").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no CPU time for the run in {folder}: {error}") from None


def main():
    env = corner()
    vdd = env["vdd"]

    # The fit's tuning table serves the preset as well, so the ring is
    # swept once.
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is not built (make model)")
    band = choose_band(env)
    note(f"band {band} runs nearest 7 GHz at mid window")
    table = model_fit.ring_table(env, env["dir"] / "fit", workers(), [band])
    vi_open, vi_check, f_check = preset(env, band, table["vi"], table["f_hz"][0])
    vi_start = vi_open - VI_OFFSET
    vr_start = interpolate(table["vi"], table["vr_v"][0], vi_start)
    print(f"preset_band = {band}")
    print(f"preset_vi = {vi_open:.5f}")
    print(f"check_vi = {vi_check:.5f}")
    print(f"check_ghz = {f_check / 1e9:.5f}")
    print(f"vr_start = {vr_start:.5f}")
    note(f"preset found: band {band}, vi {vi_open:.4f} V, start {vi_start:.4f} V")
    fit = Fit(env, band, table)
    fit.start()

    # first fb edge with ref idle, so the first ref edge can lead it by STEP
    first_stop = 4.5e-9
    first = run(loop_deck(env, band, vi_start, vr_start, None, first_stop, False), env["dir"] / "first")
    first_cpu = cpu_seconds(env["dir"] / "first") / (first_stop * 1e9)
    if "fb_first_s" not in first:
        raise BenchError(f"no fb edge in the first {first_stop * 1e9:.0f} ns")
    if "driver_s" not in first:
        raise BenchError("no delay for the ref driver")
    t_fb = first["fb_first_s"]
    if t_fb < 1e-9 + STEP:
        raise BenchError(f"first fb edge at {t_fb * 1e9:.3f} ns, before the ring settles")

    # ref crosses mid-rail at the detector STEP ahead of fb: the source's own
    # edge takes half of its 15 ps fall, and the kit driver adds its delay
    delay = t_fb - STEP - 7.5e-12 - first["driver_s"]
    tstop = t_fb + (SETTLE_CYCLES + WINDOW) / F_REF
    folder = env["dir"] / "loop"
    deck = loop_deck(env, band, vi_start, vr_start, delay, tstop, True)
    note(f"transistor run started: {tstop * 1e9:.0f} ns, about "
         f"{first_cpu * tstop * 1e9 / 60:.0f} CPU-min at the first run's rate")
    tail = run(deck, folder)
    seconds = cpu_seconds(folder)
    print(f"loop_devices = {transistors(deck, env)}")
    print(f"loop_run_ns = {tstop * 1e9:.1f}")
    print(f"loop_cpu_s_per_ns = {seconds / (tstop * 1e9):.2f}")
    figures = loop_figures(env, folder)
    series = phase_series(env, folder)
    note("transistor run done")
    fit_params = fit.result()
    params = read_params(fit_params)
    note(f"model fit done: {fit_params}")
    ii = integral_current(band, vi_open, params)
    ci = capacitor("CI") * env["cscale"] + env["cwire"]
    print(f"integral_ua = {ii * 1e6:.4f}")

    # The run ends long before vi settles, so part of the phase error still
    # holds the remaining vi offset. That part is what drives vi at its
    # measured end rate, and it comes off the static error.
    last = series[-WINDOW - 1:]
    end_rate = (last[-1][2] - last[0][2]) / ((last[-1][0] - last[0][0]) * 1e-9)
    holding_ps = end_rate * ci / ii / F_REF * 1e12
    static = figures["phase_sign"] * figures["static_offset_ps"] - holding_ps
    print(f"static_raw_ps = {figures['phase_sign'] * figures['static_offset_ps']:.3f}")
    print(f"static_holding_ps = {holding_ps:.3f}")

    # The integral pump must pull vi back toward its open-loop point at the
    # rate that its current and the measured phase error give. Edge k's
    # error e_k (fb late is positive) moves vi by Ii * (e_k - e_0) / CI,
    # where e_0 is the static error, the error at which the pump's net charge
    # is zero. Against e_0 = 0, vi moved 1.30 to 1.47 times the prediction at
    # every corner: some 28 nA of net pump current at zero error, the same
    # 6.5 to 8 ps of static error that the run ends with.
    times = [row[0] * 1e-9 for row in series]
    errors = [row[1] * 1e-12 for row in series]
    vis_run = [row[2] for row in series]
    span = times[-1] - times[1]
    measured = vis_run[-1] - vis_run[1]
    predicted = ii / ci * sum(e - static * 1e-12 for e in errors[1:-1])
    print(f"vi_start = {vi_start:.5f}")
    print(f"vi_end = {tail['vi_end']:.5f}")
    print(f"vi_rate_mv_per_us = {measured / span * 1e-3:.4f}")
    print(f"vi_rate_predicted_mv_per_us = {predicted / span * 1e-3:.4f}")
    if measured <= 0:
        raise BenchError(f"vi moved {measured * 1e3:.3f} mV from {vi_start:.4f} V, "
                         f"away from its open-loop point {vi_open:.4f} V")
    if predicted <= 0 or abs(measured / predicted - 1) > RATE_TOLERANCE:
        raise BenchError(f"vi moved {measured * 1e3:.3f} mV where the integral pump "
                         f"predicts {predicted * 1e3:.3f} mV")

    # A lock counts only with vi inside its window and a small static error,
    # because the proportional pump alone can hold fb on frequency.
    low, high = window(vdd)
    if not low <= tail["vi_end"] <= high:
        raise BenchError(f"vi ends at {tail['vi_end']:.3f} V, outside its window")
    if abs(static) > 15:
        raise BenchError(f"static phase error {static:.1f} ps")
    if abs(figures["fout_ghz"] / (F_TARGET / 1e9) - 1) > 100e-6:
        raise BenchError(f"output at {figures['fout_ghz']:.6f} GHz, not 7 GHz")
    print(f"fout_ghz = {figures['fout_ghz']:.6f}")
    print(f"step_ps = {figures['step_ps']:.3f}")
    print(f"wander_ps = {figures['wander_ps']:.3f}")
    print(f"static_offset_ps = {abs(static):.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"power_mw = {figures['power_mw']:.4f}")

    score = agreement(fit_params, band, vi_start, figures["step_ps"], folder)
    print(f"agreement_pct = {score:.2f}")


if __name__ == "__main__":
    entry(main)
