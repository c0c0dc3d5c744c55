"""Deck pieces shared by the ring and loop benches."""

from spicerun import ROOT, kit_cells

DRIVER = "INVx1_ASAP7_75t_R"
LOAD = "INVx4_ASAP7_75t_R"


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def control(name, level):
    """A static control through a kit inverter, from the opposite rail."""
    rail = "0" if level else "{vdd}"
    return (f"V{name}_in {name}_in 0 {rail}\n"
            f"x{name}_drv 0 vdd {name}_in {name} {DRIVER}\n"
            f"Cw_{name} {name} 0 {{cwire}}\n")


def controls(band, trim, m, hold):
    text = ""
    for i, level in enumerate(bits(band, 4)):
        text += control(f"b{i}", level)
    for i, level in enumerate(bits(trim, 3)):
        text += control(f"t{i}", level)
    for i, level in enumerate(bits(m, 3)):
        text += control(f"m{i}", level)
    text += control("hold", hold)
    return text


def output_load():
    return (f"xload 0 vdd clk_out load_out {LOAD}\n"
            "Cw_clk_out clk_out 0 {1f + cwire}\n"
            "Cw_load_out load_out 0 {cwire}\n")


def open_loop(vi):
    """The oscillator path with its real loads and a forced vi.

    The pumps sit idle with up and dn low, so cp_prop only sinks itrk and
    loads vr as in the loop. The detector and cp_int are left out.
    """
    return f"""
Vvi vi 0 {vi}
xbias vdd 0 ibp vlow bias
xbands vdd 0 b0 b1 b2 b3 ibp vr itrk bands
xvi2i vdd 0 vi ibp vr itrk vi2i
{control('up', 0)}{control('dn', 0)}{control('upb', 1)}{control('dnb', 1)}
xcpp vdd 0 up upb dn dnb itrk t0 t1 t2 vr cp_prop
xring vdd 0 vr p1 p2 p3 ring
xrs1 vdd 0 p1 r1 restore
xrs2 vdd 0 p2 r2 restore
xrs3 vdd 0 p3 r3 restore
xdiv2 vdd 0 r2 q qb div2
xdivm vdd 0 q m0 m1 m2 fb divm
xout vdd 0 r1 clk_out outbuf
Cvr vr 0 {{5p*cscale}}
Cw_ibp ibp 0 {{cwire}}
Cw_vlow vlow 0 {{cwire}}
Cw_itrk itrk 0 {{cwire}}
Cw_vr vr 0 {{cwire}}
Cw_p1 p1 0 {{cwire}}
Cw_p2 p2 0 {{cwire}}
Cw_p3 p3 0 {{cwire}}
Cw_r1 r1 0 {{cwire}}
Cw_r2 r2 0 {{cwire}}
Cw_r3 r3 0 {{cwire}}
Cw_q q 0 {{cwire}}
Cw_qb qb 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
"""


def kit():
    return kit_cells([DRIVER, LOAD])


def pll_netlist():
    return (ROOT / "circuits" / "pll.sp").read_text()
