# ==============================================================================
# layout_png.py   PNG of a drawn cell through KLayout
# ==============================================================================

import os
import sys

import klayout.db
import klayout.lay


def main(gds, png, caption):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: no file {path}")

    view = klayout.lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)

    # caption on a layer of its own, in the view only
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    if top is None:
        sys.exit(f"layout_png: {gds} has no top cell")
    box = top.bbox()
    layer = layout.layer(235, 4)
    height = max(box.height() // 25, 1)
    text = klayout.db.Text(caption, klayout.db.Trans(box.left, box.top + height))
    text.size = height
    top.shapes(layer).insert(text)
    view.add_missing_layers()

    # the picture takes the cell's own aspect, with room for the caption
    width = 800
    height = max(200, int(width * (box.height() + 3 * height) / max(box.width(), 1)))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py GDS PNG CAPTION")
    main(*sys.argv[1:])
