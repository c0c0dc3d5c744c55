#!/usr/bin/env python3
"""Jitter bench: random jitter at 7 GHz from the ring's ISF, device noise and the loop equation."""

import csv
import math
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy

from assembly import control, controls, inverter, kit, output_load, start
from loop_bench import F_REF, F_TARGET, M_CODE, choose_band, crossing, operating_trim
from model_fit import (K_COPY, capacitor, derivative, idle_nodes, need, pump_block, pump_deck,
                       tracking_deck, vi_grid)
from spicerun import ROOT, BenchError, corner, entry, header, run, side_by_side, workers
from tuning import read_wave, tuning_table

ISF_TOOL = ROOT / "model" / "build" / "bident-isf"
N_DIVIDE = 2 * (7 + M_CODE)
NODES = ["p1", "p2", "p3"]
KICK_CHARGE = 1e-15        # about 1 % of qmax on the ring's 225 fF nodes
KICKS = 21
LINEAR_KICKS = KICKS // 3  # phases (k + 0.5)/7 are every third nominal phase
LINEAR_SCALES = (0.5, 2.0)
SETTLE_CYCLES = 12
SPACING_CYCLES = 5
STEPS_PER_CYCLE = 200
KICK_WIDTH = 1e-12
NOISE_POINTS = 12          # bias points through the cycle
NOISE_SWEEP = "dec 4 1e4 1e9"
FMIN, FMAX = 1e5, 125e6
REFERENCE_DBC = -150.0

# Known-figure estimate of the edge noise of the gates outside the ring:
# about 50 fs rms of thermal noise a gate edge for the small 7 nm gates of the
# restorers, dividers, detector and buffer, counted along each path.
EDGE_JITTER_S = 50e-15
FEEDBACK_EDGES = 3 + 3 + 4 + 4   # restorer, div2, divm, detector to up or dn
REFERENCE_EDGES = 4              # detector from ref to up or dn
OUTPUT_EDGES = 3 + 2 + 1         # restorer, outbuf and its load


def note(text):
    print(text, file=sys.stderr, flush=True)


def figures_of(text, what):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{what}: line not understood: {line}") from None
    return figures


def isf_tool(*options):
    if not ISF_TOOL.is_file():
        raise BenchError(f"{ISF_TOOL} is not built (make model)")
    result = subprocess.run([str(ISF_TOOL), *options], capture_output=True, text=True)
    if result.stderr.strip():
        note(result.stderr.strip())
    if result.returncode != 0:
        raise BenchError(f"bident-isf {options[0]} exited with {result.returncode}: "
                         + result.stderr.strip()[-400:])
    return figures_of(result.stdout, f"bident-isf {options[0]}")


def at(xs, ys, x):
    return float(numpy.interp(x, xs, ys))


# Operating point

def operating_point(env):
    """Band, trim, vi and vr at 7 GHz, and the loop terms there.

    The band and trim are the loop bench's. The tuning row over the window
    gives vi and dF/dvi, one DC run of the sources gives gvi and the ring's
    small-signal load, and one pump run gives Ip and Ii at the band's itrk.
    """
    vdd = env["vdd"]
    band = choose_band(env)
    trim = operating_trim(band)
    fit = env["dir"] / "fit"
    vis = vi_grid(vdd)[1:-1]
    table = tuning_table(dict(env, dir=fit), [band], vis, "tuning", workers())
    freqs, vrs = table["f_hz"][0], table["vr_v"][0]
    vi, _ = crossing(vis, freqs, vdd)
    vr = at(vis, vrs, vi)

    sources = run(tracking_deck(env, band, vis, vrs), fit / f"tracking_b{band:02d}")
    names = [f"{kind}_{k}_{j}" for kind in ("isrc", "itrk") for k in range(len(vis))
             for j in (0, 1)]
    need(sources, names, f"tracking band {band}")
    isrc = [sources[f"isrc_{k}_0"] for k in range(len(vis))]
    itrk = [sources[f"itrk_{k}_0"] for k in range(len(vis))]
    gvi = [(sources[f"isrc_{k}_1"] - sources[f"isrc_{k}_0"]) / K_COPY for k in range(len(vis))]
    dfdvi = derivative(vis, freqs)
    dvrdvi = derivative(vis, vrs)
    disrc = derivative(vis, isrc)
    cvr = capacitor("Cvr") * env["cscale"] + env["cwire"]
    point = {"band": band, "trim": trim, "vi": vi, "vr": vr,
             "isrc": at(vis, isrc, vi), "itrk": at(vis, itrk, vi),
             "gvi": at(vis, gvi, vi), "dfdvi": at(vis, dfdvi, vi)}
    point["ki"] = point["dfdvi"] / point["gvi"]
    point["tau_r"] = cvr * at(vis, dvrdvi, vi) / point["gvi"]
    point["load_ohm"] = at(vis, dvrdvi, vi) / at(vis, disrc, vi)
    point["ci"] = capacitor("CI") * env["cscale"] + env["cwire"]
    if min(point["gvi"], point["ki"], point["tau_r"], point["load_ohm"]) <= 0:
        raise BenchError(f"operating point without a positive loop term: {point}")

    pumps = run(pump_deck(env, trim, [point["itrk"]], vi, vr), fit / f"pump_t{trim}")
    need(pumps, ["ip_0", "ii_0"], f"pumps at trim {trim}")
    point["ip"], point["ii"] = pumps["ip_0"], pumps["ii_0"]
    if point["ip"] <= 0 or point["ii"] <= 0:
        raise BenchError(f"pump currents {point['ip']:.3e} and {point['ii']:.3e} A")
    return point


