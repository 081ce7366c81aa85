import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")


def plots(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def signoff_run(folder, psrr=True, values=True, trim="plots_trim_readings.txt"):
    if psrr:
        for corner in CORNERS:
            (folder / "spec" / "psrr" / corner).mkdir(parents=True)
            shutil.copy(CASES / "psrr_band.txt", folder / "spec" / "psrr" / corner / "psrr_band.txt")
    if trim:
        for corner in CORNERS:
            (folder / "spec" / "trim" / corner).mkdir(parents=True)
            shutil.copy(CASES / trim, folder / "spec" / "trim" / corner / "trim_readings.txt")
    if values:
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        lines = ["row,where,value,unit,netlist"]
        for k, corner in enumerate(CORNERS):
            lines += [f"drift_06_mismatch,{corner} sample {n},{10 + k + n},ppm/C,schematic" for n in range(1, 4)]
        (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_psrr_and_drift_from_a_signoff_run(tmp_path):
    run = signoff_run(tmp_path / "run")
    done = plots("psrr", "drift_spread", "--signoff-run", run, "--doc", tmp_path)
    assert done.returncode == 0, done.stderr
    from PIL import Image
    for name in ("psrr", "drift_spread"):
        image = Image.open(tmp_path / f"{name}.png")
        assert image.size == (500, 320)
        assert image.info["Software"] == "doc/plots.py (make plots)"
        assert "sign-off run" in image.info["Source"]


def test_missing_psrr_curve_fails_and_says_so(tmp_path):
    run = signoff_run(tmp_path / "run", psrr=False)
    done = plots("psrr", "drift_spread", "--signoff-run", run, "--doc", tmp_path)
    assert done.returncode != 0
    assert "psrr_band.txt is missing" in done.stderr
    assert "1 of 2 figures were not drawn: psrr" in done.stderr
    assert (tmp_path / "drift_spread.png").is_file() and not (tmp_path / "psrr.png").exists()


def test_missing_values_fails(tmp_path):
    run = signoff_run(tmp_path / "run", values=False)
    done = plots("drift_spread", "--signoff-run", run, "--doc", tmp_path)
    assert done.returncode != 0 and "values.csv is missing" in done.stderr


def test_trim_code_from_a_signoff_run(tmp_path):
    run = signoff_run(tmp_path / "run", psrr=False, values=False)
    done = plots("trim_code", "--signoff-run", run, "--doc", tmp_path)
    assert done.returncode == 0, done.stderr
    from PIL import Image
    image = Image.open(tmp_path / "trim_code.png")
    assert image.size == (500, 320)
    assert image.info["Software"] == "doc/plots.py (make plots)"
    assert "trim bench of a sign-off run" in image.info["Source"]
    assert all(f"spec/trim/{corner}/trim_readings.txt" in image.info["Source"] for corner in CORNERS)


def test_missing_trim_readings_fail(tmp_path):
    run = signoff_run(tmp_path / "run", psrr=False, values=False, trim=None)
    done = plots("trim_code", "--signoff-run", run, "--doc", tmp_path)
    assert done.returncode != 0
    assert "trim_readings.txt is missing" in done.stderr
    assert not (tmp_path / "trim_code.png").exists()


def test_garbled_trim_reading_fails(tmp_path):
    run = signoff_run(tmp_path / "run", psrr=False, values=False, trim="plots_trim_garbled.txt")
    done = plots("trim_code", "--signoff-run", run, "--doc", tmp_path)
    assert done.returncode != 0
    assert "trim_readings.txt:41: cannot read '8 0.59O4'" in done.stderr
    assert not (tmp_path / "trim_code.png").exists()


def test_readings_of_a_search_are_no_sweep(tmp_path):
    run = signoff_run(tmp_path / "run", psrr=False, values=False, trim="plots_trim_search.txt")
    done = plots("trim_code", "--signoff-run", run, "--doc", tmp_path)
    assert done.returncode != 0
    assert "58 codes were not read, first -32" in done.stderr
    assert not (tmp_path / "trim_code.png").exists()


def test_unknown_figure_fails(tmp_path):
    done = plots("nokit_curve", "--doc", tmp_path)
    assert done.returncode != 0 and "no figure nokit_curve" in done.stderr
