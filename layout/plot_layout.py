import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout.py: no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)

    # The kit's marker and fill-exclusion layers hide the devices, so only drawn
    # layers are shown, and a layer covering over a quarter of the cell (a
    # capacitor plate) is drawn as an outline.
    cell = view.cellview(0).cell
    layout = view.cellview(0).layout()
    area = cell.bbox().area()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = properties.source_datatype in (0, 2) or properties.source_datatype < 0
        index = properties.layer_index()
        if index >= 0 and db.Region(cell.begin_shapes_rec(index)).merged().area() > area / 4:
            properties.dither_pattern = 1
        view.set_layer_properties(layer, properties)
        layer.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main()
