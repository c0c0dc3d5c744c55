#!/usr/bin/env python3
"""Static phase error of the detector and both pumps under threshold mismatch."""

import math
import sys
from pathlib import Path

import numpy

from assembly import DRIVER, controls, inverter, kit
from loop_bench import F_TARGET, cpu_seconds, operating_trim, window
from model_fit import K_COPY, tracking_deck
from spicerun import (BenchError, corner, entry, mismatch, run, run_first, side_by_side,
                      workers)
from tuning import read_wave, rising, running_point, tuning_table

F_REF = 250e6
PERIOD = 1 / F_REF
SEEDS = [f"pfdcp-{k}" for k in range(16)]
CELLS = ("pfd", "cp_int", "cp_prop", "bias", "bands", "vi2i")
EDGE = 15e-12
FIRST_EDGE = 1e-9
# fb delays of the nominal sweep. They stay clear of 0, where at ff the windows
# of one delay scattered by 12 aC with either input resetting the detector.
SWEEP = (-9e-12, -4e-12, 1e-12, 6e-12)
SPAN = 5e-12               # fb delays of every sample: the nominal zero and this either side
LARGEST = 200e-12          # nominal zero beyond which the sweep is not trusted
SETTLE_CYCLES = 2          # at each vi before the first windows
RESETTLE_CYCLES = 1        # after each step of the fb delay
SETTLED_PS = 0.5           # largest change between two successive windows, as phase error
MAX_STEP = 200e-12
KI_SPAN = 0.04             # vi either side of mid window for the ring's gain

# Step pacers after the falling and rising edges of the sources: start, end,
# period and the edge they follow (0 falling, 0.5 rising). The pulses (60 to
# 95 ps after the source edge at tt) and the pumps' settling after them lie in
# the fine one, with some 60 ps to spare, because a run stalled wherever the
# step grew while a pump still moved. The others keep the step small while the
# inverters and the arm gates switch.
PACERS = ((15e-12, 45e-12, 12e-12, 0.0), (40e-12, 170e-12, 10e-12, 0.0),
          (15e-12, 120e-12, 15e-12, 0.5))
PACE_SCALES = (1.0, 0.5, 0.35, 0.25)   # pacer periods tried in turn; ff at -40 C needs 0.35


def note(text):
    print(text, file=sys.stderr, flush=True)


# Deck

def plan(delays):
    """Cycles of one vi point: its fb delays and the one-cycle windows at each.

    delays lists the fb delays (fb behind ref). The first delay runs
    SETTLE_CYCLES and has two windows, whose difference is the check that the
    pumps have settled from the operating point and a measure of the
    numerical scatter. Every later delay runs RESETTLE_CYCLES and has one
    window. Returns the steps, each (delay, first cycle, window cycles), and
    the number of cycles.
    """
    steps, cycle = [], 0
    for n, delay in enumerate(delays):
        wait, count = (SETTLE_CYCLES, 2) if n == 0 else (RESETTLE_CYCLES, 1)
        steps.append((delay, cycle, list(range(cycle + wait, cycle + wait + count))))
        cycle += wait + count
    return steps, cycle


def fb_delays(steps, cycles):
    """fb delay of every cycle: each step's delay holds until the next step."""
    starts = [(first, delay) for delay, first, _ in steps]
    return [next(delay for first, delay in reversed(starts) if first <= k)
            for k in range(cycles + 1)]


def edge(k):
    """Falling edge of the ref source in cycle k, a rising ref at the detector."""
    return FIRST_EDGE + k * PERIOD


def clock(name, delays, vdd):
    points = [(0.0, vdd)]
    for k, delay in enumerate(delays):
        t = edge(k) + delay
        points += [(t, vdd), (t + EDGE, 0.0), (t + PERIOD / 2, 0.0), (t + PERIOD / 2 + EDGE, vdd)]
    pairs = " ".join(f"{t:.7e} {v:.4f}" for t, v in points)
    return f"V{name}_src {name}_src 0 pwl({pairs})\n"


def window_span(k):
    return edge(k) - PERIOD / 4, edge(k) + 3 * PERIOD / 4


