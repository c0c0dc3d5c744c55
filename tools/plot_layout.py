#!/usr/bin/env python3
"""Routed layout of bident_ctrl as a PNG, drawn from the flow's final GDS with KLayout.

Arguments: the PNG to write and the flow's work folder (flow/run.sh WORK_DIR, or the
flow folder of a flow bench run). Run it with $PYTHON_EXE, which has the klayout module.
"""

import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("the klayout module is missing: run this script with $PYTHON_EXE")

FINAL = Path("results/asap7/bident_ctrl/base/6_final.gds")
PIXELS = 800

# Metals and vias by GDS layer (datatype 0), drawn bottom up. Fill and decap cells
# cover every row, so the device layers are left out.
LAYERS = [
    ("M1", 19, 0x808080), ("V1", 21, 0xffffff),
    ("M2", 20, 0x3070ff), ("V2", 25, 0xffffff),
    ("M3", 30, 0x30c060), ("V3", 35, 0xffffff),
    ("M4", 40, 0xff6040), ("V4", 45, 0xffffff),
    ("M5", 50, 0xc060ff), ("V5", 55, 0xffffff),
    ("M6", 60, 0xffd040), ("V6", 65, 0xffffff),
    ("M7", 70, 0x40e0e0),
]
DIE = ("die", 235, 5, 0xffffff)


def layer(name, number, datatype, color, dither):
    properties = lay.LayerPropertiesNode()
    properties.name = name
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = color
    properties.frame_color = color
    properties.dither_pattern = dither
    return properties


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py OUT.png FLOW_WORK_DIR")
    out = Path(sys.argv[1])
    gds = Path(sys.argv[2]) / FINAL
    if not gds.is_file():
        sys.exit(f"no final GDS at {gds}")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, number, color in LAYERS:
        # Hatched metals let the lower layers show through
        view.insert_layer(view.end_layers(), layer(name, number, 0, color, 5 if name[0] == "M" else 0))
    view.insert_layer(view.end_layers(), layer(DIE[0], DIE[1], DIE[2], DIE[3], 1))

    drawn = {info.layer for info in view.cellview(0).layout().layer_infos()}
    if not {number for _, number, _ in LAYERS} & drawn:
        sys.exit(f"{gds} holds none of the metal layers")

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), PIXELS, PIXELS)
    print(f"{out}: {out.stat().st_size // 1024} kB from {gds}")


if __name__ == "__main__":
    main()
