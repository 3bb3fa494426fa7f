"""Draws doc/img/layout_CELL.png for each drawn block from build/gds/CELL.gds.

Run from the project's root after `make layout`:
    build/venv/bin/python doc/layout_images.py
"""

import os
import pathlib
import sys

import klayout.lay as lay

CELLS = ["opamp", "comparator", "switches", "intcap"]
GDS = pathlib.Path("build/gds")
IMAGES = pathlib.Path("doc/img")
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 640


def draw(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS / f"{cell}.gds"))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(120, int(WIDTH * box.height() / box.width()))
    target = IMAGES / f"layout_{cell}.png"
    view.save_image(str(target), WIDTH, height)
    print(f"{target}: {box.width():.1f} um x {box.height():.1f} um")


def main():
    missing = [cell for cell in CELLS if not (GDS / f"{cell}.gds").exists()]
    if missing:
        print(f"no GDS for {', '.join(missing)} in {GDS}; run make layout first", file=sys.stderr)
        return 1
    IMAGES.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        draw(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