def marks(steps):
    """A breakpoint at each window boundary, so that each one is a time point.

    Trap leaves the current of a source on a capacitive node ringing from step
    to step, and the ringing nets to nothing only over whole steps.
    """
    times = sorted({round(t, 15) for _, _, windows in steps
                    for k in windows for t in window_span(k)})
    pairs = " ".join(f"{t:.7e} {k % 2}" for k, t in enumerate(times))
    return f"Vmark mark 0 pwl(0 0 {pairs})\nRmark mark 0 1meg\n"


def pacers(delays, scale):
    """Sines on capacitors, gated on after each source edge, that load nothing.

    A sine's charge error holds the step near a seventh of its period while
    it runs, and the step grows to MAX_STEP between the edges. With the step
    left to the circuit, it grew through the detector's switching and the
    OSDI model stalled the run ("timestep too small"). Breakpoints in place
    of the sines drop trap to first order at each one, and read the pump
    charge 40 % wrong at vi = 0.2 V. Each window widens by the cycle's fb
    delay, so it covers the edges of both inputs.
    """
    text = ""
    for n, (begin, end, period, phase) in enumerate(PACERS):
        points = [(0.0, 0)]
        for k, delay in enumerate(delays):
            base = edge(k) + phase * PERIOD
            start, stop = base + begin + min(delay, 0.0), base + end + max(delay, 0.0)
            points += [(start, 0), (start + 5e-12, 1), (stop - 5e-12, 1), (stop, 0)]
        pairs = ", ".join(f"{t:.7e}, {v}" for t, v in points)
        text += (f"Bpace{n} pace{n} 0 V = sin(6.283185307*time/{period * scale:.4e}) "
                 f"* pwl(time, {pairs})\nCpace{n} pace{n} 0 1p\n")
    return text


def idle_detector():
    """Both detector arms armed with no edge pending, so the pumps start idle."""
    nodes = {"uarm": "{vdd}", "useen": "0", "darm": "{vdd}", "dseen": "0"}
    return ".ic " + " ".join(f"v(xpfd.{node})={value}" for node, value in nodes.items()) + "\n"


def pfdcp_deck(env, netlist, point, vi, delays, scale=1.0):
    """Detector and both pumps at one vi, stepped through the fb delays.

    bias, bands and vi2i make itrk as in the loop. vi2i sees the 7 GHz vi, so
    itrk stays at its 7 GHz value while cp_int's output moves across the
    window, as it does when the loop locks at 7 GHz anywhere in the window.
    Their vr current goes to a source of its own, so Vvr carries the
    proportional pump's current alone.
    """
    vdd = env["vdd"]
    steps, cycles = plan(delays)
    fb = fb_delays(steps, cycles)
    tstop = edge(cycles) - PERIOD / 4
    wires = "".join(f"Cw_{n} {n} 0 {{cwire*wirescale}}\n"
                    for n in ("ref", "fb", "ref_src", "fb_src", "ibp", "vlow", "up", "upb",
                              "dn", "dnb", "itrk"))
    return f"""pfdcp band {point['band']} trim {point['trim']}
.include {env['header']}
.include {netlist}
{kit()}
Vdd vdd 0 {{vdd}}
Vdd_bench vdd_bench 0 {{vdd}}
{controls(point['band'], point['trim'], 0, 0, supply="vdd_bench")}{clock("ref", [0.0] * (cycles + 1), vdd)}{clock("fb", fb, vdd)}{inverter("xref_drv", DRIVER, "vdd_bench", "ref_src", "ref")}{inverter("xfb_drv", DRIVER, "vdd_bench", "fb_src", "fb")}Vvi vi 0 {vi:.5f}
Vvi_op vi_op 0 {point['vi']:.5f}
Vvr vr 0 {point['vr']:.5f}
Vvr_src vr_src 0 {point['vr']:.5f}
xbias vdd 0 ibp vlow bias
xpfd vdd 0 ref fb hold up upb dn dnb pfd
xcpi vdd 0 up upb dn dnb hold vlow itrk t0 t1 t2 vi cp_int
xcpp vdd 0 up upb dn dnb itrk t0 t1 t2 vr cp_prop
xvi2i vdd 0 vi_op ibp vr_src itrk vi2i
xbands vdd 0 b0 b1 b2 b3 ibp vr_src itrk bands
{wires}{marks(steps)}{pacers(fb, scale)}{idle_detector()}.options method=trap
.tran {MAX_STEP:.4e} {tstop:.7e} 0 {MAX_STEP:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vvi) i(vvr) v(up) v(dn)
.endc
.end
"""


