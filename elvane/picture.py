"""PNG pictures of layouts for the datasheets: python -m elvane.picture GDS PNG"""

import sys

import klayout.lay as lay

from elvane import kit


def picture(gds, png, width=1200, height=700):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.kit_path("libs.tech/klayout/tech/sg13g2.lyp")))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python -m elvane.picture GDS PNG")
    picture(sys.argv[1], sys.argv[2])
