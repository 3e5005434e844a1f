#!/usr/bin/env python3
"""A small picture of a drawn cell from its GDS: docs/plots/vco_layout.png (make layout-plot).

Renders the top cell with the kit's KLayout layer properties (sg13g2.lyp) through KLayout's Python module
(klayout.lay), all hierarchy levels shown, and writes a PNG of the given width. Usage:
    plot_layout.py IN.gds OUT.png [width_px]
Needs the klayout module ($PYTHON_EXE has it) and PDK_ROOT for the layer properties.
"""
import os
import sys


def render(gds: str, png: str, width: int = 900) -> None:
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no GDS at {gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"plot_layout: no layer properties at {lyp} (PDK_ROOT)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    # the picture's frame: the top cell's bounding box with a 2 % margin, the height from its aspect
    import klayout.db as db
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    if box.empty():
        raise SystemExit(f"plot_layout: the top cell of {gds} is empty")
    box = box.enlarged(db.DVector(0.02 * box.width(), 0.02 * box.width()))
    height = max(60, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise SystemExit(f"plot_layout: no image written to {png}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 900)
