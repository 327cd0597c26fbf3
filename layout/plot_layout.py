"""Render a GDS to a PNG: python3 layout/plot_layout.py IN.gds OUT.png [WIDTH] [x1 y1 x2 y2]"""
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {  # layer: (fill, frame, dither pattern)
    (64, 18): (0x9999ff, 0x6666cc, 1), (64, 20): (0xccccff, 0x8888ee, 1), (75, 20): (0xffeeaa, 0xddaa33, 1),
    (65, 20): (0x33cc33, 0x22aa22, 0), (65, 44): (0x009900, 0x007700, 0), (66, 20): (0xff3333, 0xcc0000, 0),
    (67, 20): (0xaa66ff, 0x8844dd, 0), (68, 20): (0x3399ff, 0x2277dd, 0), (69, 20): (0xff66cc, 0xdd44aa, 0),
    (70, 20): (0x33cccc, 0x119999, 0),
}


def main(source, target, width=600, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for (layer, datatype), (fill, frame, dither) in COLOURS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color, props.frame_color, props.dither_pattern = fill, frame, dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = db.DBox(*window) if window else view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(target, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 600,
         [float(v) for v in sys.argv[4:8]] if len(sys.argv) > 7 else None)
