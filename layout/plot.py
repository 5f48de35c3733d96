"""Picture of a drawn cell: the kit's layer colours, every level of the hierarchy, and a scale bar.

Usage: python3 layout/plot.py GDS TOP OUT.png
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1200, 750


def main(argv):
    if len(argv) != 4:
        print("usage: plot.py GDS TOP OUT.png", file=sys.stderr)
        return 2
    gds, top, out = argv[1], argv[2], argv[3]
    if not Path(gds).is_file():
        print(f"plot: {gds}: no such GDS", file=sys.stderr)
        return 2
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not kit.is_file():
        print(f"plot: no layer properties at {kit}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    cell = view.cellview(index).layout().cell(top)
    if cell is None:
        print(f"plot: {gds} has no cell {top}", file=sys.stderr)
        return 2
    view.cellview(index).cell = cell
    view.load_layer_props(str(kit))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # scale bar: a round length near a fifth of the width, drawn on a layer of its own
    box = cell.dbbox()
    length = next(step for step in (1, 2, 5, 10, 20, 50, 100, 200, 500) if step >= box.width() / 5)
    layout = view.cellview(index).layout()
    marker = layout.layer(255, 0)
    left, bottom = box.left, box.bottom - box.height() * 0.06
    cell.shapes(marker).insert(db.DBox(left, bottom, left + length, bottom + box.height() * 0.012))
    cell.shapes(marker).insert(db.DText(f"{length} um", left, bottom - box.height() * 0.04))
    props = lay.LayerPropertiesNode()
    props.source = "255/0@1"
    props.fill_color = props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.set_config("text-visible", "true")
    view.zoom_fit()

    view.save_image(out, WIDTH, HEIGHT)
    print(f"plot: {out} ({box.width():.1f} x {box.height():.1f} um, scale bar {length} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
