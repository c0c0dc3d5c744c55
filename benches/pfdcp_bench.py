#!/usr/bin/env python3
"""Static phase error of the detector and both pumps at the lowest and the highest channel."""

import math
import sys
from pathlib import Path

import numpy

from assembly import DRIVER, controls, inverter, kit
from loop_bench import cpu_seconds, operating_trim, window
from model_fit import K_COPY, tracking_deck
from spicerun import (BenchError, corner, entry, mismatch, run, run_first, side_by_side,
                      workers)
from tuning import read_wave, rising, running_point, tuning_table

F_REF = 250e6
CHANNELS = (("low", 3.5e9), ("high", 7.0e9))   # lowest and highest channel
PERIOD = 1 / F_REF
SEEDS = [f"pfdcp-{k}" for k in range(16)]
CELLS = ("pfd", "cp_int", "cp_prop", "bias", "bands", "vi2i")
EDGE = 15e-12
FIRST_EDGE = 1e-9
# fb delays of the nominal sweep. They stay clear of 0, where at ff the windows
# of one delay scattered by 12 aC with either input resetting the detector.
SWEEP = (-9e-12, -4e-12, 1e-12, 6e-12)
SPAN = 4e-12               # fb delays of every sample: this either side of the nominal zero
LARGEST = 200e-12          # nominal zero beyond which the sweep is not trusted
SETTLE_CYCLES = 2          # at each vi before the first window
RESETTLE_CYCLES = 1        # after each step of the fb delay
SETTLED_PS = 0.5           # largest difference of the nominal's zero between its two runs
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
# Pacer periods, the second only for a run that stalls. At 1.0 about half of the ff
# runs stopped with "timestep too small" and ran again at 0.5, and the mix of the two
# moved the nominal's zero by up to 0.42 ps between its runs. At 0.7 every run at ff
# went through, and tt and ss cost about 45 % more CPU time than at 1.0.
PACE_SCALES = (0.7, 0.5)


def note(text):
    print(text, file=sys.stderr, flush=True)


# Deck

def plan(delays):
    """Cycles of one vi point: its fb delays and the one-cycle window at each.

    delays lists the fb delays (fb behind ref). The first delay runs
    SETTLE_CYCLES and every later one RESETTLE_CYCLES before its window.
    Returns the steps, each (delay, first cycle, window cycle), and the
    number of cycles.
    """
    steps, cycle = [], 0
    for n, delay in enumerate(delays):
        wait = SETTLE_CYCLES if n == 0 else RESETTLE_CYCLES
        steps.append((delay, cycle, cycle + wait))
        cycle += wait + 1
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
    times = sorted({round(t, 15) for _, _, k in steps for t in window_span(k)})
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

    bias, bands and vi2i make itrk as in the loop. vi2i sees the channel's
    vi, so itrk stays at its value there while cp_int's output moves across
    the window, as it does when the loop locks on the channel anywhere in
    the window.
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
xbias vdd 0 ibp vlow hold bias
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
    """Charges into vi and vr and the up-minus-dn width at each fb delay of one vi."""
    wave = read_wave(folder / "wave.txt")
    for name in ("time", "i(vvi)", "i(vvr)", "v(up)", "v(dn)"):
        if name not in wave:
            raise BenchError(f"{folder}: no {name} in the waveform")
    time = numpy.array(wave["time"])
    steps, cycles = plan(delays)
    if time[-1] < edge(cycles) - PERIOD / 4 - 1e-12:
        raise BenchError(f"{folder}: run stopped at {time[-1]:.4e} s")
    currents = {name: numpy.array(wave[name]) for name in ("i(vvi)", "i(vvr)")}
    result = {"delay": [], "qi": [], "qp": [], "width": []}
    for delay, _, window in steps:
        result["delay"].append(delay)
        for name, source in (("qi", "i(vvi)"), ("qp", "i(vvr)")):
            result[name].append(charge(time, currents[source], *window_span(window)))
        begin, end = window_span(window)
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
    static, inside = zero(xs, qi)
    detector, _ = zero(xs, result["width"])
    return {"static": static, "inside": inside, "slope": slope,
            "detector": detector, "qp": at(xs, qp, static)}


# Operating point of a channel

