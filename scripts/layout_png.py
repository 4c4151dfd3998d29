"""Render a GDS to a PNG with the kit's layer colours (writes doc/layout.png).

    python3 scripts/layout_png.py build/layout/fromb_int1_core.gds doc/layout.png

The script starts KLayout on itself in batch mode; inside KLayout it draws the picture.
"""

import os
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
WIDTH = 1000

# Activ, GatPoly and Metal1 to Metal5, drawing purpose
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}


def render(gds, png):
    import pya

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()

    # implants, wells and markers hide the array, so only diffusion, poly and metals are shown
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()

    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = (os.path.abspath(path) for path in argv[1:])
    environment = dict(os.environ, KLAYOUT_PATH=KIT)
    command = ["klayout", "-zz", "-r", os.path.abspath(__file__), "-rd", f"gds={gds}", "-rd", f"png={png}"]
    result = subprocess.run(command, env=environment)
    if result.returncode != 0 or not os.path.exists(png):
        print(f"layout_png: klayout wrote no {png}", file=sys.stderr)
        return 1
    return 0


if "pya" in sys.modules or "klayout" in sys.argv[0]:
    render(gds, png)  # noqa: F821 (set by klayout -rd)
elif __name__ == "__main__":
    sys.exit(main(sys.argv))
