#!/usr/bin/env python3
"""Ring bench: tuning range, band overlap, supply sensitivity, dividers and pump tracking."""

import json
import re
import sys
from pathlib import Path

from assembly import control, controls, divider_chain, kit
from spicerun import BenchError, corner, entry, header, run, run_many
from tuning import tuning_table

BANDS = 16
M_CHECK = 0  # N = 14, as in the tuning table
F_TOP = 7.0e9
F_BOTTOM = 3.5e9
COUNT_WINDOW = 64          # reference cycles of the band search
SUPPLY_STEP = 0.010


def window_points(vdd):
    """vi at both ends of the window and at vlow.

    The rows need no more. The tuning curves at seven points come from the
    model bench's fit at tt, ss and ff.
    """
    low, high = 0.2, vdd - 0.2
    return [low + (high - low) * x for x in (0, 1 / 8, 1)]


def shifted(env, delta, tag):
    """A copy of the corner with vdd moved for bench and blocks alike."""
    vdd = env["vdd"] + delta
    text = Path(env["header"]).read_text()
    text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:.4f}", text)
    if count != 1:
        raise BenchError(f"{env['header']}: no single .param vdd line to move")
    path = env["dir"] / f"header_{tag}.spice"
    path.write_text(text)
    return dict(env, vdd=vdd, header=str(path))


def crossing(vis, freqs, target):
    """vi at which a band runs at target, by linear interpolation, or None."""
    for (v0, f0), (v1, f1) in zip(zip(vis, freqs), zip(vis[1:], freqs[1:])):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0)
    return None


def divider_deck(env, f, swing):
    """restore, div2 and divm on a ring-like clock at frequency f, at the
    ring's swing in the top band."""
    period = 1 / f
    return f"""dividers at {f / 1e9:.3f} GHz
{header(env)}{kit()}
{divider_chain(swing, period)}.options method=trap
.tran {min(period / 50, 2.5e-12):.4e} {4e-9 + 50 * period:.4e} 0 {min(period / 50, 2.5e-12):.4e}
.control
run
meas tran fa when v(fb)={env['vdd'] / 2} rise=2 from=4n
meas tran fb when v(fb)={env['vdd'] / 2} rise=3 from=4n
let count = (fb - fa) * {f:.6e}
echo "count = $&count"
.endc
.end
"""


def tracking_deck(env, band, vr):
    """Proportional pump current against the ring's source current, DC, at vi high.

    The pump is read through its down sink, which mirrors itrk directly. The
    up source is trimmed to it by a replica loop that works only while up
    pulses, so with up held on in DC it would run away.
    """
    return f"""tracking band {band}
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(band, 3, M_CHECK, 0)}{control('up', 0)}{control('dn', 1)}{control('upb', 1)}{control('dnb', 0)}
Vvi vi 0 {{vdd - 0.2}}
Vvr vr 0 {vr:.4f}
Vsrc vr_src vr 0
Vpump vr_pump vr 0
xbias vdd 0 ibp vlow hold bias
xbands vdd 0 b0 b1 b2 b3 ibp vr_src itrk bands
xvi2i vdd 0 vi ibp vr_src itrk vi2i
xcpp vdd 0 up upb dn dnb itrk t0 t1 t2 vr_pump cp_prop
Cw_itrk itrk 0 {{cwire*wirescale}}
.op
.control
run
let ratio = -i(Vpump) / i(Vsrc)
echo "ratio = $&ratio"
.endc
.end
"""


def note(text):
    print(text, file=sys.stderr, flush=True)


