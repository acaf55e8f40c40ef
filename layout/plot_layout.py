# Renders the top cell of a GDS to a PNG with the kit's layer colours: plot_layout.py GDS PNG [WIDTH]

import os
import sys

import klayout.lay as lay

WIDTH_PX = 800


def main(gds, png, width):
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(colours):
        sys.exit("plot_layout: no layer properties at " + colours)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"plot_layout: {png}, {width} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py GDS PNG [WIDTH]")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else WIDTH_PX)