# Charges

def charge(time, current, begin, end):
    """Trapezoid integral from begin to end, both time points of the run.

    ngspice's own integ measure read these windows wrong (a third off) in
    decks with the step pacers, while the same data summed here agreed with
    a 0.5 ps run.
    """
    first, last = (int(numpy.argmin(abs(time - at))) for at in (begin, end))
    for index, at in ((first, begin), (last, end)):
        if abs(time[index] - at) > 1e-15:
            raise BenchError(f"no time point at the window boundary {at:.4e} s")
    t, i = time[first:last + 1], current[first:last + 1]
    return float(numpy.sum(numpy.diff(t) * (i[1:] + i[:-1]) / 2))


def width(time, values, begin, level):
    """High time of the first pulse that rises after begin."""
    rises = [t for t in rising(time, values, [level] * len(time)) if t > begin]
    falls = [t for t in rising(time, [-v for v in values], [-level] * len(time))
             if rises and t > rises[0]]
    if not falls:
        raise BenchError(f"no whole pulse after {begin:.4e} s")
    return falls[0] - rises[0]


def read_run(folder, delays, vdd):
    """Charges into vi and vr and the up-minus-dn width at each fb delay of one vi.

    Each list holds, for every delay, its last window's value, and the first
    window's charges for the check that the pumps have settled.
    """
    wave = read_wave(folder / "wave.txt")
    for name in ("time", "i(vvi)", "i(vvr)", "v(up)", "v(dn)"):
        if name not in wave:
            raise BenchError(f"{folder}: no {name} in the waveform")
    time = numpy.array(wave["time"])
    steps, cycles = plan(delays)
    if time[-1] < edge(cycles) - PERIOD / 4 - 1e-12:
        raise BenchError(f"{folder}: run stopped at {time[-1]:.4e} s")
    currents = {name: numpy.array(wave[name]) for name in ("i(vvi)", "i(vvr)")}
    result = {"delay": [], "qi": [], "qp": [], "qi_first": [], "qp_first": [], "width": []}
    for delay, _, windows in steps:
        result["delay"].append(delay)
        for name, source in (("qi", "i(vvi)"), ("qp", "i(vvr)")):
            read = [charge(time, currents[source], *window_span(k)) for k in windows]
            result[name].append(read[-1])
            result[name + "_first"].append(read[0])
        begin, end = window_span(windows[-1])
        inside = (time >= begin) & (time <= end)
        t = time[inside].tolist()
        up, dn = (width(t, numpy.array(wave[name])[inside].tolist(), begin, vdd / 2)
                  for name in ("v(up)", "v(dn)"))
        result["width"].append(up - dn)
    return result


def zero(xs, ys):
    """Where the piecewise-linear ys(xs) crosses zero, and whether it lies between xs.

    The crossing is taken in the first segment that holds it; with none, the
    end segment nearer to zero is extended.
    """
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if y0 == 0 or (y0 < 0) != (y1 < 0):
            return x0 + (x1 - x0) * y0 / (y0 - y1), True
    k = 0 if abs(ys[0]) < abs(ys[-1]) else len(xs) - 2
    x0, x1, y0, y1 = xs[k], xs[k + 1], ys[k], ys[k + 1]
    if y1 == y0:
        raise BenchError("charge does not change with the fb delay")
    return x0 + (x1 - x0) * y0 / (y0 - y1), False


