import os
import sys

import klayout.lay as lay

KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                          "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    if len(sys.argv) != 3:
        print("usage: snapshot.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(KIT_LAYERS)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 1100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
