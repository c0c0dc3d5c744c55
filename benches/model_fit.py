"""Loop model parameters from block runs at the bench's own corner."""

import math
import re
import sys
from pathlib import Path

import numpy

from assembly import DRIVER, LOAD, control, controls, divider_chain, inverter, kit
from spicerun import ROOT, BenchError, header, run_many
from tuning import read_wave, tuning_table
from viwin_bench import nominal_thresholds

BANDS = 16
TRIMS = 8
FREF = 250e6
K_COPY = 5e-3          # vi and vr perturbation of the DC runs, V
TRACK_STEPS = 4        # sweep steps from one tracking point to the next
EDGE = "15p"
# Net charge at coincident edges: reference cycles before the first read
# window, cycles in each window, the largest time step, and how far apart the
# two windows' charge per cycle may be (1 aC is 0.25 nA, under 0.1 ps of
# static error). The step is held fine only where the detector and the pumps
# switch (NET_PACERS). Between the edges it grows to NET_STEP.
NET_WAIT = 20
NET_WINDOW = 5
NET_STEP = "20p"
NET_SETTLED = 1e-18
PROP_SETTLED = 5e-18
NET_NAMES = ["int_a", "int_b", "prop_a", "prop_b"]
# A point whose two windows disagree runs again once, with this longer wait.
NET_RETRY_WAIT = 3 * NET_WAIT
# Step pacers of the net charge runs: start and end after the source edge,
# sine period, and the edge they follow (0 falling, 0.5 rising). They are the
# pfdcp bench's pacers at 0.35 of its periods. With uniform steps the
# integral pump's charge at ff (80 uA, trim 3) read -30.8 aC a cycle at 1 ps
# and -31.7 aC at 0.5 ps, and the proportional pump's -37 and -55 aC. These
# pacers read -32.0 and -55.4 aC, cycle by cycle within 1.5 aC of the 0.5 ps
# run, at a seventh of its CPU time a cycle. After the operating point the
# proportional pump at band 0 rings for some 8 cycles at ff (24 uA, 690 to
# 890 aC), and at tt (19 uA) its windows from cycle 10 on still differed by
# 2.4 %, which sets NET_WAIT. The integral pump settles within 2 cycles.
NET_PACERS = ((15e-12, 45e-12, 4.2e-12, 0.0), (40e-12, 170e-12, 3.5e-12, 0.0),
              (15e-12, 120e-12, 5.25e-12, 0.5))
NET_FIRST_EDGE = 1e-9


def vi_grid(vdd):
    """Seven points: the window's ends, three inside, and one beyond each end.

    The points outside the window keep the table honest while vi travels past
    it during acquisition.
    """
    low, high = 0.2, vdd - 0.2
    inside = [low + (high - low) * k / 4 for k in range(5)]
    return [low - 0.08] + inside + [high + 0.08]


def capacitor(name, text=None):
    """Value of a capacitor of pll.sp, written as {Np*cscale}, in farads at cscale 1."""
    if text is None:
        text = (ROOT / "circuits" / "pll.sp").read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([pfn])\*cscale\}}", text, re.M)
    if not match:
        raise BenchError(f"no {name} of the form {{Np*cscale}} in circuits/pll.sp")
    unit = {"p": 1e-12, "f": 1e-15, "n": 1e-9}[match.group(2)]
    return float(match.group(1)) * unit


# Parameter files

def interpolate(xs, ys, x, extend=False):
    """Piecewise linear, and past the ends along the end segments when extend is set."""
    pairs = sorted(zip(xs, ys))
    if extend:
        x_in = min(max(x, pairs[0][0]), pairs[-1][0])
    else:
        x_in = x
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x_in <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise BenchError(f"{x:.4g} lies outside {pairs[0][0]:.4g} to {pairs[-1][0]:.4g}")


