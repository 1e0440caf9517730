"""Picture of a drawn cell: python3 layout/plot.py GDS PNG [WIDTH] [x1 y1 x2 y2]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (2, 3, 7):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = arguments[0], arguments[1]
    width = int(arguments[2]) if len(arguments) > 2 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    if len(arguments) == 7:
        x1, y1, x2, y2 = (float(value) for value in arguments[3:7])
        box = db.DBox(x1, y1, x2, y2)
    else:
        box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
