#!/usr/bin/env python3
"""Ring bench: tuning range, band overlap, divider count and output swing."""

import sys

from assembly import controls, kit, open_loop, output_load
from spicerun import BenchError, corner, fail, header, run_many

BANDS = 16
M_CHECK = 0  # N = 14: shortest fb period, so two periods fit a short run


def band_deck(env, band, vi, trim=3):
    """One band at one vi: ring frequency, fb period and clk_out swing."""
    vdd = env["vdd"]
    return f"""ring band {band} vi {vi:.3f}
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(band, trim, M_CHECK, 0)}{open_loop(vi)}{output_load()}
.options method=trap
.tran 2p 24n 0 2p
.control
run
meas tran vr_avg avg v(vr) from=4n to=24n
meas tran p_hi max v(p1) from=4n to=24n
meas tran p_lo min v(p1) from=4n to=24n
let mid = (p_hi + p_lo) / 2
meas tran ta when v(p1)=mid rise=4 from=4n
meas tran tb when v(p1)=mid rise=24 from=4n
meas tran fa when v(fb)={vdd / 2} rise=2 from=4n
meas tran fb when v(fb)={vdd / 2} rise=3 from=4n
meas tran out_hi max v(clk_out) from=4n to=24n
meas tran out_lo min v(clk_out) from=4n to=24n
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
    print(f"fmin_ghz = {low[0]:.4f}")
    print(f"fmax_ghz = {high[-1]:.4f}")
    print(f"overlap_pct = {overlap:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