def main():
    env = corner()
    vdd = env["vdd"]
    vis = window_points(vdd)
    table = tuning_table(env, list(range(BANDS)), vis, "tune")
    freqs = table["f_hz"]
    note("tuning table done")

    # the dividers on the ring's own clock, at its slowest and fastest
    n_expected = 2 * (7 + M_CHECK)
    for band, point, tag in ((0, 0, "count_low"), (BANDS - 1, -1, "count_high")):
        counts = tuning_table(env, [band], [vis[point]], tag, fb_periods=2,
                              expected_hz=freqs[band][point],
                              vr_start=[table["vr_v"][band][point]])["fb_counts"][0]
        if len(counts) < 2:
            raise BenchError(f"band {band}: {len(counts)} whole fb periods, not 2 or more")
        wrong = [count for count in counts if count != n_expected]
        if wrong:
            raise BenchError(f"band {band}: fb periods of {wrong} ring cycles, not {n_expected}")
    note("divider counts done")

    for band in range(BANDS):
        out_lo, out_hi = table["out_v"][band]
        if out_hi < 0.9 * vdd or out_lo > 0.1 * vdd:
            raise BenchError(f"band {band}: clk_out swings only {out_lo:.3f} to {out_hi:.3f} V")
    (env["dir"] / "tuning.json").write_text(json.dumps(
        {"corner": env["corner"], "temp": env["temp"], "vdd": vdd, **table}, indent=1))

    low = [f[0] for f in freqs]
    high = [f[-1] for f in freqs]
    overlap = min(
        100 * (high[b] - low[b + 1]) / min(high[b] - low[b], high[b + 1] - low[b + 1])
        for b in range(BANDS - 1))

    # The band search leaves the target within one band step and one count
    # above the kept band's frequency at vlow, so each band must span that.
    at_vlow = [f[1] for f in freqs]
    ratios = []
    for b in range(BANDS - 1):
        step = at_vlow[b + 1] - at_vlow[b]
        if step <= 0:
            raise BenchError(f"band {b + 1} runs no faster than band {b} at vlow")
        ratios.append((high[b] - low[b]) / (step + at_vlow[b + 1] / COUNT_WINDOW))

    # supply: the band holding 7 GHz nearest mid window, vi held there
    middle = (vis[0] + vis[-1]) / 2
    candidates = []
    for band in range(BANDS):
        vi = crossing(vis, freqs[band], F_TOP)
        if vi is not None:
            candidates.append((abs(vi - middle), band, vi))
    if not candidates:
        raise BenchError("no band reaches 7 GHz inside the vi window")
    _, supply_band, supply_vi = min(candidates)
    supply_vr = crossing(table["vr_v"][supply_band], freqs[supply_band], F_TOP)
    moved = []
    for sign, tag in ((-1, "supply_lo"), (1, "supply_hi")):
        shifted_env = shifted(env, sign * SUPPLY_STEP, tag)
        moved.append(tuning_table(shifted_env, [supply_band], [supply_vi], tag,
                                  vr_start=[supply_vr])["f_hz"][0][0])
    supply = (moved[1] - moved[0]) / 1e6 / (2 * SUPPLY_STEP * 1e3)
    note(f"supply sensitivity done (band {supply_band}, vi {supply_vi:.3f} V)")

    # dividers from 0.7 to 1.4 times their rating of 1.3 fmax
    rating = 1.3 * high[-1]
    scales = [0.7 + 0.1 * k for k in range(8)]
    swing = table["p1_high_v"][-1]

    def counts_right(k):
        figures = run(divider_deck(env, rating * scales[k], swing), env["dir"] / f"div{k}")
        if "count" not in figures:
            raise BenchError(f"no divider count at {scales[k]:.1f} times the rating")
        return abs(figures["count"] - n_expected) <= 0.25

    # They count right up to some clock and miss above it, so a bisection over the
    # grid finds the highest scale that passes in three runs.
    passing, failing = -1, len(scales)
    while failing - passing > 1:
        k = (passing + failing) // 2
        if counts_right(k):
            passing = k
        else:
            failing = k
    margin = scales[passing] if passing >= 0 else 0.0
    note("divider check done")

    # proportional pump against the source current, every band at vi high
    vrs = [table["vr_v"][b][-1] for b in range(BANDS)]
    tracking = run_many([(tracking_deck(env, b, vrs[b]), env["dir"] / f"track{b:02d}")
                         for b in range(BANDS)])
    values = []
    for band, figures in enumerate(tracking):
        if "ratio" not in figures or figures["ratio"] <= 0:
            raise BenchError(f"band {band}: no pump to source ratio")
        values.append(figures["ratio"])

    for band in range(BANDS):
        print(f"band{band:02d}_lo_ghz = {low[band] / 1e9:.4f}")
        print(f"band{band:02d}_hi_ghz = {high[band] / 1e9:.4f}")
    print(f"fmin_ghz = {low[0] / 1e9:.4f}")
    print(f"fmax_ghz = {high[-1] / 1e9:.4f}")
    print(f"fmin_margin_pct = {100 * (F_BOTTOM - low[0]) / F_BOTTOM:.2f}")
    print(f"fmax_margin_pct = {100 * (high[-1] - F_TOP) / F_TOP:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"span_ratio = {min(ratios):.3f}")
    print(f"supply_band = {supply_band}")
    print(f"supply_mhz_per_mv = {abs(supply):.3f}")
    print(f"div_margin = {margin:.2f}")
    print(f"ip_tracking_pct = {100 * (max(values) / min(values) - 1):.2f}")


if __name__ == "__main__":
    entry(main)
