# Generates doc/plots/vco_layout.png from the drawn ring (build/layout/vco.gds) with KLayout.
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, fill colour, stipple index)
LAYERS = [
    (64, 20, 0x7f7f7f, 1),   # nwell
    (65, 20, 0x2ca02c, 5),   # diffusion
    (65, 44, 0x2ca02c, 5),   # tap
    (66, 20, 0xd62728, 5),   # poly
    (67, 20, 0x9467bd, 9),   # li1
    (68, 20, 0x1f77b4, 9),   # met1
    (69, 20, 0xff7f0e, 9),   # met2
    (70, 20, 0x17becf, 9),   # met3
    (71, 20, 0xbcbd22, 9),   # met4
    (89, 44, 0xe377c2, 1),   # MIM top plate
    (86, 20, 0x8c564b, 1),   # xhigh_po resistor body
]


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    layout = view.cellview(0).layout()
    for layer, datatype, colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = "%d/%d@1" % (layer, datatype)
        properties.fill_color = 0xff000000 | colour
        properties.frame_color = 0xff000000 | colour
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    top = layout.top_cell()
    view.zoom_box(top.dbbox().enlarged(db.DVector(1.0, 1.0)))
    # longer side 1100 pixels, which keeps each track and via visible
    box = top.dbbox()
    scale = 1100 / max(box.width(), box.height())
    width, height = max(200, int(box.width() * scale)), max(200, int(box.height() * scale))
    view.save_image_with_options(target, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
