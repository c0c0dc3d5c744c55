"""Deck pieces shared by the ring and loop benches."""

from spicerun import ROOT, kit_cells, kit_instance

DRIVER = "INVx1_ASAP7_75t_R"
LOAD = "INVx4_ASAP7_75t_R"
RING_SPLIT = 0.04          # p1 this far under the ring nodes' running mean at start


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def inverter(instance, cell, supply, a, y):
    return kit_instance(instance, cell, {"A": a, "Y": y, "VDD": supply, "VSS": "0"})


def drivers(supply="vdd"):
    """Two kit inverters hold every static control, one high and one low.

    Each control reaches its driver through a short wire of its own. Sharing
    two drivers keeps about 30 kit transistors out of every run.
    """
    return (f"Vctl_hi_in ctl_hi_in 0 0\n"
            + inverter("xctl_hi", DRIVER, supply, "ctl_hi_in", "ctl_hi")
            + f"Vctl_lo_in ctl_lo_in 0 {{vdd}}\n"
            + inverter("xctl_lo", DRIVER, supply, "ctl_lo_in", "ctl_lo")
            + "Cw_ctl_hi ctl_hi 0 {cwire*wirescale}\nCw_ctl_lo ctl_lo 0 {cwire*wirescale}\n")


def control(name, level):
    """A static control wired to the high or the low driver."""
    rail = "ctl_hi" if level else "ctl_lo"
    return (f"Rw_{name} {name} {rail} 20\n"
            f"Cw_{name} {name} 0 {{cwire*wirescale}}\n")


def controls(band, trim, m, hold, supply="vdd", ideal=False):
    """Every static control from the two drivers, or with ideal from two sources."""
    text = (drivers(supply) if not ideal else
            "Vctl_hi ctl_hi 0 {vdd}\nVctl_lo ctl_lo 0 0\n"
            "Cw_ctl_hi ctl_hi 0 {cwire*wirescale}\nCw_ctl_lo ctl_lo 0 {cwire*wirescale}\n")
    for i, level in enumerate(bits(band, 4)):
        text += control(f"b{i}", level)
    for i, level in enumerate(bits(trim, 3)):
        text += control(f"t{i}", level)
    for i, level in enumerate(bits(m, 3)):
        text += control(f"m{i}", level)
    text += control("hold", hold)
    return text


def output_load(supply="vdd"):
    return (inverter("xload", LOAD, supply, "clk_out", "load_out")
            + "Cw_clk_out clk_out 0 {1f + cwire*wirescale}\n"
            "Cw_load_out load_out 0 {cwire*wirescale}\n")


def window_loads(supply="vdd", low="vi_lo", high="vi_hi"):
    """The logic's synchroniser inputs on the window comparators, as kit inverters."""
    return (inverter(f"xload_{low}", DRIVER, supply, low, f"load_{low}")
            + inverter(f"xload_{high}", DRIVER, supply, high, f"load_{high}")
            + "".join(f"Cw_{net} {net} 0 {{cwire*wirescale}}\n"
                      for net in (low, high, f"load_{low}", f"load_{high}")))


def open_loop(vi, divider=True):
    """The oscillator path with its real loads and a forced vi.

    vi is a level or the source lines that drive node vi. The pumps sit idle
    with up and dn low, so cp_prop only sinks itrk and loads vr as in the
    loop. The detector and cp_int are left out.

    Without divider, divm is left off div2's output. It sits behind div2 and
    a restorer, so the ring does not see it: bands 0 and 15 at tt and -40 C
    gave the same frequency and mean vr to five digits at all seven vi points
    of the table, in half the CPU time.

    Nothing holds the bias gate ibp, so a supply step moves the legs through
    the bias block as in the product. A step of vr kicks ibp through the
    legs' drain capacitance, and Rf and Cf let the kick decay over some
    100 ns: band 8 at ff read 7.0012 GHz 1 ns after start and 6.9949 GHz at
    160 ns. Callers start the ring at its running vr (start(vr=...)) to
    avoid the largest such step.
    """
    source = vi if isinstance(vi, str) else f"Vvi vi 0 {vi}\n"
    divm = ("xdivm vdd 0 q m0 m1 m2 fb divm\nCw_fb fb 0 {cwire*wirescale}\n" if divider else "")
    return f"""
{source}xbias vdd 0 ibp vlow hold bias
xbands vdd 0 b0 b1 b2 b3 ibp vr itrk bands
xvi2i vdd 0 vi ibp vr itrk vi2i
{control('up', 0)}{control('dn', 0)}{control('upb', 1)}{control('dnb', 1)}
xcpp vdd 0 up upb dn dnb itrk t0 t1 t2 vr cp_prop
xring vdd 0 vr p1 p2 p3 ring
xrs1 vdd 0 p1 r1 restore
xrs2 vdd 0 p2 r2 restore
xrs3 vdd 0 p3 r3 restore
xdiv2 vdd 0 r2 q qb div2
{divm}xout vdd 0 r1 clk_out outbuf
Cvr vr 0 {{5p*cscale}}
Cw_ibp ibp 0 {{cwire*wirescale}}
Cw_vlow vlow 0 {{cwire*wirescale}}
Cw_itrk itrk 0 {{cwire*wirescale}}
Cw_vr vr 0 {{cwire*wirescale}}
Cw_p1 p1 0 {{cwire*wirescale}}
Cw_p2 p2 0 {{cwire*wirescale}}
Cw_p3 p3 0 {{cwire*wirescale}}
Cw_r1 r1 0 {{cwire*wirescale}}
Cw_r2 r2 0 {{cwire*wirescale}}
Cw_r3 r3 0 {{cwire*wirescale}}
Cw_q q 0 {{cwire*wirescale}}
Cw_qb qb 0 {{cwire*wirescale}}
"""


