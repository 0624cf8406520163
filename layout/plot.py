# ------------------------------------------------------------------
# plot.py   PNG picture of drawn GDS layouts
# ------------------------------------------------------------------
"""Picture of one GDS layout, or of several side by side, drawn by
KLayout's own view."""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly, local interconnect and metals (GDS layer, datatype)
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
    (70, 20), (71, 20), (72, 20), (89, 44), (64, 18),
}

# space between blocks placed side by side, um
GAP = 20.0


def side_by_side(paths, out):
    """Writes one layout holding each given layout's top cell, left to
    right in the given order, bottoms aligned."""
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("blocks")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        tops = part.top_cells()
        if len(tops) != 1:
            sys.exit(f"plot.py: {path}: {len(tops)} top cells, expected one")
        bbox = tops[0].dbbox()
        if bbox.empty():
            sys.exit(f"plot.py: {path}: the top cell is empty")
        cell = merged.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        shift = db.DTrans(x - bbox.left, -bbox.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += bbox.width() + GAP
    merged.write(out)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: plot.py PICTURE.png LAYOUT.gds [LAYOUT.gds ...]")
    png, paths = argv[1], argv[2:]
    for path in paths:
        if not os.path.isfile(path):
            sys.exit(f"plot.py: {path}: no such layout; run make layout first")

    with tempfile.TemporaryDirectory() as folder:
        gds = paths[0]
        if len(paths) > 1:
            gds = os.path.join(folder, "blocks.gds")
            side_by_side(paths, gds)

        view = lay.LayoutView()
        view.load_layout(gds)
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
