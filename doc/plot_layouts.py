#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_layouts.py  PNG views of the drawn cells' GDS
# ------------------------------------------------------------------

from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ifamp", "idac", "cmfb", "bias", "iftest", "lobuf", "rfcore")
WIDTH, HEIGHT = 900, 900
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers only: wells, diffusion, poly, contacts, metals, labels off
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)}


def plot(gds: Path, png: Path) -> None:
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main() -> int:
    made = 0
    for cell in CELLS:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            print(f"plot_layouts: {gds} not found, {cell} not plotted", file=sys.stderr)
            continue
        png = ROOT / "doc" / f"layout_{cell}.png"
        plot(gds, png)
        print(f"plot_layouts: {png} ({png.stat().st_size // 1024} kB)")
        made += 1
    if made == 0:
        print("plot_layouts: no layout found under build/layout", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
