"""Render the drawn core (build/layout/kapnor_core.gds, from 'make layout') to
doc/kapnor_core_layout.png with the kit's KLayout layer colours.
Generated file: run '$PYTHON_EXE scripts/layout_png.py' after 'make layout'."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "kapnor_core.gds"
PNG = ROOT / "doc" / "kapnor_core_layout.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# layers shown: wells, diffusion, poly, poly resistor marks, metals 1 to 4, MIM, labels' text
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run 'make layout'")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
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
    view.save_image(str(PNG), 1400, 560)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