def read_params(path):
    """Tables of the model's parameter file: name -> list of numbers."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, rest = line.partition("=")
        if not equals:
            raise BenchError(f"{path}: line not understood: {line}")
        values[name.strip()] = [float(word) for word in rest.split()]
    return values


# Decks

def tracking_deck(env, band, vis, vrs):
    """Source and tracking currents of one band at each table point, DC.

    vr is held at the ring's mean vr of that point, and each point is solved
    again with vi 5 mV higher for the transconductance of the sources.

    One DC sweep walks vi and vr through the points, TRACK_STEPS steps from
    each to the next, so each point starts from the last solution. A fresh
    operating point at each needed gmin stepping every time and cost ten
    times as much. At the default reltol the sweep's gvi at ff read 8 % off
    that of the fresh points at one point of bands 0 to 5, and at 1e-5 the
    two agree to the printed digits. At 1e-5 the sweep's first point at tt
    found no operating point on the drain node of the kit inverter that
    drives the high controls, so the static controls come from two sources,
    as in pump_deck.
    """
    points = [(vi + dvi, vr) for vi, vr in zip(vis, vrs) for dvi in (0.0, K_COPY)]
    vi_pairs = ", ".join(f"{n}, {vi:.5f}" for n, (vi, _) in enumerate(points))
    vr_pairs = ", ".join(f"{n}, {vr:.5f}" for n, (_, vr) in enumerate(points))
    lines = []
    for k in range(len(vis)):
        for j in (0, 1):
            index = (2 * k + j) * TRACK_STEPS
            for name, source in (("isrc", "vsrc"), ("itrk", "vtrk")):
                lines.append(f"let {name}_{k}_{j} = i({source})[{index}]\n"
                             f'echo "{name}_{k}_{j} = $&{name}_{k}_{j}"\n')
    return f"""tracking band {band}
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(band, 3, 0, 0, ideal=True)}{control('up', 0)}{control('dn', 0)}{control('upb', 1)}{control('dnb', 1)}
Vstep step 0 0
Bvi vi 0 V = pwl(V(step), {vi_pairs})
Bvr vr 0 V = pwl(V(step), {vr_pairs})
Vsrc vr_src vr 0
Vtrk itrk itrk_pump 0
xbias vdd 0 ibp vlow hold bias
xbands vdd 0 b0 b1 b2 b3 ibp vr_src itrk bands
xvi2i vdd 0 vi ibp vr_src itrk vi2i
xcpp vdd 0 up upb dn dnb itrk_pump t0 t1 t2 vr cp_prop
xcpi vdd 0 up upb dn dnb hold vlow itrk_pump t0 t1 t2 vi cp_int
Cw_ibp ibp 0 {{cwire*wirescale}}
Cw_vlow vlow 0 {{cwire*wirescale}}
Cw_itrk itrk 0 {{cwire*wirescale}}
Cw_itrk_pump itrk_pump 0 {{cwire*wirescale}}
.options reltol=1e-5
.control
dc vstep 0 {len(points) - 1} {1 / TRACK_STEPS}
{''.join(lines)}.endc
.end
"""


def pulses():
    """A 200 ps up at 0.3 ns and a 200 ps dn at 0.8 ns, each from its own kit driver."""
    return (f"Vua ua 0 pwl(0 0 0.3n 0 0.315n {{vdd}} 0.5n {{vdd}} 0.515n 0)\n"
            f"Vuab uab 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.315n 0 0.5n 0 0.515n {{vdd}})\n"
            f"Vda da 0 pwl(0 0 0.8n 0 0.815n {{vdd}} 1n {{vdd}} 1.015n 0)\n"
            f"Vdab dab 0 pwl(0 {{vdd}} 0.8n {{vdd}} 0.815n 0 1n 0 1.015n {{vdd}})\n"
            + inverter("xupb", LOAD, "vdd", "ua", "upb")
            + inverter("xup", LOAD, "vdd", "uab", "up")
            + inverter("xdnb", LOAD, "vdd", "da", "dnb")
            + inverter("xdn", LOAD, "vdd", "dab", "dn")
            + "".join(f"Cw_{n} {n} 0 {{cwire*wirescale}}\n" for n in ("up", "upb", "dn", "dnb")))


def pump_block(itrk, vi, vr):
    return f"""Itrk vdd itrk dc {itrk:.4e}
Vvr vr 0 dc {vr:.4f}
Vvi vi 0 dc {vi:.4f}
xbias vdd 0 ibp vlow hold bias
xprop vdd 0 up upb dn dnb itrk t0 t1 t2 vr cp_prop
xint vdd 0 up upb dn dnb hold vlow itrk t0 t1 t2 vi cp_int
Cw_itrk itrk 0 {{cwire*wirescale}}
Cw_ibp ibp 0 {{cwire*wirescale}}
Cw_vlow vlow 0 {{cwire*wirescale}}
"""


PUMP_MEASURES = """tran 1p 1.1n 0 1p
let tlast = time[length(time)-1]
if tlast < 1.09n
  echo "error: pump run stopped at $&tlast"
