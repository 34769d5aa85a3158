"""PNG pictures of the drawn cells for the documentation, from their GDS."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def picture(gds, png, properties, width=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(arguments):
    if len(arguments) < 2:
        print("usage: picture.py OUTDIR FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"picture.py: no layer properties at {properties}", file=sys.stderr)
        return 2
    for gds in arguments[1:]:
        if not os.path.isfile(gds):
            print(f"picture.py: no GDS at {gds}", file=sys.stderr)
            return 2
        name = os.path.splitext(os.path.basename(gds))[0]
        picture(gds, os.path.join(arguments[0], name + ".png"), properties)
        print(f"wrote {name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
