import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from extracted import rework  # noqa: E402


def test_hbts_get_selft_and_dummies_go():
    text, kept, dropped = rework((CASES / "extracted_magic.spice").read_text())
    lines = text.split("\n")
    assert (kept, dropped) == (2, 1)
    assert "X181 xbandgap_xarray_qe xbandgap_xarray_qe avss avss npn13g2 nx=1 selft=0" in lines
    assert "X182 va va avss avss npn13g2 nx=1 selft=0" in lines
    assert not any(line.startswith("X469") for line in lines)
    assert any(line.startswith("X0 ") and "selft" not in line for line in lines)
    assert "Cw0 avdd avss 1.7103e-13" in lines


def test_netlist_without_hbt_fails():
    with pytest.raises(ValueError):
        rework("* empty\n.subckt bgcore a b\nR1 a b 1k\n.ends\n")


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "extracted.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no extracted netlist" in done.stderr
    assert not (tmp_path / "out.spice").exists()
