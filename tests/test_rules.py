import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

# case: the counts that are not zero, LU.b counting N+ areas and the others gaps
EXPECTED = {
    "lu_axis_19_9": {},
    "lu_axis_20_1": {"LU.b": 1},
    "lu_diagonal_19_8": {},
    "lu_diagonal_20_2": {"LU.b": 1},
    "lu_partial": {"LU.b": 1},
    "lu_both_ends": {"LU.b": 1},
    "lu_two_far": {"LU.b": 2},
    "lu_in_nwell": {},
    "lu_tie_in_nwell": {"LU.b": 1},
    "m1_gap_0_21": {"M1.e": 1},
    "m1_gap_0_23": {},
    "m1_width_0_30": {},
    "m1_width_0_31": {"M1.e": 1},
    "m1_two_wide": {"M1.e": 1},
    "m1_run_1_00": {},
    "m1_run_1_01": {"M1.e": 1},
    "m2_gap_0_23": {"M2.e": 1},
    "m2_gap_0_25": {},
    "m3_gap_0_23": {"M3.e": 1},
    "m3_gap_0_25": {},
    "m4_gap_0_23": {"M4.e": 1},
    "m4_gap_0_25": {},
    "m5_gap_0_23": {"M5.e": 1},
    "m5_gap_0_25": {},
    "m2_width_0_39": {},
    "m2_width_0_40": {"M2.e": 1},
    "m1_wide_gap_0_59": {"M1.f": 1},
    "m1_wide_gap_0_61": {},
    "m1_wide_width_10_00": {},
    "m1_wide_width_10_01": {"M1.f": 1},
    "m1_wide_run_10_00": {},
    "m1_wide_run_10_01": {"M1.f": 1},
    "m3_wide_gap_0_59": {"M3.f": 1},
    "m3_wide_gap_0_61": {},
    "tm2_gap_4_9": {"TM2.bR": 1},
    "tm2_gap_5_1": {},
    "tm2_width_5_00": {},
    "tm2_run_50_00": {},
    "tm2_run_50_01": {"TM2.bR": 1},
}


@pytest.fixture(scope="module")
def python():
    # klayout is not in the system python, and a missing one must fail the tests, not skip them
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set")
    done = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{executable} has no klayout module: {done.stderr}")
    return executable


@pytest.fixture(scope="module")
def cases(python, tmp_path_factory):
    target = tmp_path_factory.mktemp("rules") / "cases.gds"
    subprocess.run([python, str(ROOT / "tests" / "cases" / "rules_layouts.py"), str(target)], check=True)
    return target


def run(python, *arguments):
    return subprocess.run([python, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60)


def counts(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\S+) = (\d+)", line)
        assert match, f"unparsed line {line!r}"
        found[match[1]] = int(match[2])
    return found


@pytest.mark.parametrize("case", EXPECTED)
def test_counts(python, cases, case):
    done = run(python, cases, case)
    expected = {rule: EXPECTED[case].get(rule, 0) for rule in RULES}
    assert counts(done.stdout) == expected, done.stderr
    assert done.returncode == (1 if EXPECTED[case] else 0), done.stderr


@pytest.mark.parametrize("case, layer", [("no_psd", "pSD"), ("no_metal1", "Metal1")])
def test_missing_layer_fails(python, cases, case, layer):
    done = run(python, cases, case)
    assert done.returncode == 2 and layer in done.stderr
    assert "= 0" not in done.stdout


def test_missing_cell_fails(python, cases):
    done = run(python, cases, "nocell")
    assert done.returncode == 2 and "no cell nocell" in done.stderr


def test_several_top_cells_need_a_name(python, cases):
    done = run(python, cases)
    assert done.returncode == 2 and "top cells" in done.stderr


def test_missing_file_fails(python, tmp_path):
    done = run(python, tmp_path / "none.gds", "bgcore")
    assert done.returncode == 2 and "no GDS" in done.stderr


@pytest.mark.parametrize("garble", ["truncated", "text"])
def test_unreadable_gds_fails(python, cases, tmp_path, garble):
    broken = tmp_path / "broken.gds"
    if garble == "truncated":
        broken.write_bytes(cases.read_bytes()[:300])
    else:
        broken.write_text("this is not a layout\n")
    done = run(python, broken, "lu_axis_20_1")
    assert done.returncode == 2 and "not readable" in done.stderr
    assert done.stdout == ""
