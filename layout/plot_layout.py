"""Render the drawn core from its GDS to a PNG for the datasheet."""

import os
import sys

import klayout.lay as lay

WIDTH = 1100
HEIGHT = 820

# layers shown, as GDS layer/datatype; the rest of the kit's layers only clutter the picture
SHOWN = [
    "1/0", "5/0", "6/0", "8/0", "10/0", "19/0", "29/0", "30/0", "36/0", "49/0", "50/0",
    "66/0", "67/0", "126/0", "129/0", "133/0", "134/0", "31/0", "28/0", "33/0",
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    size = os.path.getsize(png)
    print(f"{png}: {size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
