"""Layout picture of a GDS, drawn with the kit's KLayout layer colours."""

import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    lay = db


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # Load the layout with the kit's layer table
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the cell and the file small
    box = view.active_cellview().cell.dbbox()
    width = 1600
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"layout_png: wrote {png} ({width} x {height}, {size // 1024} kB)")
    if size > 200 * 1024:
        sys.exit(f"layout_png: {png} is over 200 kB")


if __name__ == "__main__":
    main()
