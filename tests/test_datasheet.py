import pytest

from datasheet.run import parse_area, parse_sim, spread

CORNERS = ["tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c"]

OUTPUT = """noise tt_3v3_27c: range06_nv_1khz=469.6, core_ua=5.34
noise ss_3v0_m40c: the command of bench noise exited with 1: settled: seeded.sp failed; see build/x/command.log
line_regulation ff_3v6_85c: range06_uv_per_v=-12.5, range09_uv_per_v=3e+01
drift tt_3v3_27c: box_ppm=8.7
noise nokit_corner: range06_nv_1khz=1
Not a sign-off. Schematic of startup, rangenet, buffer; runs in build/x/spec
"""


def test_parse_sim():
    figures, failures = parse_sim(OUTPUT, CORNERS)
    assert figures == {("noise", "tt_3v3_27c"): {"range06_nv_1khz": 469.6, "core_ua": 5.34},
                       ("line_regulation", "ff_3v6_85c"): {"range06_uv_per_v": -12.5, "range09_uv_per_v": 30.0}}
    assert list(failures) == [("noise", "ss_3v0_m40c")]
    assert "exited with 1" in failures[("noise", "ss_3v0_m40c")]


@pytest.mark.parametrize("values", [{"tt_3v3_27c": 2.0, "ss_3v0_m40c": -1.0, "ff_3v6_85c": 5.0},
                                    {"tt_3v3_27c": 2.0, "ss_3v0_m40c": 5.0, "ff_3v6_85c": -1.0}])
def test_spread_names_the_corners(values):
    low, typical, high = spread(values, "tt_3v3_27c")
    low_corner = min(values, key=values.get)
    high_corner = max(values, key=values.get)
    assert low == f"-1 ({low_corner})"
    assert typical == "2"
    assert high == f"5 ({high_corner})"


def test_spread_with_a_failed_corner():
    assert spread({"tt_3v3_27c": None, "ss_3v0_m40c": 1.0, "ff_3v6_85c": 3.0}, "tt_3v3_27c") == \
        ["1 (ss_3v0_m40c)", "failed", "3 (ff_3v6_85c)"]
    assert spread({"tt_3v3_27c": None}, "tt_3v3_27c") == ["failed"] * 3


def test_parse_area():
    assert parse_area("width_um = 360.7000\nheight_um = 339.4700\narea_um2 = 122446.8\n") == \
        {"width_um": 360.7, "height_um": 339.47, "area_um2": 122446.8}


def test_garbled_area_fails():
    with pytest.raises(ValueError):
        parse_area("width_um = 360.7\nheight_um is unknown\narea_um2 = 1\n")
    with pytest.raises(ValueError):
        parse_area("width_um = 360.7\narea_um2 = 1\n")
    with pytest.raises(ValueError):
        parse_area("width_um = 0\nheight_um = 1\narea_um2 = 0\n")
    with pytest.raises(ValueError):
        parse_area("width_um = nan\nheight_um = 1\narea_um2 = 1\n")


def test_false_operating_point_voids_a_run():
    output = ("line_regulation ss_3v0_m40c: range06_uv_per_v=-1.9e-05, core_least_ua=1.2e-14\n"
              "load_regulation ss_3v0_m40c: range06_rout_ohm=0.07, core_ua=5.1\n"
              "load_regulation tt_3v3_27c: range06_rout_ohm=0.08, core_ua=7.0\n")
    figures, failures = parse_sim(output, CORNERS)
    assert list(figures) == [("load_regulation", "ss_3v0_m40c")]
    assert "false operating point" in failures[("line_regulation", "ss_3v0_m40c")]
    assert "core_ua is 7" in failures[("load_regulation", "tt_3v3_27c")]