def at(xs, ys, x):
    """Piecewise-linear ys at x, extended along the end segments."""
    k = min(max(int(numpy.searchsorted(xs, x)) - 1, 0), len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def solve(result, label):
    """fb delay at which cp_int nets no charge per cycle, and what goes with it.

    The charge is not linear in the delay: its slope changes near coincident
    edges, where the input that resets the detector changes. With the first
    cp_int at tt it rose 16 uA times the delay from 0 to 10 ps and 13 uA from
    0 to -10 ps, and a line through 0 and 10 ps put the zero at -6.1 ps where
    it lies at -7.4 ps. So the zero is read within the segment that holds it.
    The detector's part is the delay at which its up and dn widths (at
    mid-rail) are equal; the rest belongs to the pumps.
    """
    xs, qi, qp = result["delay"], result["qi"], result["qp"]
    if any(b <= a for a, b in zip(qi, qi[1:])) or any(b <= a for a, b in zip(qp, qp[1:])):
        raise BenchError(f"{label}: pump charge does not rise as fb lags (cp_int " +
                         ", ".join(f"{q * 1e18:.1f}" for q in qi) + " aC, cp_prop " +
                         ", ".join(f"{q * 1e15:.2f}" for q in qp) + " fC)")
    slope = (qi[-1] - qi[0]) / (xs[-1] - xs[0])
    prop_slope = (qp[-1] - qp[0]) / (xs[-1] - xs[0])
    drift = max([abs(a - b) / slope for a, b in zip(qi, result["qi_first"])] +
                [abs(a - b) / prop_slope for a, b in zip(qp, result["qp_first"])])
    if drift > SETTLED_PS * 1e-12:
        raise BenchError(f"{label}: pumps not settled, successive windows differ by "
                         f"{drift * 1e12:.2f} ps of phase (cp_int " +
                         ", ".join(f"{a * 1e18:.1f} then {b * 1e18:.1f}"
                                   for a, b in zip(result["qi_first"], qi)) + " aC)")
    static, inside = zero(xs, qi)
    detector, _ = zero(xs, result["width"])
    return {"static": static, "inside": inside, "slope": slope, "drift": drift,
            "detector": detector, "qp": at(xs, qp, static)}


# Operating point at 7 GHz

def search_band(env, vi, count):
    """Band that runs nearest F_TARGET at vi, by bisection on the band.

    The frequency rises with the band code, so the first band at or above
    F_TARGET is bracketed with `count` short start runs a round, and the
    nearer of it and the band below wins, as a sweep of every band would
    choose.
    """
    folder = dict(env, dir=env["dir"] / "op")
    found = {}
    low, high = 0, 16
    while low < high:
        n = min(count, high - low)
        probes = sorted({low + (high - low) * (i + 1) // (n + 1) for i in range(n)})
        f_hz, _ = running_point(folder, probes, vi, "search", count)
        for band, f in zip(probes, f_hz):
            found[band] = f
            if f >= F_TARGET:
                high = min(high, band)
            else:
                low = max(low, band + 1)
    known = sorted(found)
    note("band search: " + ", ".join(f"{b}: {found[b] / 1e9:.3f} GHz" for b in known))
    if any(found[b] <= found[a] for a, b in zip(known, known[1:])):
        raise BenchError("frequency does not rise with the band")
    return min((b for b in (low - 1, low) if b in found), key=lambda b: abs(found[b] - F_TARGET))


def operating_point(env, count):
    """Band, trim, vi and vr at 7 GHz, and the ring's current gain KI there.

    KI is df/dvi of the band's two-point table over the slope of the
    sources' current into vr (vr held at the running value), as in the
    model's fit.
    """
    low, high = window(env["vdd"])
    middle = (low + high) / 2
    band = search_band(env, middle, count)
    vis = [middle - KI_SPAN, middle + KI_SPAN]
    trim = operating_trim(band)
    table = tuning_table(dict(env, dir=env["dir"] / "op"), [band], vis, "gain", count, trim=trim)
    (f0, f1), (vr0, vr1) = table["f_hz"][0], table["vr_v"][0]
    dfdvi = (f1 - f0) / (vis[1] - vis[0])
    if dfdvi <= 0:
        raise BenchError(f"band {band}: frequency falls with vi ({f0:.4e}, {f1:.4e} Hz)")
    vi = vis[0] + (F_TARGET - f0) / dfdvi
    if not low <= vi <= high:
        raise BenchError(f"band {band} reaches 7 GHz at vi {vi:.3f} V, outside the window")
    vr = vr0 + (vr1 - vr0) * (vi - vis[0]) / (vis[1] - vis[0])
    sources = run(tracking_deck(env, band, [vi], [vr]), env["dir"] / "op" / "sources")
    for name in ("isrc_0_0", "isrc_0_1", "itrk_0_0"):
        if name not in sources:
            raise BenchError(f"source deck gave no {name}")
    gvi = (sources["isrc_0_1"] - sources["isrc_0_0"]) / K_COPY
    if gvi <= 0:
        raise BenchError(f"source transconductance {gvi:.3e} A/V at vi {vi:.3f} V")
    return {"band": band, "trim": trim, "vi": vi, "vr": vr,
            "ki": dfdvi / gvi, "itrk": sources["itrk_0_0"]}


# Figures

def dbc(ki, charge):
    return 20 * math.log10(ki * abs(charge))


class Stalled(BenchError):
    """A run that ngspice did not finish."""


def measure(env, sample, point, scales):
    """Run one sample (name, netlist, vis, delays) and solve it at each vi.

    A run that stalls, or whose successive windows differ by more than
    SETTLED_PS, is run again with the next finer pacers. The note of a stall
    leaves out ngspice's own words, which would void the whole bench for
    signoff; its log stays beside the run. When no scale serves, the last
    error stands. Returns the index of the scale that served, the window
    charges and the solved points.

    Each vi point runs in a deck of its own, from its own operating point.
    With the dummy capacitor of cp_int, a step of vi inside one deck left its
    replica loop ringing for some 40 ns, and two cycles after the step the
    net charge still swung by hundreds of aC.
    """
    name, path, vis, delays = sample
    error = None
    for n, scale in enumerate(scales):
        base = name if n == 0 else f"{name}-pace{scale:g}"
        try:
            results = []
            for k, (vi, point_delays) in enumerate(zip(vis, delays)):
                folder = env["dir"] / f"{base}-vi{k}"
                try:
                    run_first([pfdcp_deck(env, path, point, vi, point_delays, scale)],
                              folder)
                except BenchError as failed:
                    raise Stalled(str(failed)) from None
                results.append(read_run(folder, point_delays, env["vdd"]))
            return n, results, [dict(solve(result, f"{name} at vi {vi:.3f} V"), name=name, vi=vi)
                                for vi, result in zip(vis, results)]
        except BenchError as caught:
            error = caught
            if isinstance(caught, Stalled):
                note(f"{name} with pacers at {scale:g}: did not run through")
            else:
                note(f"{name} with pacers at {scale:g}: {caught}")
    raise error


def measure_all(env, samples, point, scales, count):
    return side_by_side(measure, [(env, sample, point, scales) for sample in samples], count)


def main():
    env = corner()
    count = workers()
    low, high = window(env["vdd"])
    vis = [low, (low + high) / 2, high]

    point = operating_point(env, count)
    note(f"operating point: band {point['band']}, trim {point['trim']}, vi {point['vi']:.4f} V, "
         f"vr {point['vr']:.4f} V, KI {point['ki']:.4e} Hz/A")

    # Nominal sweep of the fb delay, for the zero that the samples centre on. The
    # pacers that it needs (finer at ff and -40 C) serve the samples as well.
    used, sweep, _ = measure(dict(env, dir=env["dir"] / "sweep"),
                             ("nominal", env["netlist"], vis, [SWEEP] * len(vis)), point,
                             PACE_SCALES)
    scales = PACE_SCALES[used:]
    centres = [zero(list(SWEEP), result["qi"])[0] for result in sweep]
    if max(abs(c) for c in centres) > LARGEST:
        raise BenchError("nominal zero of the cp_int charge beyond the delays the deck can set: " +
                         ", ".join(f"{c * 1e12:.1f} ps" for c in centres))
    (env["dir"] / "sweep.txt").write_text("vi_v delay_ps qi_ac qp_fc width_ps\n" + "".join(
        f"{vi:.3f} {d * 1e12:.1f} {q * 1e18:.2f} {p * 1e15:.3f} {w * 1e12:.3f}\n"
        for vi, result in zip(vis, sweep)
        for d, q, p, w in zip(result["delay"], result["qi"], result["qp"], result["width"])))
    note("nominal zeros: " + ", ".join(f"{c * 1e12:.2f} ps" for c in centres) +
         f"; pacers at {scales[0]:g}")

    # the nominal again and every seed, at the zero and SPAN either side
    text = Path(env["netlist"]).read_text()
    folder = env["dir"] / "seeds"
    folder.mkdir(parents=True, exist_ok=True)
    samples = [("nominal", env["netlist"])]
    for seed in SEEDS:
        path = folder / f"{seed}.spice"
        body, devices = mismatch(text, seed, env["vt_sigma_1fin"], CELLS)
        path.write_text(body)
        samples.append((seed, path))
    delays = [[c - SPAN, c, c + SPAN] for c in centres]
    rows = [row for _, _, found in measure_all(
        env, [(name, path, vis, delays) for name, path in samples], point, scales, count)
        for row in found]

    # A zero outside its three delays was extended along the end segment. Such a
    # sample runs again at those vi points, centred on that estimate.
    retry = {}
    for row in rows:
        if not row["inside"]:
            retry.setdefault(row["name"], []).append(row)
    if retry:
        note("zeros outside their delays, run again: " + ", ".join(
            f"{row['name']} at {row['vi']:.3f} V ({row['static'] * 1e12:.1f} ps)"
            for found in retry.values() for row in found))
        again = [(f"{name}-again", path, [row["vi"] for row in retry[name]],
                  [[row["static"] + d for d in (-SPAN, 0.0, SPAN)] for row in retry[name]])
                 for name, path in samples if name in retry]
        for (name, _, _, _), (_, _, found) in zip(again, measure_all(env, again, point, scales, count)):
            for row, new in zip(retry[name[:-len("-again")]], found):
                row.update({key: value for key, value in new.items() if key != "name"})
    (env["dir"] / "static.txt").write_text(
        "sample vi_v static_ps detector_ps slope_ua prop_fc drift_ps inside\n" + "".join(
            f"{r['name']} {r['vi']:.3f} {r['static'] * 1e12:.3f} {r['detector'] * 1e12:.3f} "
            f"{r['slope'] * 1e6:.3f} {r['qp'] * 1e15:.3f} {r['drift'] * 1e12:.3f} "
            f"{int(r['inside'])}\n" for r in rows))

    typical = [r for r in rows if r["name"] == "nominal"]
    seeded = [r for r in rows if r["name"] != "nominal"]
    worst = max(seeded, key=lambda r: abs(r["static"]))
    middle = typical[1]
    coincident = max((at(list(SWEEP), result["qi"], 0.0) for result in sweep), key=abs)
    spread = max(numpy.std([r["static"] for r in seeded if r["vi"] == vi]) for vi in vis)
    cpu = sum(cpu_seconds(path.parent) for path in env["dir"].glob("**/cpu_s.txt"))

    print(f"band = {point['band']}")
    print(f"trim = {point['trim']}")
    print(f"vi_op_v = {point['vi']:.4f}")
    print(f"vr_v = {point['vr']:.4f}")
    print(f"itrk_ua = {point['itrk'] * 1e6:.3f}")
    print(f"ki_hz_per_a = {point['ki']:.4e}")
    print(f"int_gain_ua = {middle['slope'] * 1e6:.3f}")
    print(f"int_net_charge_ac = {coincident * 1e18:.2f}")
    print(f"static_nominal_ps = {max(typical, key=lambda r: abs(r['static']))['static'] * 1e12:.3f}")
    print(f"detector_nominal_ps = {middle['detector'] * 1e12:.3f}")
    print(f"static_sigma_ps = {spread * 1e12:.3f}")
    print(f"worst_seed = {SEEDS.index(worst['name'])}")
    print(f"worst_vi_v = {worst['vi']:.3f}")
    print(f"worst_signed_ps = {worst['static'] * 1e12:.3f}")
    print(f"worst_detector_ps = {worst['detector'] * 1e12:.3f}")
    print(f"worst_pump_ps = {(worst['static'] - worst['detector']) * 1e12:.3f}")
    print(f"zeros_outside = {sum(not r['inside'] for r in rows)}")
    print(f"prop_net_charge_fc = {worst['qp'] * 1e15:.4f}")
    print(f"spur_predicted_dbc = {dbc(point['ki'], worst['qp']):.2f}")
    print(f"mismatch_devices = {devices}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"static_phase_error_ps = {abs(worst['static']) * 1e12:.3f}")


if __name__ == "__main__":
    entry(main)
