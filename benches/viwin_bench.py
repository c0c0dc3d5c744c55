#!/usr/bin/env python3
"""viwin bench: both thresholds, their offsets under mismatch, and the decision time."""

from pathlib import Path

import numpy

from assembly import DRIVER, WINDOW_LATCHES, inverter, kit, window_loads
from spicerun import BenchError, corner, entry, mismatch, run_first, side_by_side, workers
from tuning import read_wave

F_REF = 250e6
PERIOD = 1 / F_REF
FIRST_EDGE = 1e-9          # first falling edge of the clock source, a rising ck
EDGE = 15e-12
SEEDS = [f"viwin-{k}" for k in range(16)]
CELLS = ("viwin",)
MARGIN = 0.2               # window edges from the rails

# Search: each decision moves vi by the next step, halved every cycle, up
# while vi reads below the threshold and down while above it.
FIRST_STEP = 0.032         # thresholds up to 64 mV from the target are found
BITS = 9                   # last step 125 uV
OVERDRIVE = 2e-3
SETTLE_CYCLES = 1
# The search starts this far above the target, so that the nominal run's first
# decision does not fall on its reference tap, where the comparator is balanced.
START_OFFSET = 0.37e-3

# Charge into CI after each decision, as a trapezoid that starts well after
# the slowest decision and ends long before the next edge.
PULSE_START = 1.2e-9
PULSE_RAMP = 0.1e-9
PULSE_FLAT = 1.0e-9
JUMP_TAU = 0.1e-9          # a jump pulls vi to its level with this time constant
SAMPLE_AT = 1.1e-9         # outputs read this long after the ck edge, before the pulse
MAX_STEP = 100e-12

# Step pacers around the clock source's edges: start, end and period. Both
# outputs settle within some 150 ps of the rising ck edge. At 15 ps (steps near
# 2 ps) a run at tt stalled in its first decision, and at 10 ps one at ff and
# -40 C stalled in its tenth, so each sample falls back to finer pacers.
PACERS = ((-20e-12, 200e-12, 10e-12), (PERIOD / 2 - 20e-12, PERIOD / 2 + 100e-12, 10e-12))
PACE_SCALES = (1.0, 0.6, 0.4)


def targets(vdd):
    return MARGIN, vdd - MARGIN


def ck_edge(k):
    """Falling edge of the clock source in cycle k, a driver delay before ck rises."""
    return FIRST_EDGE + k * PERIOD


# Plan

def plan(vdd):
    """What each reference cycle does after its decision, for both comparators in turn.

    Each entry is (comparator, role, value). A "search" cycle steps vi by
    value in the direction that its decision asks for, a "move" cycle by
    value whatever it decided, and a "jump" cycle pulls vi to the level
    value. The moves after each search put vi OVERDRIVE past the threshold
    on alternate sides, so the output changes on the last cycles, which time
    the decision. Every cycle but the jumps is one of the comparator's
    decisions.
    """
    steps = []
    for name, target, toward in zip(("lo", "hi"), targets(vdd), (-1, 1)):
        steps += [(None, "jump", target + START_OFFSET)] * SETTLE_CYCLES
        steps += [(name, "search", FIRST_STEP / 2 ** k) for k in range(BITS)]
        steps += [(name, "move", toward * OVERDRIVE),
                  (name, "move", -2 * toward * OVERDRIVE),
                  (name, "move", 2 * toward * OVERDRIVE),
                  (name, "move", 0.0)]
    return steps


def table(points):
    """A pwl of time held flat after its last point.

    ngspice extends a B source's pwl along its last segment, so a table that
    ends on a falling ramp runs on below zero and grows without bound.
    """
    points = points + [(points[-1][0] + 1.0, points[-1][1])]
    return "pwl(time, " + ", ".join(f"{t:.7e}, {v:.6e}" for t, v in points) + ")"


