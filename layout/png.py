"""Renders build/layout/CELL.gds to doc/layout_CELL.png.

    python3 layout/png.py CELL [WIDTH]
    klayout -zz -r layout/png.py -rd cell=CELL [-rd width=WIDTH]
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("QT_QPA_PLATFORM", "offscreen")

try:
    import pya as lay                       # inside klayout
except ImportError:
    import klayout.lay as lay


def render(name, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(f"build/layout/{name}.gds", True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    Path("doc").mkdir(exist_ok=True)
    view.save_image(f"doc/layout_{name}.png", width, height)


if __name__ == "__main__":
    if "cell" in globals():                 # klayout -rd cell=NAME
        render(cell, int(globals().get("width", 900)))
    else:
        render(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 900)
