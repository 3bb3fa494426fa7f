"""Draws doc/img/layout_CELL.png for each drawn block from build/gds/CELL.gds, and for the
counter from the stock flow's finished GDS.

Run from the project's root after `make layout` and `make flow`:
    build/venv/bin/python doc/layout_images.py
"""

import os
import pathlib
import sys

import klayout.lay as lay

GDS = pathlib.Path("build/gds")
CELLS = {cell: GDS / f"{cell}.gds" for cell in ["opamp", "comparator", "switches", "intcap"]}
CELLS["counter"] = pathlib.Path("build/flow/results/sky130hd/counter/base/6_final.gds")
IMAGES = pathlib.Path("doc/img")
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 640


def draw(cell, gds):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(120, int(WIDTH * box.height() / box.width()))
    target = IMAGES / f"layout_{cell}.png"
    view.save_image(str(target), WIDTH, height)
    print(f"{target}: {box.width():.1f} um x {box.height():.1f} um")


def main():
    missing = [str(gds) for gds in CELLS.values() if not gds.exists()]
    if missing:
        print(f"missing {', '.join(missing)}; run make layout and make flow first", file=sys.stderr)
        return 1
    IMAGES.mkdir(parents=True, exist_ok=True)
    for cell, gds in CELLS.items():
        draw(cell, gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