def search_band(env, vi, count, target):
    """Band that runs nearest target at vi, by bisection on the band.

    The frequency rises with the band code, so the first band at or above
    target is bracketed with `count` short start runs a round, and the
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
            if f >= target:
                high = min(high, band)
            else:
                low = max(low, band + 1)
    known = sorted(found)
    note("band search: " + ", ".join(f"{b}: {found[b] / 1e9:.3f} GHz" for b in known))
    if any(found[b] <= found[a] for a, b in zip(known, known[1:])):
        raise BenchError("frequency does not rise with the band")
    return min((b for b in (low - 1, low) if b in found), key=lambda b: abs(found[b] - target))


def operating_point(env, count, target):
    """Band, trim, vi and vr at the target, and the ring's current gain KI there.

    KI is df/dvi of the band's two-point table over the slope of the
    sources' current into vr (vr held at the running value), as in the
    model's fit.
    """
    low, high = window(env["vdd"])
    middle = (low + high) / 2
    band = search_band(env, middle, count, target)
    vis = [middle - KI_SPAN, middle + KI_SPAN]
    trim = operating_trim(band)
    table = tuning_table(dict(env, dir=env["dir"] / "op"), [band], vis, "gain", count, trim=trim)
    (f0, f1), (vr0, vr1) = table["f_hz"][0], table["vr_v"][0]
    dfdvi = (f1 - f0) / (vis[1] - vis[0])
    if dfdvi <= 0:
        raise BenchError(f"band {band}: frequency falls with vi ({f0:.4e}, {f1:.4e} Hz)")
    vi = vis[0] + (target - f0) / dfdvi
    if not low <= vi <= high:
        raise BenchError(f"band {band} reaches {target / 1e9:.1f} GHz at vi {vi:.3f} V, "
                         "outside the window")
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

    A run that stalls is run again with the next finer pacers. The note of a
    stall leaves out ngspice's own words, which would void the whole bench
    for signoff; its log stays beside the run. When no scale serves, the
    last error stands. Returns the window charges and the solved points.

    Each vi point runs in a deck of its own, from its own operating point.
    With the dummy capacitor of cp_int, a step of vi inside one deck left its
    replica loop ringing for some 40 ns, and two cycles after the step the
    net charge still swung by hundreds of aC.
    """
    name, path, vis, delays = sample
    results = []
    for k, (vi, point_delays) in enumerate(zip(vis, delays)):
        for n, scale in enumerate(scales):
            folder = env["dir"] / (f"{name}-vi{k}" if n == 0 else f"{name}-pace{scale:g}-vi{k}")
            try:
                run_first([pfdcp_deck(env, path, point, vi, point_delays, scale)], folder)
                break
            except BenchError:
                note(f"{name} at vi {vi:.3f} V with pacers at {scale:g}: did not run through")
        else:
            raise Stalled(f"{name} at vi {vi:.3f} V did not run through at any pacer")
        results.append(read_run(folder, point_delays, env["vdd"]))
    return results, [dict(solve(result, f"{name} at vi {vi:.3f} V"), name=name, vi=vi)
                     for vi, result in zip(vis, results)]


def measure_all(env, samples, point, scales, count):
    return side_by_side(measure, [(env, sample, point, scales) for sample in samples], count)


