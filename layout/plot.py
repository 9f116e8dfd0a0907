"""Writes a PNG of the drawn core: the ring, the restorers and the latches stacked as in mrt_core."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ("mrt_ring", "mrt_restore", "mrt_latch")  # bottom to top


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py GDS_DIR PNG")
    gds_dir, png = argv[1:]
    core = db.Layout()
    top = core.create_cell("mrt_core")
    y = 0.0
    for name in LEAVES:
        path = os.path.join(gds_dir, f"{name}.gds")
        if not os.path.exists(path):
            sys.exit(f"plot.py: {path} is missing (make layout)")
        leaf = db.Layout()
        leaf.read(path)
        cell = leaf.cell(name)
        if cell is None:
            sys.exit(f"plot.py: {path} has no cell {name}")
        target = core.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(0, y - box.bottom)))
        y += box.height()
    merged = os.path.join(gds_dir, "mrt_core_plot.gds")
    core.write(merged)

    view = lay.LayoutView()
    view.load_layout(merged, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 420)


if __name__ == "__main__":
    main(sys.argv)