# viwin's hold latches with lo and hi low. In DC each latch sees both of its
# inputs at the same level, and the operating point left it balanced with
# both outputs between the rails.
WINDOW_LATCHES = {"hq": "0", "hqb": "{vdd}", "lq": "0", "lqb": "{vdd}"}


def start(prefix="", ring=True, divider=True, vr=None):
    """Initial conditions for the operating point.

    The restorers hold their outputs at mid-rail in DC, which leaves the TSPC
    dividers with a half-level clock and their dynamic nodes defined by
    leakage alone. Holding the restorer outputs, the divider clocks and the
    dynamic nodes of both dividers in one legal state gives a solvable
    operating point, and all are released when the transient starts. The two
    ring nodes are set apart so that the ring starts at once. A deck without
    the ring takes ring=False, and one without divm divider=False. vr, where
    given, is the running ring's mean vr: the operating point then starts the
    ring at it, and the filtered bias gate ibp sees no step when it starts.

    With vr given, p2 starts at the ring nodes' running mean (about vr/2) and
    p1 a little under it. Each restorer's self-biased input sits behind a
    coupling capacitor and Rf, so a node that starts far from its mean (p1 at
    0 and p2 at vdd/2) shifts the restorer's delay for some 10 ns: fb moved
    6 ps that way at tt, and 1 ps from this start.

    div2's output node t must be on the list. With its clock held low both of
    its drivers are off and only leakage defines it, and the OSDI model adds
    no gmin. At -40 C in ss and ff the Newton steps on t then ran the model
    into NaN, which reached every node of the deck.

    A prefix means the deck holds the whole pll, whose viwin latches are set
    as well.
    """
    nodes = {"r2": "0", "q": "0", "qb": "{vdd}", "xdiv2.t": "{vdd}"}
    if prefix:
        nodes.update({f"xwin.{node}": value for node, value in WINDOW_LATCHES.items()})
    if ring:
        nodes.update({"r1": "0", "r3": "0", "p1": "0", "p2": "{vdd/2}"})
    if vr is not None:
        nodes["vr"] = f"{vr:.5f}"
        if ring:
            nodes.update({"p1": f"{vr / 2 - RING_SPLIT:.5f}", "p2": f"{vr / 2:.5f}"})
    for bit in range(4 if divider else 0):
        nodes.update({f"xdivm.w{bit}": "{vdd}", f"xdivm.y{bit}": "0",
                      f"xdivm.x{bit}": "{vdd}"})
    return ".ic " + " ".join(f"v({prefix}{node})={value}"
                             for node, value in nodes.items()) + "\n"


def kit():
    return kit_cells([DRIVER, LOAD])


def pll_netlist():
    return (ROOT / "circuits" / "pll.sp").read_text()


def divider_chain(swing, period):
    """restore, div2 and divm (m = 0) on a ring-like clock at p2, with the controls.

    The clock comes from a pulse through 1 kohm, so its edges are real, and it
    swings like a ring node.
    """
    edge = period / 3
    return f"""Vdd vdd 0 {{vdd}}
{controls(0, 3, 0, 0)}
Vck ck_src 0 pulse(0 {swing:.4f} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})
Rck ck_src p2 1k
xrs2 vdd 0 p2 r2 restore
xdiv2 vdd 0 r2 q qb div2
xdivm vdd 0 q m0 m1 m2 fb divm
Cw_p2 p2 0 {{cwire*wirescale}}
Cw_r2 r2 0 {{cwire*wirescale}}
Cw_q q 0 {{cwire*wirescale}}
Cw_qb qb 0 {{cwire*wirescale}}
Cw_fb fb 0 {{cwire*wirescale + 0.5f}}
{start(ring=False)}"""
