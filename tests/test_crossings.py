import copy
from pathlib import Path

import pytest

from crossings.run import (BENCHES, CrossingsError, bench_corners, check_bounds, check_netlists, derive_rows,
                           merge_rows, prepare, read_config, read_output, schematic_cells)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def signoff():
    return read_config("tests/cases/crossings_signoff.toml", ROOT)


def by_name(rows):
    return {row["name"]: row for row in rows}


def test_included_rows_are_locked_and_come_first():
    rows = signoff()["spec"]
    assert [row["name"] for row in rows[:3]] == ["startup", "drift_06_typical", "psrr_dc"]
    assert {row["source"] for row in rows[:3]} == {"locked limit"}
    assert {row["source"] for row in rows[3:]} == {"project row"}
    assert [corner["name"] for corner in signoff()["corner"]] == ["tt_3v3_27c", "ss_3v0_m40c"]


def test_missing_include_fails():
    with pytest.raises(CrossingsError):
        read_config("tests/cases/crossings_missing_include.toml", ROOT)


def test_missing_configuration_fails():
    with pytest.raises(CrossingsError):
        read_config("tests/cases/absent.toml", ROOT)


def test_rows_on_the_crossings_benches_are_held():
    held, left_out = derive_rows(signoff())
    assert list(by_name(held)) == ["startup", "startup_overshoot", "startup_overshoot_mismatch", "core_current_drift"]
    assert {row["name"]: reason for row, reason in left_out} == {
        "drift_06_typical": "a stretch row, which gates nothing",
        "startup_yield": "bounds the mean of its mismatch samples",
        "startup_typical": "set at the typical corner only",
    }


def test_held_rows_say_what_was_dropped():
    held = by_name(derive_rows(signoff())[0])
    assert held["startup_overshoot"]["held"] == "as signed off"
    assert held["startup_overshoot_mismatch"]["held"] == (
        "the nominal die rather than 30 mismatch samples and every crossing of its bench rather than "
        "ss_3v0_m40c and tt_3v3_27c")
    assert held["core_current_drift"]["held"] == "the crossing's own conditions rather than temp 27"
    assert (held["core_current_drift"]["min"], held["core_current_drift"]["max"]) == (4.4, 6.6)
    assert "samples" not in held["startup_overshoot_mismatch"] and "corners" not in held["startup_overshoot_mismatch"]


def test_own_rows_merge_with_the_signoff_rows():
    config = signoff()
    held, _ = derive_rows(config)
    own = [{"name": "startup", "figure": "startup.settle_us", "max": 30, "corners": ["ff_3v0_m40c"]},
           {"name": "powerup_late", "figure": "powerup.late_error_pct", "min": -4, "max": 4}]
    rows = by_name(merge_rows(held, own, config))
    assert rows["startup"]["source"] == "locked limit"
    assert rows["powerup_late"]["source"] == "crossings row"
    assert len(rows) == len(held) + 1


def test_own_row_unlike_its_namesake_fails():
    config = signoff()
    held, _ = derive_rows(config)
    own = [{"name": "startup_overshoot", "figure": "startup.overshoot_pct", "max": 6}]
    with pytest.raises(CrossingsError):
        merge_rows(held, own, config)


def test_row_unlike_the_lock_fails():
    locked = [row for row in signoff()["spec"] if row["source"] == "locked limit"]
    check_bounds([{"name": "startup", "figure": "startup.settle_us", "max": 30}], locked)
    check_bounds([{"name": "drift", "figure": "drift.box_ppm", "max": 60}], locked)
    with pytest.raises(CrossingsError):
        check_bounds([{"name": "quick", "figure": "startup.settle_us", "max": 20}], locked)


def crossings_like(config):
    crossings = {key: copy.deepcopy(config[key]) for key in ("library", "cell", "spice")}
    crossings["bench"] = copy.deepcopy(config["bench"]) + [{"name": name, "deck": f"benches/{name}.sp"}
                                                           for name in BENCHES if name != "startup"]
    return crossings


def test_same_netlists_pass():
    config = signoff()
    check_netlists(crossings_like(config), config)


@pytest.mark.parametrize("change", ["schematic core", "sparse solver", "other deck", "no bench"])
def test_other_netlists_fail(change):
    config = signoff()
    crossings = crossings_like(config)
    if change == "schematic core":
        del crossings["cell"]
    elif change == "sparse solver":
        crossings["spice"]["options"] = "method=gear reltol=1e-4"
    elif change == "other deck":
        crossings["bench"][0]["deck"] = "benches/startup_short.sp"
    else:
        crossings["bench"].pop()
    with pytest.raises(CrossingsError):
        check_netlists(crossings, config)


def test_bench_corners_follow_the_rows():
    corners = {"ss_3v0_m40c": {}, "ff_3v0_m40c": {}, "sf_3v6_m40c": {}}
    rows = [{"name": "startup", "figure": "startup.settle_us", "corners": ["ff_3v0_m40c", "ss_3v0_m40c"]}]
    rows += [{"name": name, "figure": f"{name}.x"} for name in BENCHES if name != "startup"]
    runs = bench_corners(rows, corners)
    assert runs["startup"] == ["ss_3v0_m40c", "ff_3v0_m40c"]
    assert runs["powerup"] == list(corners)
    with pytest.raises(CrossingsError):
        bench_corners(rows[1:], corners)
    with pytest.raises(CrossingsError):
        bench_corners(rows + [{"name": "late", "figure": "powerup.x", "corners": ["ff_3v6_m40c"]}], corners)


def test_output_gives_figures_and_failures():
    output = (CASES / "crossings_sim.txt").read_text()
    figures, failures = read_output(output, {"ss_bcs_3v0_m40c": {}, "ff_3v0_m40c": {}})
    assert figures[("startup", "ss_bcs_3v0_m40c")]["overshoot_pct"] == pytest.approx(5.9683)
    assert figures[("drift", "ff_3v0_m40c")] == {"box_ppm": 11.447, "core_least_ua": 5.8367}
    assert failures == {("startup", "ff_3v0_m40c"): "ngspice stopped: timestep too small"}
    assert ("drift", "tt_3v3_27c") not in figures


def test_output_names_the_schematic_cells():
    output = (CASES / "crossings_sim.txt").read_text()
    assert schematic_cells(output, signoff()) == ["startup", "rangenet", "buffer"]


def test_extracted_core_run_as_schematic_fails():
    output = (CASES / "crossings_sim.txt").read_text().replace("Schematic of startup", "Schematic of bgcore, startup")
    with pytest.raises(CrossingsError):
        schematic_cells(output, signoff())


def test_output_without_netlists_fails():
    output = (CASES / "crossings_sim.txt").read_text().split("Not a sign-off")[0]
    with pytest.raises(CrossingsError):
        schematic_cells(output, signoff())


def test_project_crossings_hold_the_overshoot_everywhere_startup_runs():
    config, corners, rows, left_out, runs = prepare("crossings/crossings.toml", ROOT)
    held = {row["name"] for row in rows if row["figure"] == "startup.overshoot_pct"}
    assert "startup_overshoot" in held
    assert {"ff_3v0_m40c", "ff_3v6_m40c"} <= set(runs["startup"]) & set(runs["drift"]) & set(runs["buffer_loop"])
    assert all(corners[name]["process"] == "ff" and corners[name]["temp"] == -40 for name in ("ff_3v0_m40c", "ff_3v6_m40c"))
