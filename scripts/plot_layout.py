"""Draw a layout GDS as a small PNG for the documents (generated plot)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds_path, png_path, width=640):
    if not os.path.isfile(gds_path):
        sys.exit(f"{gds_path}: no such layout")
    layer_props = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout",
                               "tech", "sky130A.lyp")
    if not os.path.isfile(layer_props):
        sys.exit(f"{layer_props}: no layer colours (is PDK_ROOT set?)")
    print(f"reading {gds_path}")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds_path)
    view.load_layer_props(layer_props)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty():
        sys.exit(f"{gds_path}: the top cell is empty")
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(png_path, width, height)
    print(f"wrote {png_path} ({width} x {height} px, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
