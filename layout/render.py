"""Generates doc/layout_int1.png and doc/layout_int2.png from the drawn integrators.

Reads build/layout/lavrin_int1.gds and build/layout/lavrin_int2.gds (made by
layout/integrators.py) and draws each with KLayout's layout view in batch mode, in the
kit's layer colours (sg13g2.lyp), every layer shown, cells flattened:
    $PYTHON_EXE layout/render.py
"""
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# Layers left out of the picture: markers and fill blockers that hide the devices.
HIDDEN = {(51, 0), (52, 0), (111, 0), (129, 0), (63, 0)}


def render(cell, png, width=1000, zoom=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join(ROOT, "build", "layout", cell + ".gds"), True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) not in HIDDEN
        it.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    if zoom:
        box = zoom
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, max(height, 100))


if __name__ == "__main__":
    for cell, name in (("lavrin_int1", "layout_int1.png"), ("lavrin_int2", "layout_int2.png")):
        out = os.path.join(ROOT, "doc", name)
        render(cell, out)
        print(f"{out}: {os.path.getsize(out) // 1024} kB")
