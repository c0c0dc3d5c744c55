#!/usr/bin/env python3
"""Transistor loop bench: preset for 7 GHz, a 100 ps phase step, lock."""

import subprocess

from assembly import controls, kit, open_loop, output_load, pll_netlist, start
from spicerun import ROOT, BenchError, corner, fail, header, run, run_many

F_TARGET = 7.0e9
F_REF = 250e6
M_CODE = 7                 # N = 28
TRIM = 3                   # mid trim, (5 + 3) / 8.5
STEP = 100e-12             # ref leads fb by this much on its first edge
SETTLE = 250e-9            # run after the first ref edge
WINDOW = 20                # reference cycles judged at the end
MEASURE = ROOT / "model" / "build" / "bident-measure"


def open_loop_deck(env, band, vi):
    """Ring frequency of one band at a forced vi, with the loop's own loads."""
    return f"""preset band {band} vi {vi:.4f}
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(band, TRIM, M_CODE, 0)}{open_loop(vi)}{output_load()}
{start()}.options method=trap
.tran 2p 8n 0 2p
.control
run
meas tran p_hi max v(p1) from=3n to=8n
meas tran p_lo min v(p1) from=3n to=8n
let mid = (p_hi + p_lo) / 2
meas tran ta when v(p1)=mid rise=2 from=3n
meas tran tb when v(p1)=mid rise=10 from=3n
let f_ghz = 8 / (tb - ta) / 1e9
echo "f_ghz = $&f_ghz"
.endc
.end
"""


def frequencies(env, points, tag):
    jobs = [(open_loop_deck(env, band, vi), env["dir"] / f"{tag}_{i}")
            for i, (band, vi) in enumerate(points)]
    results = run_many(jobs)
    out = []
    for (band, vi), figures in zip(points, results):
        if "f_ghz" not in figures:
            raise BenchError(f"no frequency for band {band} at vi {vi}")
        out.append(figures["f_ghz"] * 1e9)
    return out


def preset(env):
    """Band whose window holds 7 GHz nearest its middle, then vi by secant."""
    vdd = env["vdd"]
    low, high = 0.2, vdd - 0.2
    middle = (low + high) / 2
    bands = list(range(16))
    mids = frequencies(env, [(b, middle) for b in bands], "mid")
    band = min(bands, key=lambda b: abs(mids[b] - F_TARGET))

    # secant on vi from a bracket inside the window
    vis = [low + (high - low) * k / 7 for k in range(8)]
    sweep = frequencies(env, [(band, v) for v in vis], "sweep")
    pairs = sorted(zip(sweep, vis))
    if not pairs[0][0] <= F_TARGET <= pairs[-1][0]:
        raise BenchError(f"band {band} spans {pairs[0][0]/1e9:.3f} to "
                         f"{pairs[-1][0]/1e9:.3f} GHz, not 7 GHz")
    for (f0, v0), (f1, v1) in zip(pairs, pairs[1:]):
        if f0 <= F_TARGET <= f1:
            vi = v0 + (v1 - v0) * (F_TARGET - f0) / (f1 - f0)
            break
    for attempt in range(2):
        f = frequencies(env, [(band, vi)], f"refine{attempt}")[0]
        if abs(f / F_TARGET - 1) < 5e-4:
            break
        slope = (f1 - f0) / (v1 - v0)
        vi -= (f - F_TARGET) / slope
    return band, vi, f


def loop_deck(env, band, vi, ref_delay, tstop, record):
    """The whole loop on transistors from preset codes and vi."""
    vdd = env["vdd"]
    if ref_delay is None:
        source = "Vref_src ref_src 0 {vdd}\n"
    else:
        source = (f"Vref_src ref_src 0 pulse({{vdd}} 0 {ref_delay:.6e} 15p 15p "
                  f"{0.5 / F_REF - 15e-12:.6e} {1 / F_REF:.6e})\n")
    ref = (source + "xref_drv 0 vdd_bench ref_src ref INVx1_ASAP7_75t_R\n"
           "Cw_ref ref 0 {cwire}\n")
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
Cw_fb fb 0 {{cwire}}
.ic v(xpll.vi)={vi:.5f}
{start("xpll.")}.options method=trap
.tran 2p {tstop:.6e} 0 2p
.control
run
meas tran fb_first when v(fb)={vdd / 2} rise=1
echo "fb_first_s = $&fb_first"
{save}{final}.endc
.end
"""


def measure(env, folder):
    if not MEASURE.is_file():
        raise BenchError(f"{MEASURE} is not built (make model)")
    result = subprocess.run(
        [str(MEASURE), "loop", str(folder / "wave.txt"), "--vdd", str(env["vdd"]),
         "--fref", str(F_REF), "--ref", "v(ref)", "--fb", "v(fb)",
         "--clk", "v(clk_out)", "--supply", "i(vdd)", "--window", str(WINDOW)],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("bident-measure: " + result.stderr.strip())
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return figures


def main():
    env = corner()
    band, vi, f = preset(env)
    print(f"preset_band = {band}")
    print(f"preset_vi = {vi:.4f}")
    print(f"preset_ghz = {f / 1e9:.5f}")

    # first fb edge with ref idle, so the first ref edge can lead it by STEP
    first = run(loop_deck(env, band, vi, None, 12e-9, False), env["dir"] / "first")
    if "fb_first_s" not in first:
        raise BenchError("no fb edge in the first 12 ns")
    t_fb = first["fb_first_s"]
    if t_fb < 1e-9 + STEP:
        raise BenchError(f"first fb edge at {t_fb * 1e9:.3f} ns, before the ring settles")

    folder = env["dir"] / "loop"
    tail = run(loop_deck(env, band, vi, t_fb - STEP, t_fb + SETTLE, True), folder)
    figures = measure(env, folder)
    print(f"step_ps = {figures['step_ps']:.3f}")

    # A lock counts only with vi inside its window and a small static error,
    # because the proportional pump alone can hold fb on frequency.
    vdd = env["vdd"]
    if "vi_end" not in tail:
        raise BenchError("no final vi")
    print(f"vi_end = {tail['vi_end']:.4f}")
    if not 0.2 <= tail["vi_end"] <= vdd - 0.2:
        raise BenchError(f"vi ends at {tail['vi_end']:.3f} V, outside its window")
    if figures["static_offset_ps"] > 15:
        raise BenchError(f"static phase error {figures['static_offset_ps']:.1f} ps")
    if abs(figures["fout_ghz"] / (F_TARGET / 1e9) - 1) > 100e-6:
        raise BenchError(f"output at {figures['fout_ghz']:.6f} GHz, not 7 GHz")
    print(f"fout_ghz = {figures['fout_ghz']:.6f}")
    print(f"wander_ps = {figures['wander_ps']:.3f}")
    print(f"static_offset_ps = {figures['static_offset_ps']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"power_mw = {figures['power_mw']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
