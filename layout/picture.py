"""Write a PNG of a drawn GDS with the kit's layer colours (doc/img/vco_layout.png comes from this)."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1400, 700


def picture(gds, png):
    view = lay.LayoutView()
    for key in ("text-visible", "grid-visible", "grid-show-ruler"):
        view.set_config(key, "false")
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py GDS PNG")
    picture(sys.argv[1], sys.argv[2])
