# Pictures of the drawn cells for doc/, run as: klayout -zz -rd root=PROJECT -r layout/pa_png.py
import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
LIMIT = 300_000

# fill patterns and text turn into noise at this scale, so both are switched off
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (111, 0), (8, 25), (10, 25), (67, 25), (126, 25), (134, 25)}


def picture(root, cell, width):
    gds = os.path.join(root, "build", "gds", f"{cell}.gds")
    png = os.path.join(root, "doc", f"{cell}_layout.png")
    if not os.path.exists(gds):
        raise RuntimeError(f"{gds} is missing; run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for properties in view.each_layer():
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
        properties.dither_pattern = 1
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    if size > LIMIT:
        raise RuntimeError(f"{png} is {size} bytes, over {LIMIT}")
    print(f"wrote doc/{cell}_layout.png ({size // 1000} kB)")


try:
    for name, pixels in (("pa_cell", 1000), ("pa_driver", 900), ("pa_bias", 900)):
        picture(root, name, pixels)  # noqa: F821  root comes from -rd
except (RuntimeError, NameError) as error:
    print(f"pa_png: {error}", file=sys.stderr)
    sys.exit(1)
