"""Render the cascade GDS to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

WIDTH = 1200


def main(gds, png):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(kit)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width() * 1.1) + 20
    view.save_image(png, WIDTH, height)
    print(f"plot: {png} written")


if __name__ == "__main__":
    main(*sys.argv[1:])
