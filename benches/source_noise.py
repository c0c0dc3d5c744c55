"""Noise current into vr from the sources around the ring, and the start of the bias."""

from pathlib import Path

from assembly import control, controls
from spicerun import BenchError, header, run

# .noise points: three a decade from 100 kHz to 100 MHz, then the top of the
# jitter integral
FREQS = [1e5 * 10 ** (k / 3) for k in range(10)] + [1.25e8]

GROUPS = {"xbias": "bias", "xbands": "bands", "xvi2i": "vi2i", "xcpp": "pumps", "xcpi": "pumps"}

START_RAMP = 10e-9
START_STOP = 600e-9
START_TOLERANCE = 1e-3


def bias_line(hold="hold"):
    return f"xbias vdd 0 ibp vlow {hold} bias\n"


def noise_deck(env, band, trim, vi, vr, load_ohm):
    """bias, bands, vi2i and both idle pumps around vr, the ring replaced by its load.

    The ring's small-signal load is a noiseless conductance (a VCCS) behind a
    1 F blocking capacitor, and a 1 MH choke from a source at vr holds the
    operating point. Below 125 MHz the choke and the capacitor leave the load
    alone, so the noise current into the ring is v(load)/load_ohm. The load
    carries no noise of its own, because the ring's noise is a term of its own.

    A points-per-summary of 1 makes ngspice keep each device's share.

    vi is held by an ideal source, so cp_int's noise into vi, which reaches
    vr only through the integral path, is not part of this figure. hold is
    low as in lock. The controls come from ideal levels through their wire
    resistors, whose noise lands in "other".
    """
    decade = FREQS[:-1]
    return f"""source noise into vr, band {band} trim {trim}
{header(env)}
Vdd vdd 0 {{vdd}}
{controls(band, trim, 0, 0, ideal=True)}{control('up', 0)}{control('dn', 0)}{control('upb', 1)}{control('dnb', 1)}
Vvi vi 0 dc {vi:.5f} ac 1
{bias_line()}xbands vdd 0 b0 b1 b2 b3 ibp vr itrk bands
xvi2i vdd 0 vi ibp vr itrk vi2i
xcpp vdd 0 up upb dn dnb itrk t0 t1 t2 vr cp_prop
xcpi vdd 0 up upb dn dnb hold vlow itrk t0 t1 t2 vi cp_int
Lhold vr vr_dc 1meg
Vvr_dc vr_dc 0 dc {vr:.5f}
Cblock vr load 1
Gload load 0 load 0 {1 / load_ohm:.6e}
Cw_ibp ibp 0 {{cwire*wirescale}}
Cw_vlow vlow 0 {{cwire*wirescale}}
Cw_itrk itrk 0 {{cwire*wirescale}}
Cw_vr vr 0 {{cwire*wirescale}}
.options sparse
.control
set filetype=ascii
op
let ibp_v = v(ibp)
let src_a = i(vvr_dc)
echo "ibp_v = $&ibp_v"
echo "source_a = $&src_a"
noise v(load) vvi dec 3 {decade[0]:.6e} {decade[-1]:.6e} 1
setplot noise1
write noise_low.raw
noise v(load) vvi lin 2 {decade[-1]:.6e} {FREQS[-1]:.6e} 1
setplot noise3
write noise_high.raw
.endc
.end
"""


def read_raw(path):
    """Names and columns of an ngspice ASCII raw file, first of each name kept."""
    try:
        lines = Path(path).read_text().splitlines()
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ASCII raw file ({error})") from None
    if len(words) != points * (count + 1):
        raise BenchError(f"{path}: {len(words)} values, not {points * (count + 1)}")
    columns = {}
    for k, name in enumerate(names):
        values = [float(words[p * (count + 1) + 1 + k]) for p in range(points)]
        columns.setdefault(name, values)
    return columns


def device_totals(columns):
    """Each device's own output noise (V/rtHz) by device name.

    ngspice writes a device's total as onoise_NAME and its generators as
    onoise_NAME_KIND, so a total is a name that others extend.
    """
    names = [n for n in columns if n.startswith("onoise_") and n != "onoise_spectrum"]
    ordered = sorted(names)
    totals = {}
    for k, name in enumerate(ordered):
        if k + 1 < len(ordered) and ordered[k + 1].startswith(name + "_"):
            totals[name[len("onoise_"):]] = columns[name]
    return totals


def group_of(device):
    """bias, bands, vi2i, pumps or other, from the device's top instance."""
    parts = device.split(".")
    return GROUPS.get(parts[1], "other") if len(parts) > 2 else "other"