def channel(env, count, target):
    """Operating point, nominal sweep and every sample at one channel."""
    low, high = window(env["vdd"])
    vis = [low, (low + high) / 2, high]

    point = operating_point(env, count, target)
    note(f"{target / 1e9:.1f} GHz: band {point['band']}, trim {point['trim']}, "
         f"vi {point['vi']:.4f} V, vr {point['vr']:.4f} V, KI {point['ki']:.4e} Hz/A")

    # nominal sweep of the fb delay, for the zero that the samples centre on
    sweep, _ = measure(dict(env, dir=env["dir"] / "sweep"),
                       ("nominal", env["netlist"], vis, [SWEEP] * len(vis)), point, PACE_SCALES)
    centres = [zero(list(SWEEP), result["qi"])[0] for result in sweep]
    if max(abs(c) for c in centres) > LARGEST:
        raise BenchError("nominal zero of the cp_int charge beyond the delays the deck can set: " +
                         ", ".join(f"{c * 1e12:.1f} ps" for c in centres))
    (env["dir"] / "sweep.txt").write_text("vi_v delay_ps qi_ac qp_fc width_ps\n" + "".join(
        f"{vi:.3f} {d * 1e12:.1f} {q * 1e18:.2f} {p * 1e15:.3f} {w * 1e12:.3f}\n"
        for vi, result in zip(vis, sweep)
        for d, q, p, w in zip(result["delay"], result["qi"], result["qp"], result["width"])))
    note(f"{target / 1e9:.1f} GHz nominal zeros: " +
         ", ".join(f"{c * 1e12:.2f} ps" for c in centres))

    # the nominal again and every seed, SPAN either side of the nominal zero
    text = Path(env["netlist"]).read_text()
    folder = env["dir"] / "seeds"
    folder.mkdir(parents=True, exist_ok=True)
    samples = [("nominal", env["netlist"])]
    for seed in SEEDS:
        path = folder / f"{seed}.spice"
        body, devices = mismatch(text, seed, env["vt_sigma_1fin"], CELLS)
        path.write_text(body)
        samples.append((seed, path))
    delays = [[c - SPAN, c + SPAN] for c in centres]
    rows = [row for _, found in measure_all(
        env, [(name, path, vis, delays) for name, path in samples], point, PACE_SCALES, count)
        for row in found]

    # The nominal's zero from its second run, with other delays and another step
    # history, is the check that the pumps have settled in both.
    settle = max(abs(r["static"] - c) for r, c in zip(rows[:len(vis)], centres))
    if settle > SETTLED_PS * 1e-12:
        raise BenchError(f"{target / 1e9:.1f} GHz: pumps not settled, the nominal's zero moves by "
                         f"{settle * 1e12:.2f} ps between its runs (" + ", ".join(
                             f"{c * 1e12:.2f} then {r['static'] * 1e12:.2f}"
                             for r, c in zip(rows[:len(vis)], centres)) + " ps)")

    # A zero outside its two delays was extended along the segment. Such a sample
    # runs again at those vi points, centred on that estimate.
    retry = {}
    for row in rows:
        if not row["inside"]:
            retry.setdefault(row["name"], []).append(row)
    if retry:
        note("zeros outside their delays, run again: " + ", ".join(
            f"{row['name']} at {row['vi']:.3f} V ({row['static'] * 1e12:.1f} ps)"
            for found in retry.values() for row in found))
        again = [(f"{name}-again", path, [row["vi"] for row in retry[name]],
                  [[row["static"] + d for d in (-SPAN, SPAN)] for row in retry[name]])
                 for name, path in samples if name in retry]
        for (name, _, _, _), (_, found) in zip(again, measure_all(env, again, point, PACE_SCALES,
                                                                  count)):
            for row, new in zip(retry[name[:-len("-again")]], found):
                row.update({key: value for key, value in new.items() if key != "name"})
    (env["dir"] / "static.txt").write_text(
        "sample vi_v static_ps detector_ps slope_ua prop_fc inside\n" + "".join(
            f"{r['name']} {r['vi']:.3f} {r['static'] * 1e12:.3f} {r['detector'] * 1e12:.3f} "
            f"{r['slope'] * 1e6:.3f} {r['qp'] * 1e15:.3f} {int(r['inside'])}\n" for r in rows))

    typical = [r for r in rows if r["name"] == "nominal"]
    seeded = [r for r in rows if r["name"] != "nominal"]
    worst = max(seeded, key=lambda r: abs(r["static"]))
    middle = typical[1]
    coincident = max((at(list(SWEEP), result["qi"], 0.0) for result in sweep), key=abs)
    spread = max(numpy.std([r["static"] for r in seeded if r["vi"] == vi]) for vi in vis)
    return {
        "band": point["band"],
        "trim": point["trim"],
        "vi_op_v": round(point["vi"], 4),
        "vr_v": round(point["vr"], 4),
        "itrk_ua": point["itrk"] * 1e6,
        "ki_hz_per_a": point["ki"],
        "int_gain_ua": middle["slope"] * 1e6,
        "int_net_charge_ac": coincident * 1e18,
        "static_nominal_ps": max(typical, key=lambda r: abs(r["static"]))["static"] * 1e12,
        "detector_nominal_ps": middle["detector"] * 1e12,
        "static_sigma_ps": spread * 1e12,
        "worst_seed": SEEDS.index(worst["name"]),
        "worst_vi_v": worst["vi"],
        "worst_signed_ps": worst["static"] * 1e12,
        "worst_detector_ps": worst["detector"] * 1e12,
        "worst_pump_ps": (worst["static"] - worst["detector"]) * 1e12,
        "zeros_outside": sum(not r["inside"] for r in rows),
        "prop_net_charge_fc": worst["qp"] * 1e15,
        "spur_predicted_dbc": dbc(point["ki"], worst["qp"]),
        "mismatch_devices": devices,
        "settle_ps": settle * 1e12,
    }


