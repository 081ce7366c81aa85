"""Width, height and area of a GDS top cell's bounding box, run with $PYTHON_EXE."""

import sys
from pathlib import Path

import klayout.db as db


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: area.py GDS CELL")
    path, name = Path(argv[1]), argv[2]
    if not path.is_file():
        sys.exit(f"area: {path} does not exist (make layout writes it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"area: {path} cannot be read: {error}")
    cell = layout.cell(name)
    if cell is None or cell not in layout.top_cells():
        sys.exit(f"area: {path} has no top cell {name}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"area: the cell {name} in {path} is empty")
    print(f"width_um = {box.width():.4f}")
    print(f"height_um = {box.height():.4f}")
    print(f"area_um2 = {box.width() * box.height():.1f}")


if __name__ == "__main__":
    main(sys.argv)