end
meas tran pidle avg i(vvr) from=0.1n to=0.28n
meas tran pup avg i(vvr) from=0.38n to=0.48n
meas tran pdn avg i(vvr) from=0.88n to=0.98n
meas tran iidle avg i(vvi) from=0.1n to=0.28n
meas tran iup avg i(vvi) from=0.38n to=0.48n
meas tran idn avg i(vvi) from=0.88n to=0.98n
let ip = ((pup - pidle) + (pidle - pdn)) / 2
let ii_up = abs(iup - iidle)
let ii_dn = abs(idn - iidle)
let ii = (ii_up + ii_dn) / 2
"""


def pump_deck(env, trim, itrks, vi, vr):
    """Both pumps at one trim over the itrk points, by 200 ps up and dn pulses.

    itrk comes from a bench current source standing for the copies of bands
    and vi2i, as in the pump testbench. At ff and -40 C the deck at trim 2
    found no operating point (gmin and source stepping both failed) with both
    pumps on itrk, while either pump alone found one; a 100 Tohm shunt on
    every node (7 fA at the supply) let it converge. With doubled wire loads
    the deck at trim 5 failed the same way with the shunt, and in a clean-
    clone run the deck at trim 4 with the shunt and a nodeset, each time on
    the drain node of the kit inverter that drives the high controls. The
    controls here are static levels, so they come from two sources.
    """
    body = []
    for k, itrk in enumerate(itrks):
        body.append(f"alter itrk dc={itrk:.4e}\n" + PUMP_MEASURES +
                    f'echo "ip_{k} = $&ip"\necho "ii_{k} = $&ii"\n')
    return f"""pumps trim {trim}
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(0, trim, 0, 0, ideal=True)}{pulses()}{pump_block(itrks[0], vi, vr)}.options method=trap
.options rshunt=1e14
.control
{''.join(body)}.endc
.end
"""


def compliance_deck(env, itrk, vis, vr):
    """Integral pump current at trim 3 as vi nears each rail.

    Its controls come from two sources, as in pump_deck, whose runs of the
    same blocks at ff and -40 C lost their operating point at the kit driver.
    """
    body = []
    for k, vi in enumerate(vis):
        body.append(f"alter vvi dc={vi:.4f}\n" + PUMP_MEASURES +
                    f'echo "up_{k} = $&ii_up"\necho "dn_{k} = $&ii_dn"\n')
    return f"""pump compliance
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(0, 3, 0, 0, ideal=True)}{pulses()}{pump_block(itrk, vis[0], vr)}.options method=trap
.control
{''.join(body)}.endc
.end
"""


def hold_deck(env, itrk, ci):
    """vi on CI released from the top of the window with hold high.

    vlow comes from an operating point of its own (vlow_deck), because the
    current that the clamp draws from CI lifts vlow during the release.
    cp_prop's sink diode is the only DC path of itrk, so the proportional pump
    sits on it as in the loop. Without it the ideal itrk charged cp_int's mirror
    gate far past the rail.
    """
    top = env["vdd"] - 0.2
    reads = "".join(f"meas tran v{k} find v(vi) at={t}n\n" for k, t in enumerate((1, 3, 10, 30)))
    echoes = "".join(f'echo "vi_{k} = $&v{k}"\n' for k in range(4))
    return f"""hold release
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(0, 3, 0, 1)}{control('up', 0)}{control('dn', 0)}{control('upb', 1)}{control('dnb', 1)}
Itrk vdd itrk dc {itrk:.4e}
Vvr vr 0 dc {{vdd/2}}
xbias vdd 0 ibp vlow hold bias
xint vdd 0 up upb dn dnb hold vlow itrk t0 t1 t2 vi cp_int
xprop vdd 0 up upb dn dnb itrk t0 t1 t2 vr cp_prop
CI vi 0 {ci:.4e}
Cw_vi vi 0 {{cwire*wirescale}}
Cw_itrk itrk 0 {{cwire*wirescale}}
Cw_ibp ibp 0 {{cwire*wirescale}}
Cw_vlow vlow 0 {{cwire*wirescale}}
.ic v(vi)={top:.4f}
.options method=trap
.control
tran 5p 30n 0 5p uic
{reads}{echoes}
echo "vi_start = {top:.4f}"
.endc
.end
"""


def vlow_deck(env):
    """vlow at the operating point of the bias block alone.

    With cp_int on hold and an ideal itrk the whole hold deck found no
    operating point at tt, while the bias block alone solves at once.
    """
    return f"""vlow
{header(env)}
Vdd vdd 0 {{vdd}}
xbias vdd 0 ibp vlow 0 bias
Cw_ibp ibp 0 {{cwire*wirescale}}
Cw_vlow vlow 0 {{cwire*wirescale}}
.control
op
let vlow_op = v(vlow)
echo "vlow = $&vlow_op"
.endc
.end
"""


def idle_detector(env):
    """.ic line that arms both detector arms with no edge pending.

    The detector's latches have two stable states in DC. Without this the
    operating point at ff and -40 C found no solution (NaN from the first
    node on) with either pump.
    """
    return ".ic " + idle_nodes(env, "xpfd") + "\n"


def idle_nodes(env, instance):
    """Initial values that arm both arms of the detector instance, for an .ic line."""
    text = Path(env["netlist"]).read_text()
    body = text[text.find(".subckt pfd "):]
    body = body[:body.find(".ends")]
    nodes = {"uarm": "{vdd}", "useen": "0", "darm": "{vdd}", "dseen": "0"}
    for node in nodes:
        if not re.search(rf"\s{node}\s", body):
            raise BenchError(f"no node {node} in the detector for its idle state")
    return " ".join(f"v({instance}.{node})={value}" for node, value in nodes.items())


def net_pacers(cycles, first=NET_FIRST_EDGE):
    """Sines on capacitors of their own, gated on after each source edge, that load nothing.

    first is the time of the first falling source edge. A sine's charge error
    holds the step near a seventh of its period while it runs.
    """
    period = 1 / FREF
    text = ""
    for n, (begin, end, sine, phase) in enumerate(NET_PACERS):
        points = [(0.0, 0)]
        for k in range(cycles + 1):
            base = first + (k + phase) * period
            points += [(base + begin, 0), (base + begin + 5e-12, 1), (base + end - 5e-12, 1),
                       (base + end, 0)]
        pairs = ", ".join(f"{t:.7e}, {v}" for t, v in points)
        text += (f"Bpace{n} pace{n} 0 V = sin(6.283185307*time/{sine:.4e}) * pwl(time, {pairs})\n"
                 f"Cpace{n} pace{n} 0 1p\n")
    return text


def net_charge_deck(env, itrk, vi, vr, trim, wait=NET_WAIT):
    """Both pumps at one trim behind the detector with coincident ref and fb, vi and vr held.

    The charge into vi and vr is read from wave.txt (net_readings) over two
    windows of NET_WINDOW reference cycles each, the first from cycle wait
    on, so the caller can see whether the pumps had settled. Window edges
    fall 1 ns before a rising edge. The detector's up and dn widths come from
    the last cycle.
    """
    half = env["vdd"] / 2
    period = 1 / FREF
    cycles = wait + 2 * NET_WINDOW
    bounds = [(wait + k * NET_WINDOW) * period for k in range(3)]
    end = bounds[-1]
    last = end - period + 0.5e-9
    marks = " ".join(f"{t:.7e} {k % 2}" for k, t in enumerate(bounds))
    return f"""net charge at coincident edges
{header(env)}{kit()}
Vdd vdd 0 {{vdd}}
{controls(0, trim, 0, 0)}
Vref_src ref_src 0 pulse({{vdd}} 0 1n {EDGE} {EDGE} 1.985n 4n)
Vfb_src fb_src 0 pulse({{vdd}} 0 1n {EDGE} {EDGE} 1.985n 4n)
{inverter("xref", DRIVER, "vdd", "ref_src", "ref")}{inverter("xfb", DRIVER, "vdd", "fb_src", "fb")}Cw_ref ref 0 {{cwire*wirescale}}
Cw_fb fb 0 {{cwire*wirescale}}
xpfd vdd 0 ref fb hold up upb dn dnb pfd
Cw_up up 0 {{cwire*wirescale}}
Cw_upb upb 0 {{cwire*wirescale}}
Cw_dn dn 0 {{cwire*wirescale}}
Cw_dnb dnb 0 {{cwire*wirescale}}
{pump_block(itrk, vi, vr)}{idle_detector(env)}* window edges as time points
Vmark mark 0 pwl(0 0 {marks})
Rmark mark 0 1meg
{net_pacers(cycles)}.options method=trap
* The net is a small part of each pump's pulse charge and far below the default
* chgtol of 10 fC, so the step control is told to resolve it. A tighter reltol
* lost the operating point at 30 uA of itrk.
.options chgtol=1e-18
.tran {NET_STEP} {end + 0.1e-9:.4e} 0 {NET_STEP}
.control
run
let tlast = time[length(time)-1]
if tlast < {end:.4e}
  echo "error: net charge run stopped at $&tlast"