# Gamma

def ring_deck(env, point):
    """The ring with its real loads, fed from an ideal current at the operating point.

    The current is the sources' own at vi and vr, so the ring runs where it
    runs in the loop, and the sources' noise stays out of the ring's term.
    divm is left off div2's output: it sits behind div2 and a restorer, where
    the ring does not see it, and its 96 devices took most of the CPU time.
    """
    return f"""ring at band {point['band']} vi {point['vi']:.4f}
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
Ivr vdd vr dc {point['isrc']:.6e}
Cvr vr 0 {{5p*cscale}}
xring vdd 0 vr p1 p2 p3 ring
xrs1 vdd 0 p1 r1 restore
xrs2 vdd 0 p2 r2 restore
xrs3 vdd 0 p3 r3 restore
xdiv2 vdd 0 r2 q qb div2
xout vdd 0 r1 clk_out outbuf
{output_load()}""" + "".join(
        f"Cw_{net} {net} 0 {{cwire*wirescale}}\n"
        for net in ("vr", "p1", "p2", "p3", "r1", "r2", "r3", "q", "qb")) + start(
            divider=False, vr=point["vr"])


def kick(env, deck, period, nodes, charge, kicks, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.sp").write_text(deck)
    figures = isf_tool("kick", "--deck", str(folder / "ring.sp"), "--nodes", ",".join(nodes),
                       "--period", f"{period:.6e}", "--charge", f"{charge:.4e}",
                       "--kicks", str(kicks), "--workdir", str(folder / "runs"),
                       "--out", str(folder / "ISF.csv"), "--jobs", str(min(3, workers())),
                       "--settle-cycles", str(SETTLE_CYCLES),
                       "--spacing-cycles", str(SPACING_CYCLES),
                       "--steps-per-cycle", str(STEPS_PER_CYCLE),
                       "--width", f"{KICK_WIDTH:g}")
    need(figures, ["period_s"] + [f"{name}.{node}" for name in ("gamma_rms", "gamma_dc", "qmax_c")
                                  for node in nodes], "kick")
    return figures


def kick_source(centres, charge):
    """The kick tool's pulse: a trapezoid 1 ps wide at the base with quarter-width ramps."""
    ramp = KICK_WIDTH / 4
    peak = charge / (KICK_WIDTH - ramp)
    points = ["0 0"]
    for centre in centres:
        begin = centre - KICK_WIDTH / 2
        points.append(f"{begin:.9e} 0 {begin + ramp:.9e} {peak:.6e} "
                      f"{begin + KICK_WIDTH - ramp:.9e} {peak:.6e} {begin + KICK_WIDTH:.9e} 0")
    return "ikick_isf 0 p1 pwl(" + "\n+ ".join(points) + ")\n"


def p1_transient(step, stop, seed=None):
    """End of a ring deck: a transient at a fixed step that writes v(p1) to wave.txt."""
    seeding = f"setseed {seed}\n" if seed is not None else ""
    return f""".options method=trap
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
{seeding}set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(p1)
.endc
.end
"""


def scaled_kicks(env, deck, period, reference, scale, folder):
    """Every third nominal kick on p1 at scale times the charge, read against the nominal reference.

    The kicks sit at the nominal phases (3j + 1.5)/KICKS, SPACING_CYCLES
    apart from the same first edge, so the run is a third as long and needs
    no reference of its own.
    """
    wave = read_wave(reference)
    time = numpy.array(wave["time"])
    p1 = numpy.array(wave["v(p1)"])
    middle = (p1.max() + p1.min()) / 2
    edges = [time[k - 1] + (time[k] - time[k - 1]) * (middle - p1[k - 1]) / (p1[k] - p1[k - 1])
             for k in range(1, len(time)) if p1[k - 1] < middle <= p1[k]]
    edges = [t for t in edges if t >= SETTLE_CYCLES * period]
    if len(edges) < LINEAR_KICKS * SPACING_CYCLES + 3:
        raise BenchError("reference run too short for the linearity kicks")
    centres = []
    for j in range(LINEAR_KICKS):
        first = edges[j * SPACING_CYCLES]
        cycle = edges[j * SPACING_CYCLES + 1] - first
        centres.append(first + (3 * j + 1.5) / KICKS * cycle)
    stop = edges[LINEAR_KICKS * SPACING_CYCLES + 1] + period / 2
    step = period / STEPS_PER_CYCLE
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kicks.txt").write_text("".join(f"{t:.12e}\n" for t in centres))
    run(deck + kick_source(centres, scale * KICK_CHARGE) + p1_transient(step, stop), folder)
    with open(reference) as source, open(folder / "reference.txt", "w") as target:
        target.write(source.readline())
        for line in source:
            if float(line.split()[0]) > stop:
                break
            target.write(line)
    isf_tool("extract", "--reference", str(folder / "reference.txt"),
             "--kicked", str(folder / "wave.txt"), "--times", str(folder / "kicks.txt"),
             "--node", "p1", "--charge", f"{scale * KICK_CHARGE:.4e}",
             "--width", f"{KICK_WIDTH:g}", "--out", str(folder / "ISF.csv"))
    return read_isf(folder / "ISF.csv")["p1"]


def read_isf(path):
    rows = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            rows.setdefault(row["node"], []).append(
                (float(row["theta_rad"]), float(row["gamma_per_qmax"])))
    return rows


def linearity(nominal, scaled):
    """Worst deviation of a scaled run's shifts from the line through the nominal ones, in %.

    Each scaled kick is compared with the nominal Gamma interpolated at its
    own phase, because earlier kicks move the phase a little and the steep
    flank after the falling edge would read that as a change of slope. The
    deviation is taken against the rms of the line's shifts, so kicks near
    a zero of Gamma count no more than the rest.
    """
    thetas = numpy.array([theta for theta, _ in nominal])
    values = numpy.array([value for _, value in nominal])
    worst = 0.0
    for scale, rows in scaled.items():
        if len(rows) < LINEAR_KICKS:
            raise BenchError(f"linearity at {scale:g} times the charge: {len(rows)} kicks read")
        line = numpy.array([numpy.interp(theta, thetas, values, period=2 * math.pi)
                            for theta, _ in rows])
        shifts = numpy.array([value for _, value in rows])
        rms = math.sqrt(float(numpy.mean(line ** 2)))
        worst = max(worst, 100 * float(numpy.max(numpy.abs(shifts - line))) / rms)
    return worst


# Ring device noise

NOISE_DECK = """ring noise at one bias point
{header}Vvr vr 0 dc {vr:.5f} ac 1
Vh1 p1 0 {v1:.5f}
Vh2 p2 0 {v2:.5f}
Vh3 p3 0 {v3:.5f}
xring vr_sup 0 vr p1 p2 p3 ring
Vsup vr_sup 0 {vdd}
* The node sources short the noise into each node, and a CCVS reads it as a voltage.
H1 o1 0 Vh1 1
H2 o2 0 Vh2 1
H3 o3 0 Vh3 1
Ro1 o1 0 1meg
Ro2 o2 0 1meg
Ro3 o3 0 1meg
.control
{body}.endc
.end
"""


def bias_points(wave, period):
    """Node voltages at NOISE_POINTS instants of the reference run's last whole cycle.

    With one node kicked, p2 is p1 inverted a sixth of a cycle later and p3
    is p1 a third of a cycle later, as the three-node run at tt shows.
    """
    time = numpy.array(wave["time"])
    p1 = numpy.array(wave["v(p1)"])
    middle = (p1.max() + p1.min()) / 2
    rising = [time[k - 1] + (time[k] - time[k - 1]) * (middle - p1[k - 1]) / (p1[k] - p1[k - 1])
              for k in range(1, len(time)) if p1[k - 1] < middle <= p1[k]]
    if len(rising) < 3:
        raise BenchError("reference run: fewer than three rising edges of p1")
    begin = rising[-2]
    instants = [begin + period * j / NOISE_POINTS for j in range(NOISE_POINTS)]
    levels = {}
    for node in NODES:
        if f"v({node})" in wave:
            levels[node] = [at(time, wave[f"v({node})"], t) for t in instants]
        elif node == "p2":
            levels[node] = [2 * middle - at(time, p1, t - period / 6) for t in instants]
        else:
            levels[node] = [at(time, p1, t - period / 3) for t in instants]
    return instants, levels, rising


def edge_times(wave, node, period, begin):
    """First rising mid-swing crossing of node at or after begin - period."""
    time = numpy.array(wave["time"])
    values = numpy.array(wave[f"v({node})"])
    middle = (values.max() + values.min()) / 2
    for k in range(1, len(time)):
        if time[k] >= begin - period and values[k - 1] < middle <= values[k]:
            return time[k - 1] + (time[k] - time[k - 1]) * (middle - values[k - 1]) / (values[k] - values[k - 1])
    raise BenchError(f"reference run: no rising edge of {node}")


def ring_spectra(env, point, period, nodes, reference, folder):
    """SPECTRA.csv of the noise current into each kicked node at each bias point."""
    wave = read_wave(reference)
    instants, levels, rising = bias_points(wave, period)
    body = []
    for j in range(NOISE_POINTS):
        body.append(f"alter vh1 dc={levels['p1'][j]:.5f}\nalter vh2 dc={levels['p2'][j]:.5f}\n"
                    f"alter vh3 dc={levels['p3'][j]:.5f}\n")
        for node in nodes:
            index = NODES.index(node) + 1
            body.append(f"noise v(o{index}) vvr {NOISE_SWEEP}\n"
                        f"setplot noise1\nwrdata noise_{j:02d}_{node}.txt onoise_spectrum\ndestroy all\n")
    deck = NOISE_DECK.format(header=header(env), vr=point["vr"], v1=levels["p1"][0],
                             v2=levels["p2"][0], v3=levels["p3"][0], vdd=env["vdd"],
                             body="".join(body))
    run(deck, folder)
    rows = []
    for node in nodes:
        if f"v({node})" in wave:
            edge = edge_times(wave, node, period, instants[0])
        else:
            edge = rising[-2]
        for j, t in enumerate(instants):
            theta = 2 * math.pi * (((t - edge) / period) % 1.0)
            path = folder / f"noise_{j:02d}_{node}.txt"
            if not path.is_file():
                raise BenchError(f"ring noise: no {path.name}")
            data = numpy.loadtxt(path, ndmin=2)
            if data.shape[0] < 8:
                raise BenchError(f"ring noise: {path.name} holds {data.shape[0]} points")
            for freq, density in data[:, :2]:
                rows.append((node, theta, freq, density ** 2))
    path = folder / "SPECTRA.csv"
    with open(path, "w") as table:
        table.write("node,theta_rad,freq_hz,s_a2_per_hz\n")
        for node, theta, freq, psd in sorted(rows, key=lambda r: (r[0], r[1], r[2])):
            table.write(f"{node},{theta:.6f},{freq:.6e},{psd:.6e}\n")
    return path


# Pumps in lock

DETECTOR_DECK = """detector widths at coincident edges
{header}{kit}Vdd vdd 0 {{vdd}}
{controls}Vref_src ref_src 0 pulse({{vdd}} 0 1n 15p 15p 1.985n 4n)
Vfb_src fb_src 0 pulse({{vdd}} 0 1n 15p 15p 1.985n 4n)
{drivers}Cw_ref ref 0 {{cwire*wirescale}}
Cw_fb fb 0 {{cwire*wirescale}}
xpfd vdd 0 ref fb hold up upb dn dnb pfd
Cw_up up 0 {{cwire*wirescale}}
Cw_upb upb 0 {{cwire*wirescale}}
Cw_dn dn 0 {{cwire*wirescale}}
Cw_dnb dnb 0 {{cwire*wirescale}}
{pumps}.ic {idle}
.options method=trap
.tran 1p 13.5n 0 1p
.control
run
meas tran up_width trig v(up) val={half:.4f} rise=1 td=12.5n targ v(up) val={half:.4f} fall=1 td=12.5n
meas tran dn_width trig v(dn) val={half:.4f} rise=1 td=12.5n targ v(dn) val={half:.4f} fall=1 td=12.5n
echo "up_width = $&up_width"
echo "dn_width = $&dn_width"
.endc
.end
"""

PUMP_NOISE_DECK = """pumps idle, {what}
{header}{kit}Vdd vdd 0 dc {{vdd}} ac 1
{controls}{pumps}{hold}.control
op
let vdm_p = v(xprop.dummy)
let vdm_i = v(xint.dummy)
echo "dummy_prop = $&vdm_p"
echo "dummy_int = $&vdm_i"
let vpg_p = v(xprop.pg)
let vpg_i = v(xint.pg)
echo "pg_prop = $&vpg_p"
echo "pg_int = $&vpg_i"
{noise}.endc
.end
"""


def detector_width(env, point, folder):
    """Mean of the up and dn widths at coincident edges, the detector loaded by both pumps."""
    deck = DETECTOR_DECK.format(
        header=header(env), kit=kit(), controls=controls(0, point["trim"], 0, 0),
        drivers=inverter("xref", "INVx1_ASAP7_75t_R", "vdd", "ref_src", "ref")
        + inverter("xfb", "INVx1_ASAP7_75t_R", "vdd", "fb_src", "fb"),
        pumps=pump_block(point["itrk"], point["vi"], point["vr"]),
        idle=idle_nodes(env, "xpfd"), half=env["vdd"] / 2)
    figures = run(deck, folder)
    need(figures, ["up_width", "dn_width"], "detector widths")
    width = (figures["up_width"] + figures["dn_width"]) / 2
    if not 0 < width < 100e-12:
        raise BenchError(f"detector width {width * 1e12:.1f} ps at coincident edges")
    return width


def pump_noise(env, point, folder):
    """Noise current of each pump's source and sink, with both steered into its dummy node.

    Idle, both currents of a pump flow into its dummy node, as both flow
    into the output while up and dn overlap in lock. The dummy node is held
    at its own operating point, so the replica loop does not null the pair's
    low-frequency difference and the figure reads high below that loop's
    bandwidth. The amplifier's output pg is held as well: opened, the loop
    integrated the amplifier's noise on the pg capacitor (1/f^2 at cp_prop's
    source, 18 nA/sqrt(Hz) at 10 kHz at tt), which the closed loop nulls.
    Returns (freq, S_prop, S_int) in A^2/Hz.
    """
    common = dict(header=header(env), kit=kit(),
                  controls=controls(0, point["trim"], 0, 0, ideal=True) + control("up", 0)
                  + control("dn", 0) + control("upb", 1) + control("dnb", 1),
                  pumps=pump_block(point["itrk"], point["vi"], point["vr"]))
    found = run(PUMP_NOISE_DECK.format(what="operating point", hold="", noise="", **common),
                folder / "op")
    need(found, ["dummy_prop", "dummy_int", "pg_prop", "pg_int"], "pump operating point")
    hold = (f"Vhp xprop.dummy 0 {found['dummy_prop']:.7f}\n"
            f"Vhi xint.dummy 0 {found['dummy_int']:.7f}\n"
            f"Vgp xprop.pg 0 {found['pg_prop']:.7f}\n"
            f"Vgi xint.pg 0 {found['pg_int']:.7f}\n"
            "Hp op 0 Vhp 1\nHi oi 0 Vhi 1\nRop op 0 1meg\nRoi oi 0 1meg\n")
    noise = "".join(f"noise v({node}) vdd {NOISE_SWEEP}\nsetplot noise1\n"
                    f"wrdata {name}.txt onoise_spectrum\ndestroy all\n"
                    for node, name in (("op", "prop"), ("oi", "int")))
    run(PUMP_NOISE_DECK.format(what="dummy nodes held", hold=hold, noise=noise, **common),
        folder / "noise")
    spectra = []
    for name in ("prop", "int"):
        path = folder / "noise" / f"{name}.txt"
        if not path.is_file():
            raise BenchError(f"pump noise: no {path.name}")
        data = numpy.loadtxt(path, ndmin=2)
        spectra.append((data[:, 0], data[:, 1] ** 2))
    return spectra[0][0], spectra[0][1], spectra[1][1]


def pulsed(freq, psd, duty):
    """The PSD of a noise current passed for the duty share of every reference cycle.

    The fit S = Sw + Sf/f splits it: white noise keeps the duty share of its
    power, while noise far slower than the reference is averaged over the
    pulse and keeps the square of it.
    """
    freq, psd = numpy.asarray(freq), numpy.asarray(psd)
    design = numpy.vstack([numpy.ones_like(freq), 1 / freq]).T / psd[:, None]
    white, flicker = numpy.linalg.lstsq(design, numpy.ones_like(psd), rcond=None)[0]
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    return lambda f: duty * white + duty ** 2 * flicker / f


# Sources and the budget

def grid():
    return numpy.logspace(math.log10(FMIN), math.log10(FMAX), 31)


def edge_psd(edges, rate):
    """Phase PSD (rad^2/Hz, one-sided) of white edge jitter sampled at rate."""
    variance = edges * EDGE_JITTER_S ** 2
    return (2 * math.pi * rate) ** 2 * 2 * variance / rate


def ring_sources(pn_path, copies):
    """Ring phase PSD parts (rad^2/Hz) from the noise tool's table, times copies."""
    white, flicker, freq = [], [], []
    with open(pn_path) as table:
        for row in csv.DictReader(table):
            freq.append(float(row["freq_hz"]))
            white.append(copies * 2 * 10 ** (float(row["white_dbc_hz"]) / 10))
            flicker.append(copies * 2 * 10 ** (float(row["flicker_dbc_hz"]) / 10))
    if len(freq) < 2 or freq[0] > FMIN * 1.001 or freq[-1] < FMAX * 0.999:
        raise BenchError(f"{pn_path}: does not cover {FMIN:g} to {FMAX:g} Hz")
    return freq, white, flicker


def write_sources(path, sources):
    with open(path, "w") as table:
        table.write("source,kind,freq_hz,psd\n")
        for name, kind, freqs, psd in sources:
            for f, s in zip(freqs, psd):
                table.write(f"{name},{kind},{f:.6e},{max(float(s), 0.0):.6e}\n")


def vr_parts(result):
    """The bias helper's vr noise as (name, freq, psd) per part, or the total alone."""
    freq = numpy.asarray(result["freq_hz"], dtype=float)
    parts = result.get("parts") or {}
    named = []
    for name, psd in parts.items():
        label = "".join(c if c.isalnum() else "_" for c in str(name)).strip("_")
        named.append((f"vr_{label}", freq, numpy.asarray(psd, dtype=float)))
    if not named:
        named = [("vr_sources", freq, numpy.asarray(result["vr_a2"], dtype=float))]
    return named


def covering(freq, psd):
    """The points of a PSD, held flat at its ends to cover FMIN to FMAX."""
    freq, psd = list(map(float, freq)), list(map(float, psd))
    if freq[0] > FMIN:
        freq, psd = [FMIN] + freq, [psd[0]] + psd
    if freq[-1] < FMAX:
        freq, psd = freq + [FMAX], psd + [psd[-1]]
    return freq, psd


def main():
    env = corner()
    folder = env["dir"]
    started = clock.time()
    if not ISF_TOOL.is_file():
        raise BenchError(f"{ISF_TOOL} is not built (make model)")
    # operating point and loop terms
    point = operating_point(env)
    period = 1 / F_TARGET
    note(f"band {point['band']}, trim {point['trim']}, vi {point['vi']:.4f} V, "
         f"vr {point['vr']:.4f} V")
    for name, value in (("band", point["band"]), ("trim", point["trim"])):
        print(f"{name} = {value}")
    print(f"vi_v = {point['vi']:.5f}")
    print(f"vr_v = {point['vr']:.5f}")
    print(f"ki_thz_per_a = {point['ki'] / 1e12:.4f}")
    print(f"gvi_ms = {point['gvi'] * 1e3:.4f}")
    print(f"tau_r_ps = {point['tau_r'] * 1e12:.2f}")
    print(f"ip_ua = {point['ip'] * 1e6:.3f}")
    print(f"ii_ua = {point['ii'] * 1e6:.4f}")
    print(f"ring_load_ohm = {point['load_ohm']:.2f}")

    # Gamma at the nominal charge, then on p1 at half and twice it
    nodes = NODES if env["corner"] == "tt" else NODES[:1]
    deck = ring_deck(env, point)
    nominal = kick(env, deck, period, nodes, KICK_CHARGE, KICKS, folder / "isf")
    reference = folder / "isf" / "runs" / "reference" / "wave.txt"
    jobs = [(env, deck, nominal["period_s"], reference, scale,
             folder / f"isf_x{scale:g}".replace(".", "p")) for scale in LINEAR_SCALES]
    scaled = dict(zip(LINEAR_SCALES, side_by_side(scaled_kicks, jobs, min(2, workers()))))
    isf = read_isf(folder / "isf" / "ISF.csv")
    rms = [nominal[f"gamma_rms.{node}"] for node in nodes]
    dc = [nominal[f"gamma_dc.{node}"] for node in nodes]
    for node in nodes:
        print(f"gamma_rms_{node} = {nominal[f'gamma_rms.{node}']:.4f}")
        print(f"gamma_dc_{node} = {nominal[f'gamma_dc.{node}']:.4f}")
        print(f"qmax_fc_{node} = {nominal[f'qmax_c.{node}'] * 1e15:.2f}")
    print(f"gamma_rms = {sum(rms) / len(rms):.4f}")
    print(f"gamma_dc = {abs(sum(dc) / len(dc)):.4f}")
    if len(nodes) > 1:
        spread = max(max(rms) / min(rms), max(dc) / min(dc) if min(dc) > 0 else math.inf) - 1
        print(f"gamma_node_spread_pct = {100 * spread:.3f}")
    print(f"ring_period_ps = {nominal['period_s'] * 1e12:.3f}")
    print(f"isf_linearity_pct = {linearity(isf['p1'], scaled):.2f}")

    # ring device noise through Gamma
    spectra = ring_spectra(env, point, nominal["period_s"], nodes,
                           folder / "isf" / "runs" / "reference" / "wave.txt",
                           folder / "ring_noise")
    ring_pn = isf_tool("noise", "--isf", str(folder / "isf" / "ISF.csv"), "--spectra",
                       str(spectra), "--f0", f"{F_TARGET:.6e}", "--out",
                       str(folder / "ring_noise" / "PN.csv"))
    need(ring_pn, ["l_1mhz_dbc", "corner_hz"], "bident-isf noise")
    copies = len(NODES) / len(nodes)
    print(f"ring_open_1mhz_dbc = {ring_pn['l_1mhz_dbc'] + 10 * math.log10(copies):.2f}")
    print(f"ring_flicker_corner_mhz = {ring_pn['corner_hz'] / 1e6:.3f}")

    # sources into vr and the bias start
    try:
        import source_noise
    except ImportError as error:
        raise BenchError(f"benches/source_noise.py cannot be imported: {error}") from None
    vr_noise = source_noise.vr_noise(env, point["band"], point["trim"], point["vi"],
                                     point["vr"], point["load_ohm"], folder / "sources")
    for name in ("freq_hz", "vr_a2"):
        if name not in vr_noise:
            raise BenchError(f"source_noise.vr_noise returned no {name}")
    vr_freq = numpy.asarray(vr_noise["freq_hz"], dtype=float)
    vr_psd = numpy.asarray(vr_noise["vr_a2"], dtype=float)
    for f_point, tag in ((1e6, "1mhz"), (10e6, "10mhz")):
        if not vr_freq[0] <= f_point <= vr_freq[-1]:
            raise BenchError(f"vr noise does not reach {f_point:g} Hz")
        density = math.exp(numpy.interp(math.log(f_point), numpy.log(vr_freq), numpy.log(vr_psd)))
        print(f"vr_noise_{tag}_na = {math.sqrt(density) * 1e9:.5f}")

    # pumps in lock: the detector's overlap passes both currents
    width = detector_width(env, point, folder / "detector")
    duty = width * F_REF
    freq_pump, prop_psd, int_psd = pump_noise(env, point, folder / "pumps")
    print(f"pump_pulse_ps = {width * 1e12:.2f}")

    # sources by kind
    freqs = grid()
    ring_freq, ring_white, ring_flicker = ring_sources(folder / "ring_noise" / "PN.csv", copies)
    sources = [
        ("reference", "input", freqs, [2 * 10 ** (REFERENCE_DBC / 10)] * len(freqs)),
        ("detector_dividers", "input", freqs,
         [edge_psd(FEEDBACK_EDGES + REFERENCE_EDGES, F_REF)] * len(freqs)),
        ("ring_white", "ring", ring_freq, ring_white),
        ("ring_flicker", "ring", ring_freq, ring_flicker),
    ]
    for name, part_freq, part_psd in vr_parts(vr_noise):
        sources.append((name, "vr", *covering(part_freq, part_psd)))
    prop = pulsed(freq_pump, prop_psd, duty)
    integral = pulsed(freq_pump, int_psd, duty)
    sources += [("cp_prop", "vr", freqs, [prop(f) for f in freqs]),
                ("cp_int", "ci", freqs, [integral(f) for f in freqs]),
                ("output_buffer", "output", freqs,
                 [edge_psd(OUTPUT_EDGES, F_TARGET)] * len(freqs))]
    write_sources(folder / "SOURCES.csv", sources)
    budget = isf_tool("jitter", "--f0", f"{F_TARGET:.6e}", "--n", str(N_DIVIDE),
                      "--ki", f"{point['ki']:.6e}", "--ip", f"{point['ip']:.6e}",
                      "--ii", f"{point['ii']:.6e}", "--gvi", f"{point['gvi']:.6e}",
                      "--ci", f"{point['ci']:.6e}", "--tau-r", f"{point['tau_r']:.6e}",
                      "--sources", str(folder / "SOURCES.csv"),
                      "--out", str(folder / "BUDGET.csv"),
                      "--fmin", f"{FMIN:g}", "--fmax", f"{FMAX:g}")
    names = [name for name, _, _, _ in sources]
    need(budget, ["rj_ps", "bw_mhz", "peaking_db"] + [f"{name}_ps" for name in names],
         "bident-isf jitter")
    for name in names:
        print(f"{name}_ps = {budget[f'{name}_ps']:.4f}")
    ring_ps = math.hypot(budget["ring_white_ps"], budget["ring_flicker_ps"])
    vr_ps = math.sqrt(sum(budget[f"{name}_ps"] ** 2 for name in names if name.startswith("vr_")))
    print(f"ring_ps = {ring_ps:.4f}")
    print(f"vr_sources_total_ps = {vr_ps:.4f}")
    print(f"bw_mhz = {budget['bw_mhz']:.4f}")
    print(f"peaking_db = {budget['peaking_db']:.4f}")
    print(f"rj_ps = {budget['rj_ps']:.4f}")
    # shares against the budget of the architecture
    groups = {"ring": (["ring_white", "ring_flicker"], 1.5),
              "sources into vr": ([n for n in names if n.startswith("vr_")], 1.5),
              "pumps and detector": (["cp_prop", "cp_int"], 1.2),
              "dividers and buffer": (["detector_dividers", "output_buffer"], 0.5),
              "reference": (["reference"], 0.1)}
    for group, (members, share) in groups.items():
        value = math.sqrt(sum(budget[f"{name}_ps"] ** 2 for name in members))
        if value > share:
            print(f"note: {group} take {value:.3f} ps, over their budget of {share} ps")
    if budget["ring_flicker_ps"] > 0.1 * 1.5:
        print(f"note: the ring's flicker share ({budget['ring_flicker_ps']:.3f} ps) is more "
              "than a tenth of its 1.5 ps budget; Gamma's DC term matters here")
    leader = max(names, key=lambda name: budget[f"{name}_ps"])
    print(f"note: the largest share is {leader} at {budget[f'{leader}_ps']:.3f} ps")
    print("note: rj_ps is an estimate from simulated sensitivities (ISF, KI, loop terms) and "
          "device noise; the kit's model cards carry no noise parameters, so BSIM-CMG's "
          "default noise parameters are used")

    # The bias start comes last, so that a failure there still leaves the
    # jitter figures printed. The bench fails all the same.
    failure = None
    try:
        start_s = source_noise.bias_start(env, folder / "bias_start")
        if start_s is None or start_s < 0:
            raise BenchError(f"bias start time {start_s}")
        print(f"bias_start_ns = {start_s * 1e9:.2f}")
    except BenchError as error:
        failure = error

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    note(f"wall {clock.time() - started:.0f} s")
    if failure:
        raise failure


# Check against a transient with noise currents

CHECK_SCALE = 100          # noise power in the check run, times the device noise
CHECK_CYCLES = 600
CHECK_SEED = 11


def stationary_white(spectra, nodes, lowest=5e8):
    """Each node's white noise averaged over the cycle, from its points above lowest."""
    sums = {node: [] for node in nodes}
    with open(spectra) as table:
        for row in csv.DictReader(table):
            if row["node"] in sums and float(row["freq_hz"]) >= lowest:
                sums[row["node"]].append(float(row["s_a2_per_hz"]))
    if any(not values for values in sums.values()):
        raise BenchError(f"{spectra}: no white points for every node")
    return {node: sum(values) / len(values) for node, values in sums.items()}


def periods(path, skip):
    wave = read_wave(path)
    time, p1 = numpy.array(wave["time"]), numpy.array(wave["v(p1)"])
    middle = (p1.max() + p1.min()) / 2
    edges = numpy.array([time[k - 1] + (time[k] - time[k - 1]) * (middle - p1[k - 1])
                         / (p1[k] - p1[k - 1])
                         for k in range(1, len(time)) if p1[k - 1] < middle <= p1[k]])
    return numpy.diff(edges[edges > skip])


def check(folder):
    """Period jitter of the free-running ring with seeded white noise currents on its nodes.

    Each node gets a trrandom current with the cycle average of its white
    noise, CHECK_SCALE times the power so that the jitter stands well above
    the simulator's own, and the estimate takes the same stationary noise
    through the measured ISF. A run without the sources gives the
    simulator's own period spread, which is taken off.
    """
    folder = Path(folder).resolve()
    for name in ("isf/ring.sp", "isf/ISF.csv", "ring_noise/SPECTRA.csv",
                 "isf/runs/reference/wave.txt"):
        if not (folder / name).is_file():
            raise BenchError(f"no {name} in {folder}; run the jitter bench at tt first")
    deck = (folder / "isf" / "ring.sp").read_text()
    isf = read_isf(folder / "isf" / "ISF.csv")
    nodes = [node for node in NODES if node in isf]
    white = stationary_white(folder / "ring_noise" / "SPECTRA.csv", nodes)
    period = float(numpy.median(periods(folder / "isf" / "runs" / "reference" / "wave.txt", 0)))
    work = folder / "check"
    work.mkdir(exist_ok=True)

    # the estimate for the same noise
    path = work / "SPECTRA_stationary.csv"
    with open(path, "w") as table:
        table.write("node,theta_rad,freq_hz,s_a2_per_hz\n")
        for node in nodes:
            for freq in (1e6, 1e7, 1e8, 1e9):
                table.write(f"{node},0,{freq:.6e},{white[node]:.6e}\n")
    estimate = isf_tool("noise", "--isf", str(folder / "isf" / "ISF.csv"), "--spectra", str(path),
                        "--f0", f"{1 / period:.6e}", "--out", str(work / "PN_stationary.csv"))
    need(estimate, ["period_jitter_s"], "bident-isf noise")

    # the transients, with and without the sources
    step = period / STEPS_PER_CYCLE
    sample = period / 40
    stop = (SETTLE_CYCLES + CHECK_CYCLES) * period
    jobs = []
    for tag, scale in (("noise", CHECK_SCALE), ("quiet", 0)):
        sources = "".join(
            f"Inoise_{node} 0 {node} trrandom(2 {sample:.4e} 0 "
            f"{math.sqrt(scale * white[node] / (2 * sample)):.6e} 0)\n" for node in nodes)
        jobs.append((deck + sources + p1_transient(step, stop, seed=CHECK_SEED), work / tag))
    side_by_side(run, jobs, 2)
    noisy = periods(work / "noise" / "wave.txt", SETTLE_CYCLES * period)
    quiet = periods(work / "quiet" / "wave.txt", SETTLE_CYCLES * period)
    spread = float(numpy.var(noisy) - numpy.var(quiet))
    if spread <= 0:
        raise BenchError("the noise run spreads its periods no more than the quiet run")
    simulated = math.sqrt(spread / CHECK_SCALE)
    copies = len(NODES) / len(nodes)
    predicted = estimate["period_jitter_s"] * math.sqrt(copies)
    if len(nodes) < len(NODES):
        simulated *= math.sqrt(copies)
    print(f"check_nodes = {len(nodes)}")
    print(f"check_periods = {len(noisy)}")
    print(f"check_quiet_period_spread_fs = {math.sqrt(numpy.var(quiet)) * 1e15:.3f}")
    print(f"check_period_jitter_fs = {simulated * 1e15:.3f}")
    print(f"estimate_period_jitter_fs = {predicted * 1e15:.3f}")
    print(f"check_difference_pct = {100 * (simulated / predicted - 1):.2f}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--check":
        entry(lambda: check(sys.argv[2]))
    else:
        entry(main)
