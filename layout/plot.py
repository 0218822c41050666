# ==============================================================================
# plot.py      generates the layout picture of doubler_core
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers drawn, bottom to top (GDS layer, datatype, colour)
# ------------------------------------------------------------------------------
LAYERS = [
    (1, 0, 0x30A030, "Activ"),
    (14, 0, 0xC0C000, "pSD"),
    (5, 0, 0xD02020, "GatPoly"),
    (128, 0, 0xA06000, "PolyRes"),
    (8, 0, 0x2040D0, "Metal1"),
    (10, 0, 0xB0B0B0, "Metal2"),
    (30, 0, 0x20B0B0, "Metal3"),
    (50, 0, 0xD060D0, "Metal4"),
    (67, 0, 0x806040, "Metal5"),
    (36, 0, 0xF08080, "MIM"),
    (126, 0, 0xF0A020, "TopMetal1"),
]




def main(gds, png, width=1100):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "3")
    layout = db.Layout()
    layout.read(gds)

    # device cells keep their terminal names; only the ports are shown
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    index = view.show_layout(layout, False)
    view.max_hier()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    box = top.dbbox()
    view.zoom_box(box.enlarged(5, 5))
    height = int(width * (box.height() + 10) / (box.width() + 10))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