def pulses(steps, level):
    """pwl of time through the pulse window of every cycle for which level(entry) is not None."""
    points = [(0.0, 0.0)]
    for k, entry in enumerate(steps):
        value = level(entry)
        if value is None:
            continue
        begin = ck_edge(k) + PULSE_START
        points += [(begin, 0.0), (begin + PULSE_RAMP, value),
                   (begin + PULSE_RAMP + PULSE_FLAT, value),
                   (begin + 2 * PULSE_RAMP + PULSE_FLAT, 0.0)]
    return table(points)


def stimulus(env, steps):
    """Current sources into vi that carry out the plan.

    A step's charge is CI times the step. The rest of the node's capacitance
    is a few femtofarads, so the steps come out a fraction of a percent
    short, and the thresholds are read from the measured vi anyway. A jump
    pulls vi to its level through a conductance for ten time constants.
    """
    capacitance = 5e-12 * env["cscale"] + env["cwire"]
    amps = capacitance / (PULSE_FLAT + PULSE_RAMP)
    pull = capacitance / JUMP_TAU
    half = env["vdd"] / 2

    def search(name):
        return pulses(steps, lambda s: amps * s[2] if s[:2] == (name, "search") else None)

    move = pulses(steps, lambda s: amps * s[2] if s[1] == "move" else None)
    target = pulses(steps, lambda s: s[2] if s[1] == "jump" else None)
    gate = pulses(steps, lambda s: 1.0 if s[1] == "jump" else None)
    # lo high means vi is below the low threshold, hi high means above the high one
    return (f"Bsearch_lo 0 vi I = {search('lo')} * (2 * u(v(lo) - {half:.4f}) - 1)\n"
            f"Bsearch_hi 0 vi I = {search('hi')} * (1 - 2 * u(v(hi) - {half:.4f}))\n"
            f"Bmove 0 vi I = {move}\n"
            f"Bjump 0 vi I = {pull:.6e} * ({target} - v(vi) * {gate})\n")


def pacers(cycles, scale):
    """Sines on capacitors, gated on around each clock edge, that load nothing.

    They hold the step near a seventh of their period while the comparators
    switch, and let it grow to MAX_STEP between the edges.
    """
    text = ""
    for n, (begin, end, period) in enumerate(PACERS):
        points = [(0.0, 0)]
        for k in range(cycles):
            start, stop = ck_edge(k) + begin, ck_edge(k) + end
            points += [(start, 0), (start + 5e-12, 1), (stop - 5e-12, 1), (stop, 0)]
        text += (f"Bpace{n} pace{n} 0 V = sin(6.283185307*time/{period * scale:.4e}) "
                 f"* {table(points)}\nCpace{n} pace{n} 0 1p\n")
    return text


# Deck

def held(prefix):
    """Both hold latches of the viwin instance prefix in a legal state, lo and hi low."""
    return " ".join(f"v({prefix}{node})={value}" for node, value in WINDOW_LATCHES.items())


def window_deck(env, netlist, steps, with_bias, scale=1.0):
    """viwin with ck from a kit inverter, vi on CI, and a kit inverter on lo and on hi.

    bias sits beside it where with_bias is set, for vlow.
    """
    cycles = len(steps)
    tstop = ck_edge(cycles) - PERIOD / 8
    clock = (f"Vck_src ck_src 0 pulse({{vdd}} 0 {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})\n")
    bias = ("xbias vdd 0 ibp vlow 0 bias\nCw_ibp ibp 0 {cwire*wirescale}\n"
            "Cw_vlow vlow 0 {cwire*wirescale}\n" if with_bias else "")
    record = "v(ck) v(vi) v(lo) v(hi)" + (" v(vlow)" if with_bias else "")
    return f"""viwin thresholds and decision
.include {env['header']}
.include {netlist}
{kit()}
Vdd vdd 0 {{vdd}}
Vdd_bench vdd_bench 0 {{vdd}}
{clock}{inverter("xck_drv", DRIVER, "vdd_bench", "ck_src", "ck")}CI vi 0 {{5p*cscale}}
{stimulus(env, steps)}xwin vdd 0 ck vi lo hi viwin
{bias}{window_loads("vdd_bench", "lo", "hi")}Cw_ck ck 0 {{cwire*wirescale}}
Cw_ck_src ck_src 0 {{cwire*wirescale}}
Cw_vi vi 0 {{cwire*wirescale}}
{pacers(cycles, scale)}.ic v(vi)={steps[0][2]:.5f} {held("xwin.")}
.options method=trap
.tran {MAX_STEP:.4e} {tstop:.6e} 0 {MAX_STEP:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt {record}
.endc
.end
"""


