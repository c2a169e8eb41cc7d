import os
import sys

import klayout.db as db
import klayout.lay as lay

LONGEST = 900
LEAST_SCALE = 4.0

# drawn layers only, since the implants would hide the wiring
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44), (75, 20), (76, 20), (94, 20),
         (66, 44), (66, 13), (43, 20)}


def render(gds, png, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
        if source == (76, 20):
            layer.frame_color = 0x000000
            layer.dither_pattern = 1
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = max(LONGEST / max(box.width(), box.height()), LEAST_SCALE)
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: layout_png.py OUTDIR CELL.gds [CELL.gds ...]")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"layout_png.py: no layer properties at {properties}")
    for gds in argv[2:]:
        if not os.path.isfile(gds):
            sys.exit(f"layout_png.py: no layout {gds}")
        cell = os.path.splitext(os.path.basename(gds))[0]
        render(gds, os.path.join(argv[1], cell + ".png"), properties)


if __name__ == "__main__":
    main(sys.argv)
