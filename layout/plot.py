# ------------------------------------------------------------------
# plot.py   PNG picture of a GDS layout
# ------------------------------------------------------------------
"""Picture of a GDS layout drawn by KLayout's own view."""

import os
import sys

import klayout.lay as lay

# wells, diffusion, poly, local interconnect and metals (GDS layer, datatype)
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
    (70, 20), (71, 20), (72, 20), (89, 44), (64, 18),
}


def main(argv):
    if len(argv) not in (3, 5):
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png [WIDTH HEIGHT]")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: {gds}: no such layout; run make layout first")

    view = lay.LayoutView()
    view.load_layout(gds)
    if len(argv) == 5:
        width, height = int(argv[3]), int(argv[4])
    else:
        bbox = view.cellview(0).layout().top_cell().dbbox()
        if bbox.empty():
            sys.exit(f"plot.py: {gds}: the top cell is empty")
        width = 1400
        height = max(200, int(width * 1.05 * bbox.height() / bbox.width()))
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()

    # only the layers that show the floorplan
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