# Reading

def crossings(time, values, level, begin, end):
    """Times in (begin, end) at which values cross level, either way."""
    inside = numpy.nonzero((time > begin) & (time < end))[0]
    found = []
    for k in inside[inside > 0]:
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0) != (b < 0):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b))
    return found


def read_run(folder, steps, vdd):
    """Each comparator's decisions (vi at the ck edge, asserted) and its timed decisions.

    The delays run from ck to the output's mid-rail crossing on the cycles
    where the output changed. An output that is not at a rail at the edge
    or SAMPLE_AT after it, or that crosses mid-rail more than its change
    needs, voids the run.
    """
    wave = read_wave(folder / "wave.txt")
    for name in ("time", "v(ck)", "v(vi)", "v(lo)", "v(hi)"):
        if name not in wave:
            raise BenchError(f"{folder}: no {name} in the waveform")
    time = numpy.array(wave["time"])
    half = vdd / 2
    edges = crossings(time, numpy.array(wave["v(ck)"]), half, 0.0, time[-1])[::2]
    if len(edges) < len(steps) or time[-1] < ck_edge(len(steps) - 1) + SAMPLE_AT:
        raise BenchError(f"{folder}: run stopped at {time[-1]:.4e} s")
    vi = numpy.array(wave["v(vi)"])
    result = {}
    for name in ("lo", "hi"):
        output = numpy.array(wave[f"v({name})"])
        decisions, delays = [], []
        for k, (owner, _, _) in enumerate(steps):
            edge = edges[k]
            if not ck_edge(k) < edge < ck_edge(k) + PULSE_START:
                raise BenchError(f"{folder}: ck edge {k} at {edge:.4e} s")
            before, level = (float(numpy.interp(at, time, output))
                             for at in (edge, edge + SAMPLE_AT))
            for value in (before, level):
                if 0.1 * vdd < value < 0.9 * vdd:
                    raise BenchError(f"{folder}: {name} at {value:.3f} V in cycle {k}")
            state = level > half
            changes = crossings(time, output, half, edge, edge + SAMPLE_AT)
            if len(changes) != int(state != (before > half)):
                raise BenchError(f"{folder}: {name} crossed mid-rail {len(changes)} times "
                                 f"in cycle {k}")
            if owner == name:
                decisions.append((float(numpy.interp(edge, time, vi)), state))
                if changes:
                    delays.append(changes[0] - edge)
        result[name] = {"decisions": decisions, "delays": delays}
    if "v(vlow)" in wave:
        result["vlow"] = wave["v(vlow)"][-1]
    return result


def threshold(decisions, asserted_below, label):
    """Midpoint of the narrowest bracket: the highest vi read below and the lowest read above."""
    below = [vi for vi, state in decisions if state == asserted_below]
    above = [vi for vi, state in decisions if state != asserted_below]
    if not below or not above:
        raise BenchError(f"{label}: every decision on one side, threshold beyond the search")
    low, high = max(below), min(above)
    if low >= high:
        raise BenchError(f"{label}: decisions overlap from {high:.5f} to {low:.5f} V")
    return (low + high) / 2, high - low


