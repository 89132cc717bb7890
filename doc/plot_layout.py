"""Writes doc/core_layout.png from the four drawn leaves' GDS with KLayout's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
CELLS = ["comparator", "tail_mirror", "out_latch", "divider"]
GAP_UM = 6.0
WIDTH_PX = 900

# drawing layers shown; implants, markers and text are left out
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (75, 20)}


def main(target):
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = ROOT / "build/layout" / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"no {path}: run make layout first")
        part = db.Layout()
        part.read(str(path))
        cell = part.cell(name)
        if cell is None:
            raise SystemExit(f"{path} has no cell {name}")
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sky130A.lyp"))
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "core"
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH_PX * box.height() / box.width()) + 40
    view.save_image(str(target), WIDTH_PX, height)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/core_layout.png")
