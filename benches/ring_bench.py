#!/usr/bin/env python3
"""Ring bench: tuning range, band overlap, divider count and output swing."""

import sys

from assembly import control, controls, kit, open_loop, output_load, start
from spicerun import BenchError, corner, entry, header, run_many

BANDS = 16
M_CHECK = 0  # N = 14: shortest fb period, so two periods fit a short run


def band_deck(env, band, vi, trim=3):
    """One band at one vi: ring frequency, fb period and clk_out swing.

    The run covers two fb periods at the lowest frequency the band can have
    at any corner, with 50 steps a cycle at its highest and never more than
    2.5 ps, above which the OSDI model has returned NaN at -40 C.
    """
    vdd = env["vdd"]
    f_low = 0.75e9 * (2.0 + 0.45 * band)
    f_high = 1.3e9 * (2.3 + 0.5 * band)
    n_fb = 2 * (7 + M_CHECK)
    step = min(1 / (50 * f_high), 2.5e-12)
    tstop = 1e-9 + 2.2 * n_fb / f_low
    return f"""ring band {band} vi {vi:.3f}
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(band, trim, M_CHECK, 0)}{open_loop(vi)}{output_load()}
{start()}.options method=trap
.tran {step:.4e} {tstop:.4e} 0 {step:.4e}
.control
run
meas tran vr_avg avg v(vr) from=1n to={tstop:.4e}
meas tran p_hi max v(p1) from=1n to={tstop:.4e}
meas tran p_lo min v(p1) from=1n to={tstop:.4e}
let mid = (p_hi + p_lo) / 2
meas tran ta when v(p1)=mid rise=4 from=1n
meas tran tb when v(p1)=mid rise=24 from=1n
meas tran fa when v(fb)={vdd / 2} rise=1 from=1n
meas tran fb when v(fb)={vdd / 2} rise=2 from=1n
meas tran out_hi max v(clk_out) from=1n to={tstop:.4e}
meas tran out_lo min v(clk_out) from=1n to={tstop:.4e}
let f_ghz = 20 / (tb - ta) / 1e9
let count = (fb - fa) * 20 / (tb - ta)
echo "f_ghz = $&f_ghz"
echo "count = $&count"
echo "vr = $&vr_avg"
echo "swing = $&p_hi"
echo "out_hi = $&out_hi"
echo "out_lo = $&out_lo"
.endc
.end
"""


def divider_deck(env, f, swing):
    """restore, div2 and divm on a ring-like clock at frequency f.

    The clock comes from a pulse through 1 kohm, so its edges are real and
    its swing is the ring's at the top band.
    """
    period = 1 / f
    edge = period / 3
    return f"""dividers at {f / 1e9:.3f} GHz
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(0, 3, M_CHECK, 0)}
Vck ck_src 0 pulse(0 {swing:.4f} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})
Rck ck_src p2 1k
xrs2 vdd 0 p2 r2 restore
xdiv2 vdd 0 r2 q qb div2
xdivm vdd 0 q m0 m1 m2 fb divm
Cw_p2 p2 0 {{cwire}}
Cw_r2 r2 0 {{cwire}}
Cw_q q 0 {{cwire}}
Cw_qb qb 0 {{cwire}}
Cw_fb fb 0 {{cwire + 0.5f}}
{start(ring=False)}.options method=trap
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
xbias vdd 0 ibp vlow bias
xbands vdd 0 b0 b1 b2 b3 ibp vr_src itrk bands
xvi2i vdd 0 vi ibp vr_src itrk vi2i
xcpp vdd 0 up upb dn dnb itrk t0 t1 t2 vr_pump cp_prop
Cw_itrk itrk 0 {{cwire}}
.op
.control
run
let ratio = -i(Vpump) / i(Vsrc)
echo "ratio = $&ratio"
.endc
.end
"""


def main():
    env = corner()
    vdd = env["vdd"]
    window = (0.2, vdd - 0.2)
    jobs = []
    for band in range(BANDS):
        for side, vi in enumerate(window):
            jobs.append((band_deck(env, band, vi), env["dir"] / f"band{band:02d}_{side}"))
    results = run_many(jobs)

    low, high = [], []
    n_expected = 2 * (7 + M_CHECK)
    for index, figures in enumerate(results):
        band, side = divmod(index, 2)
        for key in ("f_ghz", "count", "out_hi", "out_lo", "vr"):
            if key not in figures:
                raise BenchError(f"band {band}: no {key}")
        (low if side == 0 else high).append(figures["f_ghz"])
        if abs(figures["count"] - n_expected) > 0.25:
            raise BenchError(f"band {band} vi side {side}: fb counts "
                             f"{figures['count']:.2f}, not {n_expected}")
        if figures["out_hi"] < 0.9 * vdd or figures["out_lo"] > 0.1 * vdd:
            raise BenchError(f"band {band}: clk_out swings only "
                             f"{figures['out_lo']:.3f} to {figures['out_hi']:.3f} V")
        print(f"band{band:02d}_{'lo' if side == 0 else 'hi'}_ghz = {figures['f_ghz']:.4f}")

    overlap = min(
        100 * (high[b] - low[b + 1]) / min(high[b] - low[b], high[b + 1] - low[b + 1])
        for b in range(BANDS - 1))
    # dividers from 0.7 to 1.4 times their rating of 1.3 fmax
    rating = 1.3 * high[-1] * 1e9
    scales = [0.7 + 0.1 * k for k in range(8)]
    swing = results[-1]["swing"]
    counts = run_many([(divider_deck(env, rating * scale, swing), env["dir"] / f"div{k}")
                       for k, scale in enumerate(scales)])
    margin = 0.0
    for scale, figures in zip(scales, counts):
        if "count" not in figures:
            raise BenchError(f"no divider count at {scale:.1f} times the rating")
        if abs(figures["count"] - n_expected) > 0.25:
            break
        margin = scale

    # proportional pump against the source current, every band at vi high
    vrs = [results[2 * b + 1]["vr"] for b in range(BANDS)]
    ratios = run_many([(tracking_deck(env, b, vrs[b]), env["dir"] / f"track{b:02d}")
                       for b in range(BANDS)])
    values = []
    for band, figures in enumerate(ratios):
        if "ratio" not in figures or figures["ratio"] <= 0:
            raise BenchError(f"band {band}: no pump to source ratio")
        values.append(figures["ratio"])

    print(f"fmin_ghz = {low[0]:.4f}")
    print(f"fmax_ghz = {high[-1]:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"div_margin = {margin:.2f}")
    print(f"ip_tracking_pct = {100 * (max(values) / min(values) - 1):.2f}")


if __name__ == "__main__":
    entry(main)
