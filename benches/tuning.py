"""Open-loop tuning table of the ring: frequency and vr by band and vi."""

import math

from assembly import controls, kit, open_loop, output_load, start
from spicerun import BenchError, header, run_many

TRIM = 3
M_CODE = 0                 # N = 14, the shortest fb period for the count check
FB_CYCLES = 14
CYCLES = 4                 # ring cycles measured at each vi
START = 1e-9               # ring start-up from the initial conditions
EDGE = 20e-12              # vi step edge
STEP_REF = 0.08            # largest vi step of the model fit's grid, V
MAX_STEP = 2.5e-12         # above this the OSDI model has returned NaN at -40 C


def floor_hz(band):
    """A frequency that every band stays above at any corner and vi."""
    return 0.75e9 * (2.0 + 0.45 * band)


def ceiling_hz(band):
    return 1.3e9 * (2.3 + 0.5 * band)


def settle_s(band):
    """Wait after each vi step before counting.

    vr follows a step with Cvr over the ring's conductance, about 0.15 ns at
    7 GHz and longer in the low bands, and reaches 1e-4 of its final value
    within a nanosecond at band 9 (tt). Against 3 cycles of wait and 6
    measured, this schedule moved no frequency of bands 0 and 8 at tt by more
    than 0.06 % and took half the CPU time.
    """
    return 0.6e-9 + 1.5 / floor_hz(band)


def schedule(band, vis, fb_periods=0, expected_hz=None):
    """Start, settled time and end of each vi segment, the first with the ring start-up.

    settle_s holds for steps up to STEP_REF. A larger step leaves a larger
    residue, so its wait grows with the log of the ratio: the ring bench's
    step from vlow to the top of the window read band 0 at ss and 125 C
    0.3 % low with the plain wait.

    With fb_periods the last segment grows until the run holds that many
    whole fb periods after the start-up, at the band's floor frequency or
    10 % under the frequency that an earlier table measured there.
    """
    measure_s = 1.2 * (CYCLES + 1) / floor_hz(band)
    times, t = [], 0.0
    for k, vi in enumerate(vis):
        begin = t
        if k == 0:
            settled = begin + START + settle_s(band)
        else:
            ratio = abs(vi - vis[k - 1]) / STEP_REF
            settled = begin + settle_s(band) * (1 + math.log(max(ratio, 1.0)))
        t = settled + measure_s
        times.append((begin, settled, t))
    if fb_periods:
        slowest = floor_hz(band) if expected_hz is None else 0.9 * expected_hz
        needed = START + (fb_periods + 1) * FB_CYCLES / slowest
        begin, settled, end = times[-1]
        times[-1] = (begin, settled, max(end, needed))
    return times


def staircase(vis, times):
    points = [(0.0, vis[0])]
    for vi, (begin, _, _) in zip(vis[1:], times[1:]):
        points.append((begin, points[-1][1]))
        points.append((begin + EDGE, vi))
    points.append((times[-1][2], vis[-1]))
    pairs = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    return (f"Vvi_src vi_src 0 pwl({pairs})\n"
            "Rvi vi_src vi 1k\n"
            "Cw_vi vi 0 {cwire*wirescale}\n")


def tuning_deck(env, band, vis, fb_periods=0, expected_hz=None):
    times = schedule(band, vis, fb_periods, expected_hz)
    tstop = times[-1][2]
    step = min(1 / (50 * ceiling_hz(band)), MAX_STEP)
    divider = fb_periods > 0
    vectors = "v(p1) v(vr) v(clk_out)" + (" v(fb)" if divider else "")
    return f"""tuning band {band}
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(band, TRIM, M_CODE, 0)}{open_loop(staircase(vis, times), divider)}{output_load()}
{start(divider=divider)}.options method=trap
.tran {step:.4e} {tstop:.6e} 0 {step:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt {vectors}
.endc
.end
"""


