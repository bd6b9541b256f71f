# ----------------------------------------------------------------------------
# tg_column_png.py : picture of the drawn column for the datasheet
# ----------------------------------------------------------------------------

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")

# drawn layers shown, bottom up; the rest are hidden
SHOWN = {(1, 0), (5, 0), (31, 0), (44, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

WIDTH = 700
HEIGHT = 1100


def main():
    source = globals().get("gds", os.path.join(ROOT, "build", "gds", "tg_column.gds"))
    out = globals().get("out", os.path.join(ROOT, "build", "gds", "tg_column.png"))
    view = pya.LayoutView()
    view.load_layout(source, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out, WIDTH, HEIGHT)
    print("wrote", out, os.path.getsize(out), "bytes")


main()
