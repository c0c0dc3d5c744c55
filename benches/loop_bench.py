#!/usr/bin/env python3
"""Transistor loop bench: preset for 7 GHz, a 100 ps phase step, lock."""

import resource
import subprocess
from pathlib import Path

from assembly import controls, kit, open_loop, output_load, pll_netlist, start
from spicerun import ROOT, BenchError, corner, entry, header, run, run_many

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
.tran 2e-12 8e-9 0 2e-12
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
    """The whole loop on transistors from preset codes and vi.

    With no ref_delay, ref stays idle and a copy of its driver, loaded by a
    spare detector held in reset, gives the driver's delay instead.
    """
    vdd = env["vdd"]
    if ref_delay is None:
        source = ("Vref_src ref_src 0 {vdd}\n"
                  "Vprobe_src probe_src 0 pulse({vdd} 0 1n 15p 15p 2n 4n)\n"
                  "xprobe_drv 0 vdd_bench probe_src probe INVx1_ASAP7_75t_R\n"
                  "Cw_probe probe 0 {cwire}\n"
                  "xprobe_load vdd_bench 0 probe 0 ctl_hi pu pub pd pdb pfd\n")
        probe = (f"meas tran src_fall when v(probe_src)={vdd / 2} fall=1\n"
                 f"meas tran drv_rise when v(probe)={vdd / 2} rise=1\n"
                 "let drv = drv_rise - src_fall\n"
                 'echo "driver_s = $&drv"\n')
    else:
        source = (f"Vref_src ref_src 0 pulse({{vdd}} 0 {ref_delay:.6e} 15p 15p "
                  f"{0.5 / F_REF - 15e-12:.6e} {1 / F_REF:.6e})\n")
        probe = ""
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
.tran 2e-12 {tstop:.6e} 0 2e-12
.control
run
meas tran fb_first when v(fb)={vdd / 2} rise=1
echo "fb_first_s = $&fb_first"
{probe}{save}{final}.endc
.end
"""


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
    if env["corner"] != "tt":
        # The first loop is brought up at tt alone; its runs at ss and ff come
        # with the corners work and stand in signoff/pending until then.
        raise BenchError(f"the transistor loop is not run at {env['corner']} yet")
    band, vi, f = preset(env)
    print(f"preset_band = {band}")
    print(f"preset_vi = {vi:.4f}")
    print(f"preset_ghz = {f / 1e9:.5f}")

    # first fb edge with ref idle, so the first ref edge can lead it by STEP
    first = run(loop_deck(env, band, vi, None, 12e-9, False), env["dir"] / "first")
    if "fb_first_s" not in first:
        raise BenchError("no fb edge in the first 12 ns")
    if "driver_s" not in first:
        raise BenchError("no delay for the ref driver")
    t_fb = first["fb_first_s"]
    if t_fb < 1e-9 + STEP:
        raise BenchError(f"first fb edge at {t_fb * 1e9:.3f} ns, before the ring settles")

    # ref crosses mid-rail at the detector STEP ahead of fb: the source's own
    # edge takes half of its 15 ps fall, and the kit driver adds its delay
    delay = t_fb - STEP - 7.5e-12 - first["driver_s"]
    folder = env["dir"] / "loop"
    deck = loop_deck(env, band, vi, delay, t_fb + SETTLE, True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    tail = run(deck, folder)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime
    print(f"loop_devices = {transistors(deck, env)}")
    print(f"loop_cpu_s_per_ns = {seconds / ((t_fb + SETTLE) * 1e9):.2f}")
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
    entry(main)