def read_wave(path):
    try:
        with open(path) as table:
            names = table.readline().split()
            rows = [[float(x) for x in line.split()] for line in table if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: empty or ragged waveform")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def rising(time, values, level):
    """Times where values cross level upward, by linear interpolation."""
    edges = []
    for k in range(1, len(time)):
        a, b = values[k - 1] - level[k - 1], values[k] - level[k]
        if a < 0 <= b:
            edges.append(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b))
    return edges


def measure(wave, times, band, vdd):
    """Frequency and mean vr in each segment, fb counts, clk_out levels and
    the ring's top level at the last vi."""
    time, p1, vr = wave["time"], wave["v(p1)"], wave["v(vr)"]
    edges = rising(time, p1, [v / 2 for v in vr])
    f_hz, vr_v = [], []
    for k, (begin, settled, end) in enumerate(times):
        inside = [t for t in edges if settled <= t <= end]
        if len(inside) < CYCLES + 1:
            raise BenchError(f"band {band} segment {k}: {len(inside)} ring edges "
                             f"after settling, not {CYCLES + 1}")
        first, last = inside[0], inside[CYCLES]
        f_hz.append(CYCLES / (last - first))
        total = weight = 0.0
        for j in range(1, len(time)):
            if first <= time[j - 1] and time[j] <= last:
                dt = time[j] - time[j - 1]
                total += 0.5 * (vr[j] + vr[j - 1]) * dt
                weight += dt
        if weight <= 0:
            raise BenchError(f"band {band} segment {k}: no vr samples")
        vr_v.append(total / weight)

    # ring cycles between fb edges, counted not timed, so every vi serves
    counts = []
    if "v(fb)" in wave:
        fb_edges = rising(time, wave["v(fb)"], [vdd / 2] * len(time))
        fb_edges = [t for t in fb_edges if t > START]
        for a, b in zip(fb_edges, fb_edges[1:]):
            counts.append(sum(1 for t in edges if a < t <= b))
    clk = [v for t, v in zip(time, wave["v(clk_out)"]) if t > START]
    top = max(v for t, v in zip(time, p1) if t >= times[-1][0])
    return f_hz, vr_v, counts, (min(clk), max(clk)), top


def tuning_table(env, bands, vis, tag, workers=None, fb_periods=0, expected_hz=None):
    """Open-loop ring frequency and mean vr of each band at each vi.

    Each band is one transient that steps vi through the points and counts
    CYCLES ring cycles once vr has settled after every step. Besides vi,
    f_hz and vr_v (band by vi) the table holds, for each band, out_v
    (clk_out low and high), p1_high_v (top of the ring swing at the last vi)
    and fb_counts. The dividers run only when fb_periods asks for that many
    whole fb periods; fb_counts then holds the ring cycles of each one (14
    with m = 0), and is empty otherwise. expected_hz shortens such a run to
    the frequency that an earlier table measured at the same point.
    """
    vis = [float(v) for v in vis]
    if not vis or not bands:
        raise BenchError("tuning table with no band or no vi")
    jobs = [(tuning_deck(env, band, vis, fb_periods, expected_hz),
             env["dir"] / f"{tag}_b{band:02d}")
            for band in bands]
    run_many(jobs, workers)
    table = {"vi": vis, "f_hz": [], "vr_v": [], "fb_counts": [], "out_v": [], "p1_high_v": []}
    for band, (_, folder) in zip(bands, jobs):
        wave = read_wave(folder / "wave.txt")
        times = schedule(band, vis, fb_periods, expected_hz)
        f_hz, vr_v, counts, out, top = measure(wave, times, band, env["vdd"])
        if any(math.isnan(f) for f in f_hz):
            raise BenchError(f"band {band}: NaN frequency")
        table["f_hz"].append(f_hz)
        table["vr_v"].append(vr_v)
        table["fb_counts"].append(counts)
        table["out_v"].append(list(out))
        table["p1_high_v"].append(top)
    return table
