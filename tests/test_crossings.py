import copy
import subprocess
from pathlib import Path

import pytest

from crossings import run as crossings
from crossings.run import (BENCHES, CrossingsError, bench_here, bench_runs, check_bounds, check_netlists, defaults,
                           derive_rows, holds, label, main, merge_rows, prepare, read_config, read_output,
                           schematic_cells)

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
    assert list(by_name(held)) == ["startup", "startup_overshoot", "startup_overshoot_mismatch", "core_current_drift",
                                   "startup_final_trim", "trim_step", "trimmed_27c"]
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
    assert held["startup_final_trim"]["held"] == "the crossing's own conditions rather than trimcode -32 and 31"
    assert held["trimmed_27c"]["held"] == (
        "the nominal die rather than 30 mismatch samples and every crossing of its bench rather than "
        "tt_3v3_27c and ss_3v0_m40c")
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


def test_own_row_repeating_a_bound_only_chooses_runs():
    config = signoff()
    held, _ = derive_rows(config)
    own = [{"name": "startup_trim_ends", "figure": "startup.settle_us", "max": 30, "at": {"trimcode": [-32, 31]}},
           {"name": "startup_quick", "figure": "startup.settle_us", "max": 20}]
    rows = merge_rows(held, own, config)
    assert [row["name"] for row in rows] == [row["name"] for row in held] + ["startup_quick"]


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


def test_bench_runs_follow_the_rows():
    corners = {"ss_3v0_m40c": {}, "ff_3v0_m40c": {}, "sf_3v6_m40c": {}}
    rows = [{"name": "startup", "figure": "startup.settle_us", "corners": ["ff_3v0_m40c", "ss_3v0_m40c"]}]
    rows += [{"name": name, "figure": f"{name}.x"} for name in BENCHES if name != "startup"]
    runs = bench_runs(rows, corners)
    assert runs["startup"] == [("ss_3v0_m40c", ()), ("ff_3v0_m40c", ())]
    assert runs["powerup"] == [(name, ()) for name in corners]
    with pytest.raises(CrossingsError):
        bench_runs(rows[1:], corners)
    with pytest.raises(CrossingsError):
        bench_runs(rows + [{"name": "late", "figure": "powerup.x", "corners": ["ff_3v6_m40c"]}], corners)


def test_rows_with_conditions_add_runs():
    corners = {"ss_3v0_m40c": {}, "ff_3v0_m40c": {}}
    rows = [{"name": "ends", "figure": "startup.settle_us", "at": {"trimcode": [-32, 31]}, "corners": ["ff_3v0_m40c"]},
            {"name": "startup", "figure": "startup.settle_us"}]
    rows += [{"name": name, "figure": f"{name}.x"} for name in BENCHES if name != "startup"]
    runs = bench_runs(rows, corners)
    assert [label(run) for run in runs["startup"]] == [
        "ss_3v0_m40c", "ff_3v0_m40c", "ff_3v0_m40c trimcode=-32", "ff_3v0_m40c trimcode=31"]
    unset = {"startup": {"trimcode": "0"}}
    assert bench_here("startup", "ff_3v0_m40c", runs, unset) == "startup (trimcode 0, -32 and 31)"
    assert bench_here("startup", "ss_3v0_m40c", runs, unset) == "startup"
    assert bench_here("startup", "sf_3v6_m40c", runs, unset) is None


def test_command_defaults_give_the_plain_run():
    config = {"bench": [{"name": "startup", "command": "python3 -m measure.ramp x.sp --param trimcode=${SIGNOFF_TRIMCODE:-0}"},
                        {"name": "powerup", "deck": "benches/powerup.sp"}]}
    assert defaults(config) == {"startup": {"trimcode": "0"}, "powerup": {}}


def test_output_gives_figures_and_failures():
    output = (CASES / "crossings_sim.txt").read_text()
    figures, failures = read_output(output, {"ss_bcs_3v0_m40c": {}, "ff_3v0_m40c": {}})
    assert figures[("startup", "ss_bcs_3v0_m40c")]["overshoot_pct"] == [pytest.approx(5.9683)]
    assert figures[("drift", "ff_3v0_m40c")] == {"box_ppm": [11.447], "core_least_ua": [5.8367]}
    assert failures == {("startup", "ff_3v0_m40c"): "ngspice stopped: timestep too small"}
    assert ("drift", "tt_3v3_27c") not in figures


def test_output_gives_each_code_and_both_steps():
    output = (CASES / "crossings_sim.txt").read_text()
    figures, _ = read_output(output, {"ss_bcs_3v0_m40c": {}})
    assert figures[("startup", "ss_bcs_3v0_m40c trimcode=-32")]["settle_us"] == [13.702]
    assert figures[("startup", "ss_bcs_3v0_m40c trimcode=31")]["settle_us"] == [13.551]
    trim = figures[("trim", "ss_bcs_3v0_m40c")]
    assert trim["step_pct"] == [0.12984, 0.14557]
    assert trim["code"] == [-5]
    assert trim["trimmed_temperature_pct"] is None


