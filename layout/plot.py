"""Made doc/img/column_pair.png and doc/img/column_pair_balanced.png from the drawn GDS (make layout-png)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("column_pair", "column_pair_balanced")
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# diffusion, poly and the metals; implants, wells and cut layers would hide the wiring
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}
HEIGHT_PX = 1400


def plot(name):
    gds = ROOT / "build" / "layout" / f"{name}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    width = round(HEIGHT_PX * box.width() / box.height())
    target = ROOT / "doc" / "img" / f"{name}.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), width, HEIGHT_PX, 0, 0, 0, box, False)
    return target


def main():
    for name in CELLS:
        target = plot(name)
        print(f"{target}: {target.stat().st_size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
