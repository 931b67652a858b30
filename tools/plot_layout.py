import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900         # pixels across the longer side
LIMIT = 200_000     # bytes a committed view may take


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return path


def plot(gds, png, cell=None, width=WIDTH):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds} holds no cell {cell}" if cell else f"{gds} holds no single top cell")
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"cell {top.name} of {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.cellview(index).cell_name = top.name
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_box(box.enlarged(0.02 * max(box.width(), box.height())))

    # pixels follow the cell's shape, the longer side WIDTH across
    scale = width / max(box.width(), box.height())
    size = (max(64, round(box.width() * scale)), max(64, round(box.height() * scale)))
    view.save_image(str(png), *size)
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"{png} {size[0]} x {size[1]} px, {Path(png).stat().st_size} bytes")
    if Path(png).stat().st_size > LIMIT:
        raise SystemExit(f"{png} takes {Path(png).stat().st_size} bytes, more than {LIMIT}")


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell as a PNG with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=WIDTH)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        raise SystemExit(f"{arguments.gds} is missing; make layout writes it")
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    plot(arguments.gds, arguments.png, arguments.cell, arguments.width)


if __name__ == "__main__":
    sys.exit(main())