def test_bounds_hold_every_value():
    step = {"name": "trim_step", "figure": "trim.step_pct", "max": 0.15, "unit": "%"}
    assert holds(step, [0.12984, 0.14557])
    assert not holds(step, [0.12984, 0.151])
    assert not holds(step, [-0.2, 0.14])
    overshoot = {"name": "startup_overshoot", "figure": "startup.overshoot_pct", "max": 5, "unit": "%"}
    assert holds(overshoot, [-2.766e-07])
    gap = {"name": "model_psrr_gap", "figure": "model.psrr_gap_db", "max": 3, "unit": "dB"}
    assert holds(gap, [-5])
    span = {"name": "trim_span", "figure": "trim.reach_pct", "min": 4, "unit": "%"}
    assert not holds(span, [3.9])


def test_output_names_the_schematic_cells():
    output = (CASES / "crossings_sim.txt").read_text()
    assert schematic_cells(output, signoff()) == ["startup", "trim", "rangenet", "buffer"]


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
    plain = {bench: {corner for corner, changes in runs[bench] if not changes} for bench in runs}
    assert {"ff_3v0_m40c", "ff_3v6_m40c"} <= plain["startup"] & plain["drift"] & plain["buffer_loop"]
    assert all(corners[name]["process"] == "ff" and corners[name]["temp"] == -40 for name in ("ff_3v0_m40c", "ff_3v6_m40c"))


def test_project_crossings_run_the_trim_everywhere_and_startup_at_both_ends():
    config, corners, rows, left_out, runs = prepare("crossings/crossings.toml", ROOT)
    assert runs["trim"] == [(name, ()) for name in corners]
    startup = {corner for corner, _ in runs["startup"]}
    assert set(runs["startup"]) == {(name, changes) for name in startup
                                    for changes in ((), (("trimcode", -32),), (("trimcode", 31),))}
    held = by_name(rows)
    assert {"trim_step", "trim_span", "trimmed_27c", "trimmed_temperature", "core_current_trim"} <= set(held)
    assert "startup_trim_ends" not in held
    for bench in BENCHES:
        if bench != "startup":
            assert all(not changes for _, changes in runs[bench])


def middle(bounds):
    low = max((row["min"] for row in bounds if "min" in row), default=None)
    high = min((row["max"] for row in bounds if "max" in row), default=None)
    if low is None and high is None:
        return 1
    if high is None:
        return low + 1
    if low is None:
        return high / 2
    return (low + high) / 2


def fake_output(step="0.13..0.145"):
    """What signoff sim would print for the project's crossings with every figure in the middle of its bounds."""
    config, corners, rows, left_out, runs = prepare("crossings/crossings.toml", ROOT)
    lines = []
    for bench in BENCHES:
        names = dict.fromkeys([column[0] for column in BENCHES[bench][1]] +
                              [row["figure"].split(".")[1] for row in rows if row["figure"].startswith(bench + ".")])
        for run in runs[bench]:
            values = {name: middle([row for row in rows if row["figure"] == f"{bench}.{name}"]) for name in names}
            if bench == "trim":
                values["step_pct"] = step
            lines.append(f"{bench} {label(run)}: " + ", ".join(f"{name}={value}" for name, value in values.items()))
    lines.append("Not a sign-off. Schematic of startup, trim, rangenet, buffer; runs in build/crossings/spec")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("step, missed", [("0.13..0.145", 0), ("-0.2..0.145", 15)])
def test_record_says_what_ran_and_what_was_missed(monkeypatch, tmp_path, step, missed):
    real = subprocess.run

    def run(command, **options):
        if command[0] == "signoff":
            return subprocess.CompletedProcess(command, 0, fake_output(step), "")
        return real(command, **options)

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(crossings.subprocess, "run", run)
    doc = tmp_path / "crossings.rst"
    assert main(["--doc", str(doc), "--out", str(tmp_path / "out")]) == int(bool(missed))
    text = doc.read_text()
    assert "extracted netlist of bgcore" in text
    assert "The trim bench runs at every crossing." in text
    assert "The startup bench also runs at trimcode -32 and 31 at each of its crossings." in text
    assert "startup (trimcode 0, -32 and 31)" in text
    if missed:
        assert f"Bounds were missed in {missed} runs" in text
        assert "trim_step (trim.step_pct) is -0.2 at fs_3v6_85c, against 0 to 0.15 %." in text
    else:
        assert "Every bound was met at every run." in text
