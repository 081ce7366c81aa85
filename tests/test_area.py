import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "datasheet" / "area.py"

# a 12 by 30 um box on Metal1 in the top cell block
WRITE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("block")
cell.shapes(layout.layer(8, 0)).insert(db.Box(-2000, 5000, 10000, 35000))
layout.write(sys.argv[1])
"""


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE must name a Python with the klayout module")
    return path


def area(*arguments):
    return subprocess.run([python_exe(), str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_known_box(tmp_path):
    gds = tmp_path / "block.gds"
    subprocess.run([python_exe(), "-c", WRITE, str(gds)], check=True)
    done = area(gds, "block")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["width_um"]) == pytest.approx(12)
    assert float(figures["height_um"]) == pytest.approx(30)
    assert float(figures["area_um2"]) == pytest.approx(360)


def test_missing_gds_fails(tmp_path):
    done = area(tmp_path / "none.gds", "block")
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_text("not a stream file\n")
    done = area(gds, "block")
    assert done.returncode != 0 and done.stdout == ""


def test_wrong_cell_fails(tmp_path):
    gds = tmp_path / "block.gds"
    subprocess.run([python_exe(), "-c", WRITE, str(gds)], check=True)
    done = area(gds, "other")
    assert done.returncode != 0 and "no top cell" in done.stderr