def solve(result, label):
    """Both thresholds, the wider bracket and the slowest timed decision of one run."""
    low, low_bracket = threshold(result["lo"]["decisions"], True, f"{label} lo")
    high, high_bracket = threshold(result["hi"]["decisions"], False, f"{label} hi")
    for name in ("lo", "hi"):
        if len(result[name]["delays"]) < 2:
            raise BenchError(f"{label}: {name} changed on {len(result[name]['delays'])} "
                             "timed cycles, not 2 or 3")
    return {"name": label, "lo": low, "hi": high, "bracket": max(low_bracket, high_bracket),
            "delay": max(max(result[name]["delays"]) for name in ("lo", "hi")),
            "vlow": result.get("vlow")}


# Runs

def measure_one(env, name, netlist, with_bias):
    steps = plan(env["vdd"])
    folder = env["dir"] / name
    run_first([window_deck(env, netlist, steps, with_bias, scale) for scale in PACE_SCALES],
              folder)
    return solve(read_run(folder, steps, env["vdd"]), name)


def measure(env, samples, count):
    """Solve (name, netlist, with_bias) samples, count at a time."""
    return side_by_side(measure_one, [(env, *sample) for sample in samples], count)


def nominal_thresholds(env=None):
    """Low and high thresholds of viwin without mismatch, in volts, at the corner.

    env is what spicerun.corner() returns, and its default. The run goes
    into the folder viwin_nominal under env["dir"] and takes some 7 CPU
    seconds at tt.
    """
    env = env or corner()
    found, = measure(env, [("viwin_nominal", env["netlist"], False)], 1)
    return found["lo"], found["hi"]


def main():
    env = corner()
    low, high = targets(env["vdd"])

    text = Path(env["netlist"]).read_text()
    folder = env["dir"] / "seeds"
    folder.mkdir(parents=True, exist_ok=True)
    samples = [("nominal", env["netlist"], True)]
    for seed in SEEDS:
        path = folder / f"{seed}.spice"
        body, devices = mismatch(text, seed, env["vt_sigma_1fin"], CELLS)
        path.write_text(body)
        samples.append((seed, path, False))
    rows = measure(env, samples, workers())
    (env["dir"] / "thresholds.txt").write_text(
        "sample lo_v hi_v bracket_uv decision_ps\n" + "".join(
            f"{r['name']} {r['lo']:.5f} {r['hi']:.5f} {r['bracket'] * 1e6:.1f} "
            f"{r['delay'] * 1e12:.1f}\n" for r in rows))

    nominal, seeded = rows[0], rows[1:]
    cpu = sum(float(path.read_text()) for path in env["dir"].glob("*/cpu_s.txt"))
    print(f"lo_threshold_v = {nominal['lo']:.5f}")
    print(f"hi_threshold_v = {nominal['hi']:.5f}")
    print(f"vlow_v = {nominal['vlow']:.5f}")
    for name, target in (("lo", low), ("hi", high)):
        offsets = [r[name] - nominal[name] for r in seeded]
        print(f"{name}_offset_sigma_mv = {numpy.std(offsets) * 1e3:.3f}")
        print(f"{name}_offset_signed_mv = {max(offsets, key=abs) * 1e3:.3f}")
        print(f"{name}_offset_mv = {max(abs(x) for x in offsets) * 1e3:.3f}")
        print(f"{name}_error_mv = {max(abs(r[name] - target) for r in rows) * 1e3:.3f}")
    print(f"vlow_margin_mv = {(nominal['vlow'] - max(r['lo'] for r in rows)) * 1e3:.3f}")
    print(f"bracket_uv = {max(r['bracket'] for r in rows) * 1e6:.1f}")
    print(f"decision_nominal_ps = {nominal['delay'] * 1e12:.1f}")
    print(f"mismatch_devices = {devices}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"decision_ps = {max(r['delay'] for r in rows) * 1e12:.1f}")


if __name__ == "__main__":
    entry(main)
