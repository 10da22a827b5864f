#!/usr/bin/env python3
"""Prescaler layout plot from the built GDS."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS_PER_UM = 30
GAP_UM = 4.0
TEXT_LAYER = (68, 5)


def joined(gds_files):
    """Place the top cells side by side in one layout, each with its name under it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("prescaler_cells")
    text_layer = layout.layer(*TEXT_LAYER)
    x = 0.0
    for gds in gds_files:
        source = db.Layout()
        source.read(str(gds))
        cells = source.top_cells()
        if len(cells) != 1:
            raise SystemExit(f"{gds}: {len(cells)} top cells")
        cell = layout.create_cell(cells[0].name)
        cell.copy_tree(cells[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(),
                                     db.DTrans(x - box.left, -box.bottom)))
        label = db.DText(f"{cells[0].name} {box.width():.1f} x {box.height():.1f} um",
                         x, -2.0)
        label.size = 1.5
        top.shapes(text_layer).insert(label)
        print(f"plot_layout: {cells[0].name} is {box.width():.2f} x {box.height():.2f} um")
        x += box.width() + GAP_UM
    return layout, top


def main(picture, gds_files):
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.exists():
        raise SystemExit(f"{lyp}: no layer properties")
    for gds in gds_files:
        if not Path(gds).exists():
            raise SystemExit(f"{gds}: not built (make layout)")

    # Join the cells and draw them at one scale
    layout, top = joined(gds_files)
    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(lyp))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.max_hier()
    box = top.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    width = int(box.width() * PIXELS_PER_UM)
    height = int(box.height() * PIXELS_PER_UM)
    scale = min(1.0, 1600 / max(width, height))
    view.save_image(str(picture), max(100, int(width * scale)), max(100, int(height * scale)))
    print(f"plot_layout: wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_layout.py PICTURE GDS...")
    main(sys.argv[1], sys.argv[2:])