FORMATS = {"band": "d", "trim": "d", "vi_op_v": ".4f", "vr_v": ".4f", "itrk_ua": ".3f",
           "ki_hz_per_a": ".4e", "int_gain_ua": ".3f", "int_net_charge_ac": ".2f",
           "static_nominal_ps": ".3f", "detector_nominal_ps": ".3f", "static_sigma_ps": ".3f",
           "worst_seed": "d", "worst_vi_v": ".3f", "worst_signed_ps": ".3f",
           "worst_detector_ps": ".3f", "worst_pump_ps": ".3f", "zeros_outside": "d",
           "prop_net_charge_fc": ".4f", "spur_predicted_dbc": ".2f", "mismatch_devices": "d",
           "settle_ps": ".3f"}


def main():
    env = corner()

    # Both channels run side by side, each with half of the workers. signoff hands
    # the bench one worker, and one channel after the other took about 28 minutes
    # at tt.
    share = max(1, workers() // len(CHANNELS))
    found = dict(zip([name for name, _ in CHANNELS], side_by_side(
        channel, [(dict(env, dir=env["dir"] / name), share, target) for name, target in CHANNELS],
        len(CHANNELS))))

    for name, _ in CHANNELS:
        for key, form in FORMATS.items():
            print(f"{key}_{name} = {found[name][key]:{form}}")

    # The figures without a suffix keep their old meaning: the operating point
    # and the gains of the 7 GHz channel, and the worst of both channels for
    # the offsets, the spread and the spur.
    high = found["high"]
    worst = max(found.values(), key=lambda f: abs(f["worst_signed_ps"]))
    for key in ("band", "trim", "vi_op_v", "vr_v", "itrk_ua", "ki_hz_per_a", "int_gain_ua",
                "detector_nominal_ps"):
        print(f"{key} = {high[key]:{FORMATS[key]}}")
    for key in ("int_net_charge_ac", "static_nominal_ps"):
        value = max((f[key] for f in found.values()), key=abs)
        print(f"{key} = {value:{FORMATS[key]}}")
    print(f"static_sigma_ps = {max(f['static_sigma_ps'] for f in found.values()):.3f}")
    for key in ("worst_seed", "worst_vi_v", "worst_signed_ps", "worst_detector_ps",
                "worst_pump_ps"):
        print(f"{key} = {worst[key]:{FORMATS[key]}}")
    print(f"zeros_outside = {sum(f['zeros_outside'] for f in found.values())}")

    # cp_int rows, as magnitudes: the nominal zero, and the net charge at coincident
    # edges in picoseconds of the channel's own integral current
    zero = max(abs(f["static_nominal_ps"]) for f in found.values())
    net = max(abs(f["int_net_charge_ac"]) / f["int_gain_ua"] for f in found.values())
    print(f"nominal_zero_ps = {zero:.3f}")
    print(f"int_net_charge_ps = {net:.3f}")

    spur = max(found.values(), key=lambda f: f["spur_predicted_dbc"])
    print(f"prop_net_charge_fc = {spur['prop_net_charge_fc']:.4f}")
    print(f"spur_predicted_dbc = {spur['spur_predicted_dbc']:.2f}")
    print(f"mismatch_devices = {high['mismatch_devices']}")
    cpu = sum(cpu_seconds(path.parent) for path in env["dir"].glob("**/cpu_s.txt"))
    print(f"cpu_s = {cpu:.0f}")
    print(f"static_phase_error_ps = {abs(worst['worst_signed_ps']):.3f}")


if __name__ == "__main__":
    entry(main)