def vr_noise(env, band, trim, vi, vr, load_ohm, folder):
    """Noise current density into vr (A^2/Hz) at FREQS, total and by part.

    The model cards carry no noise parameters, so BSIM-CMG's defaults apply.
    """
    folder = Path(folder)
    figures = run(noise_deck(env, band, trim, vi, vr, load_ohm), folder)
    if "ibp_v" not in figures:
        raise BenchError(f"{folder}: no operating point")
    freq, total, parts = [], [], {}
    for name in ("noise_low.raw", "noise_high.raw"):
        columns = read_raw(folder / name)
        if "frequency" not in columns or "onoise_spectrum" not in columns:
            raise BenchError(f"{folder / name}: no noise spectrum")
        keep = [k for k, f in enumerate(columns["frequency"]) if not freq or f > freq[-1] * 1.001]
        freq += [columns["frequency"][k] for k in keep]
        total += [columns["onoise_spectrum"][k] ** 2 / load_ohm ** 2 for k in keep]
        sums = {}
        for device, values in device_totals(columns).items():
            group = sums.setdefault(group_of(device), [0.0] * len(keep))
            for j, k in enumerate(keep):
                group[j] += values[k] ** 2 / load_ohm ** 2
        for group in set(parts) | set(sums):
            parts.setdefault(group, []).extend(sums.get(group, [0.0] * len(keep)))
    if len(freq) != len(FREQS) or any(abs(f / g - 1) > 1e-6 for f, g in zip(freq, FREQS)):
        raise BenchError(f"{folder}: noise at {freq}, not at {FREQS}")
    for group in ("bias", "bands", "vi2i", "pumps"):
        if group not in parts:
            raise BenchError(f"{folder}: no noise from {group}")
    summed = [sum(values[k] for values in parts.values()) for k in range(len(freq))]
    if any(abs(s / t - 1) > 1e-3 for s, t in zip(summed, total)):
        raise BenchError(f"{folder}: the parts do not add up to the total")
    return {"freq_hz": freq, "vr_a2": total, "parts": parts,
            "ibp_v": figures["ibp_v"], "source_a": figures.get("source_a")}


def start_deck(env, vr):
    """The bias and its legs from a supply ramp, with hold high (the logic's state at start)."""
    return f"""bias start
{header(env)}
Vdd vdd 0 pwl(0 0 {START_RAMP:.4e} {{vdd}})
Vvr vr 0 dc {vr:.4f}
{bias_line("vdd")}xbands vdd 0 0 0 0 vdd ibp vr itrk bands
xvi2i vdd 0 vlow ibp vr itrk vi2i
Vitrk itrk 0 dc {vr:.4f}
Cw_ibp ibp 0 {{cwire*wirescale}}
Cw_vlow vlow 0 {{cwire*wirescale}}
.options method=trap
.tran 0.1n {START_STOP:.4e} 0 0.1n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata start.txt v(vdd) v(ibp)
.endc
.end
"""


def bias_start(env, folder):
    """Seconds from the start of a 10 ns supply ramp until vdd - v(ibp), the legs'
    gate drive, stays within 0.1 % of its final value.

    hold follows the supply, as the logic holds it high through start, and
    the legs of band 8 and vi2i load ibp. The final value is the run's last
    point, which must itself have settled over the last 100 ns.
    """
    folder = Path(folder)
    run(start_deck(env, env["vdd"] / 2), folder)
    try:
        rows = [[float(x) for x in line.split()]
                for line in (folder / "start.txt").read_text().splitlines()[1:] if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"{folder}: {error}") from None
    if not rows or rows[-1][0] < START_STOP * 0.999:
        raise BenchError(f"{folder}: the start transient did not run through")
    drive = [(row[0], row[1] - row[2]) for row in rows]
    final = drive[-1][1]
    if final <= 0:
        raise BenchError(f"{folder}: ibp ends at or above the supply")
    late = [v for t, v in drive if t >= START_STOP - 100e-9]
    if max(late) - min(late) > 0.1 * START_TOLERANCE * final:
        raise BenchError(f"{folder}: ibp still moves over the last 100 ns")
    outside = [k for k, (t, v) in enumerate(drive) if abs(v - final) > START_TOLERANCE * final]
    if not outside:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(drive):
        raise BenchError(f"{folder}: ibp never settles")
    (t0, v0), (t1, v1) = drive[k], drive[k + 1]
    edge = final + START_TOLERANCE * final * (1 if v0 > final else -1)
    return t0 + (t1 - t0) * (v0 - edge) / (v0 - v1)
