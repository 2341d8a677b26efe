"""Render each drawn cell (build/layout/CELL.gds, from 'make layout') to doc/CELL_layout.png
with the kit's KLayout layer colours, 1400 pixels wide at the cell's own aspect ratio.
Generated files: run '$PYTHON_EXE scripts/layout_png.py CELL ...' after 'make layout'
(no CELL: kapnor_core)."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# layers shown: wells, diffusion, poly, poly resistor marks, metals 1 to 4, MIM, labels' text
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5)}


def render(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}_layout.png"
    if not gds.exists():
        sys.exit(f"{gds} is missing: run 'make layout'")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LYP))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 1400
    height = max(300, min(1400, round(width * box.height() / max(box.width(), 1e-9))))
    view.save_image(str(png), width, height)
    print(f"wrote {png.relative_to(ROOT)}")


def main(cells):
    for cell in cells or ["kapnor_core"]:
        render(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