end
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vvi) i(vvr)
meas tran up_width trig v(up) val={half:.4f} rise=1 td={last:.4e} targ v(up) val={half:.4f} fall=1 td={last:.4e}
meas tran dn_width trig v(dn) val={half:.4f} rise=1 td={last:.4e} targ v(dn) val={half:.4f} fall=1 td={last:.4e}
echo "up_width = $&up_width"
echo "dn_width = $&dn_width"
.endc
.end
"""


def window_charge(time, current, begin, end):
    """Trapezoid integral from begin to end, both time points of the run.

    Trap leaves the current of a source on a capacitive node ringing from
    step to step, and the ringing nets to nothing only over whole steps.
    ngspice's integ measure read the windows of one 1 ps run 1.1 and 1.6 aC
    a cycle away from this sum.
    """
    first, last = (int(numpy.argmin(abs(time - at))) for at in (begin, end))
    for index, at in ((first, begin), (last, end)):
        if abs(time[index] - at) > 1e-15:
            raise BenchError(f"no time point at the window edge {at:.4e} s")
    t, i = time[first:last + 1], current[first:last + 1]
    return float(numpy.sum(numpy.diff(t) * (i[1:] + i[:-1]) / 2))


def net_readings(figures, folder, wait):
    """The figures of a net_charge_deck run with its window charges added."""
    path = Path(folder) / "wave.txt"
    if not path.is_file():
        raise BenchError(f"{folder}: no wave.txt from the net charge run")
    wave = read_wave(path)
    for name in ("time", "i(vvi)", "i(vvr)"):
        if name not in wave:
            raise BenchError(f"{folder}: no {name} in the net charge wave")
    time = numpy.array(wave["time"])
    period = 1 / FREF
    bounds = [(wait + k * NET_WINDOW) * period for k in range(3)]
    figures = dict(figures)
    for name, source in (("int", "i(vvi)"), ("prop", "i(vvr)")):
        current = numpy.array(wave[source])
        for label, begin, end in (("a", bounds[0], bounds[1]), ("b", bounds[1], bounds[2])):
            figures[f"{name}_{label}"] = window_charge(time, current, begin, end)
    return figures


def divider_deck(env, swing):
    """Delay from a ring-like clock on p2 to fb, at 2 GHz so it stays under a period."""
    f = 2e9
    period = 1 / f
    half_swing = swing / 2
    half = env["vdd"] / 2
    return f"""divider delay
{header(env)}{kit()}
{divider_chain(swing, period)}
.options method=trap
.tran 2p 14n 0 2p
.control
run
meas tran fb_edge when v(fb)={half:.4f} rise=2 from=4n
let look = fb_edge - {period:.4e}
meas tran clock_edge when v(p2)={half_swing:.4f} rise=1 from=$&look
let delay = fb_edge - clock_edge
echo "fb_edge = $&fb_edge"
echo "delay = $&delay"
.endc
.end
"""


# Fit

def need(figures, names, what):
    for name in names:
        if name not in figures:
            raise BenchError(f"{what}: no {name} in the run")


def derivative(xs, ys):
    """Slope at every point, second order at the ends too.

    A one-sided chord at the ends of the grid, against the sources' local
    transconductance, put KI there 1.8 times its value inside the window.
    """
    return numpy.gradient(numpy.array(ys), numpy.array(xs), edge_order=2).tolist()


def half_point(points, currents, middle):
    """vi at which the pump current falls to half of middle, walking toward a rail.

    When it never does, the last point tried stands as the rail.
    """
    previous_v, previous_i = None, middle
    for v, i in zip(points, currents):
        if i < 0.5 * middle:
            if previous_v is None:
                return v
            return previous_v + (v - previous_v) * (previous_i - 0.5 * middle) / (previous_i - i)
        previous_v, previous_i = v, i
    return points[-1]


def net_settled(figures):
    """Whether both pumps' charge a cycle agrees over the two windows of a net charge run.

    The limit is each pump's floor or 1 % of the later window, whichever is
    larger. The proportional pump moves some 40 fC a pulse, and its windows
    scatter by about 1 aC from step to step even when settled (tt, vi 0.2 V:
    -94.7 and -95.9 aC), so its floor is PROP_SETTLED.
    """
    for name, floor in (("int", NET_SETTLED), ("prop", PROP_SETTLED)):
        early = figures[f"{name}_a"] / NET_WINDOW
        late = figures[f"{name}_b"] / NET_WINDOW
        if abs(late - early) > max(floor, 0.01 * abs(late)):
            return False
    return True


def net_charges(runs, vis, collapse=True):
    """Net charge per cycle into vi at each point and into vr, from net_charge_deck runs.

    The later window counts, and a run that net_settled refuses stops the fit,
    because the replica amplifier was still moving. The integral pump's charge
    keeps one value for each point only when they differ by more than
    NET_SETTLED, or when collapse is off.
    """
    integral, proportional = [], []
    for vi, figures in zip(vis, runs):
        need(figures, NET_NAMES, f"net charge at vi {vi:.3f}")
        if not net_settled(figures):
            readings = ", ".join(f"{name} {figures[name] / NET_WINDOW * 1e18:.2f}"
                                 for name in NET_NAMES)
            raise BenchError(f"net charge at vi {vi:.3f} not settled after the wait "
                             f"(aC a cycle: {readings})")
        integral.append(figures["int_b"] / NET_WINDOW)
        proportional.append(figures["prop_b"] / NET_WINDOW)
    if collapse and max(integral) - min(integral) <= NET_SETTLED:
        points, integral = [vis[len(vis) // 2]], [sum(integral) / len(integral)]
    else:
        points = list(vis)
    return points, integral, sum(proportional) / len(proportional)


def ring_table(env, folder, workers, bands):
    """The fit's tuning table: the bands over the model's vi grid."""
    return tuning_table(dict(env, dir=Path(folder)), list(bands), vi_grid(env["vdd"]),
                        "tuning", workers)


def fit(env, folder, workers, bands=None, table=None, net_wait=NET_WAIT, net_vis=None):
    """Run the block decks in folder and write the model's parameter file there.

    bands narrows the ring's rows to those bands; the model then refuses to
    run in any other. A table from ring_table over the same bands may be
    handed in when the caller needed it first. net_wait is the number of
    reference cycles that the net charge runs wait before they read, and
    net_vis their vi points (by default the vi where each band runs its
    channel). The net charge runs at the two bands nearest the lowest and
    the highest channel, each at its operating trim and at the itrk and vr
    that the band makes at those points, and the model interpolates between
    them on the band's itrk.
    """
    bands = list(range(BANDS)) if bands is None else list(bands)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    vis = vi_grid(vdd)
    cvr = capacitor("Cvr") * env["cscale"] + env["cwire"]
    ci = capacitor("CI") * env["cscale"] + env["cwire"]

    # ring over band and vi
    if table is None:
        table = ring_table(env, folder, workers, bands)
    if table["vi"] != vis or len(table["f_hz"]) != len(bands):
        raise BenchError("the tuning table handed to the fit does not match its bands and grid")
    freq, vrs = table["f_hz"], table["vr_v"]
    for row, band in enumerate(bands):
        if any(b <= a for a, b in zip(freq[row], freq[row][1:])):
            raise BenchError(f"band {band}: frequency does not rise with vi: {freq[row]}")

    # sources, pumps, hold, detector and dividers, the pumps at the ring's typical vr
    middle = (0.2 + vdd - 0.2) / 2
    pump_vr = float(numpy.median([v for row in vrs for v in row[1:-1]]))
    itrk_guess = [30e-6, 80e-6, 160e-6]
    rails = [0.03, 0.06, 0.1, 0.15, vdd - 0.15, vdd - 0.1, vdd - 0.06, vdd - 0.03]
    tracking_jobs = [(tracking_deck(env, band, vis, vrs[row]), folder / f"tracking_b{band:02d}")
                     for row, band in enumerate(bands)]

    # loop_bench imports this module, so its trim look-up is imported here.
    from loop_bench import operating_trim

    # The net charge runs at the bands that run nearest the lowest and the
    # highest channel at mid window, each at the vi where it runs the channel
    # and at its itrk and vr there, so those two tracking rows run first.
    # Bands 0 and 15 at mid window in their place read -67 and -8 aC at ff,
    # which put band 1 within 0.4 aC of its own run at 3.5 GHz, but +3.5 and
    # -12.0 aC at ss, where band 2 at 3.5 GHz reads -27.8 aC (cp_int before
    # the cancellation of its fixed charge). The charge follows vr as much as
    # itrk (band 15 at ss: -12.0 aC at its vr of 0.308 V, +17.4 aC at 0.259 V).
    centre = min(range(len(vis)), key=lambda k: abs(vis[k] - middle))
    channels = (2 * 7 * FREF, 2 * 14 * FREF)
    ends = {min(range(len(bands)), key=lambda row: abs(freq[row][centre] - target)): target
            for target in channels}
    tracking = dict(zip(ends, run_many([tracking_jobs[row] for row in ends], workers)))
    net_points = []
    for row in sorted(ends, key=lambda row: bands[row]):
        band = bands[row]
        need(tracking[row], [f"itrk_{k}_0" for k in range(len(vis))], f"tracking band {band}")
        itrk_row = [tracking[row][f"itrk_{k}_0"] for k in range(len(vis))]
        points = [interpolate(freq[row], vis, ends[row])] if net_vis is None else list(net_vis)
        net_points.append({"band": band, "trim": operating_trim(band), "vi": points,
                           "itrk": [interpolate(vis, itrk_row, vi) for vi in points],
                           "vr": [interpolate(vis, vrs[row], vi) for vi in points]})
    columns = len(net_points[0]["vi"])

    # The net charge runs are the longest, so they start first.
    net_jobs = [(net_charge_deck(env, point["itrk"][k], vi, point["vr"][k], point["trim"],
                                 net_wait), folder / f"net_b{point['band']:02d}_{k}")
                for point in net_points for k, vi in enumerate(point["vi"])]
    rest = [row for row in range(len(bands)) if row not in tracking]
    jobs = net_jobs + [tracking_jobs[row] for row in rest]
    jobs += [(pump_deck(env, t, itrk_guess, middle, pump_vr), folder / f"pump_t{t}")
             for t in range(TRIMS)]
    jobs.append((compliance_deck(env, itrk_guess[1], [middle] + rails, pump_vr),
                 folder / "compliance"))
    jobs.append((hold_deck(env, itrk_guess[1], ci), folder / "hold"))
    jobs.append((vlow_deck(env), folder / "vlow"))
    nearest = min(range(len(bands)), key=lambda row: abs(bands[row] - 9))
    swing = sum(vrs[nearest]) / len(vrs[nearest])
    jobs.append((divider_deck(env, swing), folder / "divider"))
    results = run_many(jobs, workers)
    net_runs = [net_readings(figures, job_folder, net_wait)
                for figures, (_, job_folder) in zip(results, net_jobs)]
    results = results[len(net_jobs):]
    tracking.update(zip(rest, results[:len(rest)]))
    tracking = [tracking[row] for row in range(len(bands))]
    results = results[len(rest):]
    pumps = results[:TRIMS]
    compliance, hold, vlow_figures, divider = results[TRIMS:]
    need(vlow_figures, ["vlow"], "vlow")
    hold = dict(hold, vlow=vlow_figures["vlow"])

    # the logic sees vi through viwin, so the model's comparators trip where its own do
    viwin_low, viwin_high = nominal_thresholds(dict(env, dir=folder))

    # ring gain and supply pole from the source transconductance
    ki, tau_r, itrk = [], [], []
    for row, (band, figures) in enumerate(zip(bands, tracking)):
        dvr_row = derivative(vis, vrs[row])
        dfdvi_row = derivative(vis, freq[row])
        itrk_row = []
        for k in range(len(vis)):
            need(figures, [f"isrc_{k}_0", f"isrc_{k}_1", f"itrk_{k}_0"], f"tracking band {band}")
            if figures[f"itrk_{k}_0"] <= 0:
                raise BenchError(f"band {band} vi {vis[k]:.3f}: itrk {figures[f'itrk_{k}_0']:.3e} A")
            itrk_row.append(figures[f"itrk_{k}_0"])

        # Past the window's ends vi2i saturates, so vr and f stop moving and their
        # slopes there are noise of either sign (KI blew up fivefold at ff). KI and
        # tauR belong to the ring, not to vi2i, so the two outer points take the
        # values of their neighbours.
        ki_row, tau_row = [], []
        for k in range(1, len(vis) - 1):
            gvi = (figures[f"isrc_{k}_1"] - figures[f"isrc_{k}_0"]) / K_COPY
            dvr = dvr_row[k]
            dfdvi = dfdvi_row[k]
            if gvi <= 0 or dvr <= 0 or dfdvi <= 0:
                raise BenchError(f"band {band} vi {vis[k]:.3f}: gvi {gvi:.3e} A/V, "
                                 f"dvr/dvi {dvr:.3f}, df/dvi {dfdvi:.3e} Hz/V")
            ki_row.append(dfdvi / gvi)
            tau_row.append(cvr * dvr / gvi)
        ki_row = [ki_row[0]] + ki_row + [ki_row[-1]]
        tau_row = [tau_row[0]] + tau_row + [tau_row[-1]]
        ki.append(ki_row)
        tau_r.append(tau_row)
        itrk.append(itrk_row)

    # pump ratios at each trim over itrk
    ip_ratio, ii_ratio = [], []
    for trim, figures in enumerate(pumps):
        names = [f"ip_{k}" for k in range(3)] + [f"ii_{k}" for k in range(3)]
        need(figures, names, f"pump trim {trim}")
        ip_ratio.append([figures[f"ip_{k}"] / i for k, i in enumerate(itrk_guess)])
        ii_ratio.append([figures[f"ii_{k}"] / i for k, i in enumerate(itrk_guess)])
        if min(ip_ratio[-1] + ii_ratio[-1]) <= 0:
            raise BenchError(f"pump trim {trim}: ratios {ip_ratio[-1]} {ii_ratio[-1]}")

    # integral pump compliance: where its current halves toward each rail
    need(compliance, [f"up_{k}" for k in range(len(rails) + 1)] +
         [f"dn_{k}" for k in range(len(rails) + 1)], "compliance")
    floor = half_point(rails[3::-1], [compliance[f"dn_{k}"] for k in (4, 3, 2, 1)],
                       compliance["dn_0"])
    ceiling = half_point(rails[4:], [compliance[f"up_{k}"] for k in (5, 6, 7, 8)],
                         compliance["up_0"])

    # hold: exponential release toward vlow over the widest pair still clear of it
    need(hold, ["vi_0", "vi_1", "vi_2", "vi_3", "vlow", "vi_start"], "hold")
    vlow = hold["vlow"]
    times = [1e-9, 3e-9, 10e-9, 30e-9]
    clear = [k for k in range(4) if hold[f"vi_{k}"] - vlow > 2e-3]
    if not clear:
        raise BenchError("hold: vi reaches vlow within 1 ns, no time constant")
    last = clear[-1]
    span = hold["vi_start"] - vlow
    hold_tau = times[last] / math.log(span / (hold[f"vi_{last}"] - vlow))

    # net charge runs whose windows disagree run again with a longer wait
    again = [k for k, figures in enumerate(net_runs)
             if all(name in figures for name in NET_NAMES) and not net_settled(figures)]
    retries = []
    for k in again:
        point, column = net_points[k // columns], k % columns
        vi = point["vi"][column]
        print(f"net charge of band {point['band']} at vi {vi:.3f} not settled, again with a "
              f"wait of {NET_RETRY_WAIT} cycles", file=sys.stderr)
        retries.append((net_charge_deck(env, point["itrk"][column], vi, point["vr"][column],
                                        point["trim"], NET_RETRY_WAIT),
                        folder / f"net_b{point['band']:02d}_{column}_wait{NET_RETRY_WAIT}"))
    for k, figures, (_, job_folder) in zip(again, run_many(retries, workers), retries):
        net_runs[k] = net_readings(figures, job_folder, NET_RETRY_WAIT)

    # detector widths at mid window, net charges at every point of each band
    rows = [net_runs[n * columns:(n + 1) * columns] for n in range(len(net_points))]
    detectors = [row[len(row) // 2] for row in rows]
    for detector in detectors:
        need(detector, ["up_width", "dn_width"], "detector")
    need(divider, ["delay"], "divider")
    overlap = sum(detector["dn_width"] for detector in detectors) / len(detectors)
    charges = [net_charges(row, point["vi"]) for row, point in zip(rows, net_points)]
    if len({len(points) for points, _, _ in charges}) > 1:
        charges = [net_charges(row, point["vi"], collapse=False)
                   for row, point in zip(rows, net_points)]
    # One charge for each band holds at every vi, whatever vi its run had.
    net_vi = charges[0][0] if net_vis is not None else [middle]
    int_net = [q for _, row, _ in charges for q in row]
    prop_net = [prop for _, _, prop in charges]
    if not 0 < overlap < 100e-12:
        raise BenchError(f"detector: overlap {overlap * 1e12:.1f} ps")
    delay = divider["delay"]
    if not 0 < delay < 0.5e-9:
        raise BenchError(f"divider: delay {delay * 1e12:.1f} ps")

    lines = [f"# Generated by benches/model_fit.py at corner {env['corner']} "
             f"({env['process']}, {vdd} V, {env['temp']} C) from block runs in {folder}",
             f"fref_hz = {FREF:.6e}",
             f"vdd_v = {vdd}",
             "window_low_v = 0.2",
             f"window_high_v = {vdd - 0.2:.4f}",
             f"viwin_low_v = {viwin_low:.5f}",
             f"viwin_high_v = {viwin_high:.5f}",
             f"ci_f = {ci:.6e}",
             f"vi_floor_v = {floor:.4f}",
             f"vi_ceiling_v = {ceiling:.4f}",
             f"vlow_v = {vlow:.5f}",
             f"hold_tau_s = {hold_tau:.4e}",
             f"overlap_s = {overlap:.4e}",
             f"divider_delay_s = {delay:.4e}",
             "# net charge runs: " + ", ".join(
                 f"band {point['band']} at trim {point['trim']} and vi "
                 + " ".join(f"{vi:.4f}" for vi in point["vi"]) + " V" for point in net_points),
             "net_charge_itrk_a = " + " ".join(f"{point['itrk'][columns // 2]:.4e}"
                                               for point in net_points),
             "net_charge_vi_v = " + " ".join(f"{v:.4f}" for v in net_vi),
             "int_net_charge_c = " + " ".join(f"{q:.4e}" for q in int_net),
             "prop_net_charge_c = " + " ".join(f"{q:.4e}" for q in prop_net),
             "vi_grid_v = " + " ".join(f"{v:.4f}" for v in vis)]
    for row, band in enumerate(bands):
        for name, rows in (("freq_hz", freq), ("ki_hz_per_a", ki), ("tau_r_s", tau_r),
                           ("itrk_a", itrk)):
            lines.append(f"{name}.{band:02d} = " + " ".join(f"{v:.6e}" for v in rows[row]))
    lines.append("pump_itrk_a = " + " ".join(f"{i:.4e}" for i in itrk_guess))
    for trim in range(TRIMS):
        lines.append(f"ip_ratio.{trim} = " + " ".join(f"{r:.5f}" for r in ip_ratio[trim]))
        lines.append(f"ii_ratio.{trim} = " + " ".join(f"{r:.6f}" for r in ii_ratio[trim]))
    path = folder / "model.params"
    path.write_text("\n".join(lines) + "\n")
    return path
