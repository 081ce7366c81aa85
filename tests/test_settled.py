from pathlib import Path

import pytest

from measure.settled import (FAILURE, OPERATING_POINT_LOST, SEEDED_RETRY, SettleError, final_option, final_values,
                             grouped_hbts, hbt_copy, hbt_off, kit_hbt, last_point, netlist_grouped, netlist_with_hbt_off,
                             param_option, power_up_deck, seconds, seeded_deck, split_deck, with_params)

CASES = Path(__file__).parent / "cases"


def test_last_point_takes_the_final_time():
    voltages = last_point(CASES / "settle_good_raw.txt")
    assert voltages == {"avdd": pytest.approx(3.3), "xdut.va": pytest.approx(0.6138)}


def test_truncated_raw_fails():
    with pytest.raises(SettleError):
        last_point(CASES / "settle_truncated_raw.txt")


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text("not a raw file\n")
    with pytest.raises(SettleError):
        last_point(path)


def test_split_deck():
    circuit, control = split_deck(CASES / "settle_deck.sp")
    assert circuit[0].startswith(".include /") and circuit[0].endswith("circuits/sauref.spice")
    assert "xdut avdd 0 vdl range 0 0 0 0 0 0 vref sauref" in circuit
    assert control[0] == ".control" and control[-1] == ".endc"
    assert not any(line.strip() == ".end" for line in circuit)


def test_deck_without_control_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(SettleError):
        split_deck(path)


def test_final_values_keep_device_vectors():
    values = final_values(CASES / "settle_final_raw.txt")
    assert values["i(@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids])"] == pytest.approx(1.83562e-6)
    assert last_point(CASES / "settle_final_raw.txt") == {"vreflow": pytest.approx(0.60068)}


@pytest.mark.parametrize("text, value", [("40u", 40e-6), ("25u", 25e-6), ("2.5e-5", 2.5e-5), ("100ns", 100e-9)])
def test_seconds(text, value):
    assert seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "40x", "u", "-40u", "40 us"])
def test_seconds_refuses_other_text(text):
    with pytest.raises(SettleError):
        seconds(text)


def test_final_option():
    assert final_option("core=@n.x.m[ids]") == ("core", "@n.x.m[ids]")
    assert final_option("low=v(vreflow)") == ("low", "v(vreflow)")
    for text in ("v(vreflow)", "=v(vreflow)", "low=", "1low=v(a)", "low high=v(a)"):
        with pytest.raises(SettleError):
            final_option(text)


def test_power_up_keeps_its_last_100_ns_at_the_usual_step():
    deck = power_up_deck(["* deck", "r1 a 0 1k"], "gear", "40u", finals=[("low", "v(vreflow)"), ("core", "@n.x.m[ids]")])
    lines = deck.split("\n")
    assert ".param settled=0" in lines
    assert "tran 20n 40u 3.99e-05 20n" in lines
    assert "save all v(vreflow) @n.x.m[ids]" in lines
    assert lines.index("save all v(vreflow) @n.x.m[ids]") < lines.index("tran 20n 40u 3.99e-05 20n")
    assert not any(line.startswith("save") for line in power_up_deck(["* deck"], "gear", "25u").split("\n"))


def test_power_up_takes_its_maximum_step():
    assert "tran 20n 25u 2.49e-05 100n" in power_up_deck(["* deck"], "gear", "25u", step="100n").split("\n")


def test_power_up_shorter_than_its_kept_window_fails():
    with pytest.raises(SettleError):
        power_up_deck(["* deck"], "gear", "50n")


def test_seeded_deck_gives_the_final_values():
    values = final_values(CASES / "settle_final_raw.txt")
    control = [".control", "tran 1n 1u", ".endc"]
    finals = [("low", "v(vreflow)"), ("core", "@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]")]
    lines = seeded_deck(["* deck"], control, values, finals).split("\n")
    assert ".param settled=1" in lines
    assert ".nodeset v(vreflow)=0.60068" in lines
    start = lines.index(".control")
    assert lines[start + 1:start + 4] == ["let settled_low = 0.60068", "let settled_core = 1.83562e-06", "tran 1n 1u"]
    assert lines[-2:] == [".end", ""]


def test_seeded_deck_takes_options_after_the_circuit():
    values = final_values(CASES / "settle_final_raw.txt")
    lines = seeded_deck(["* deck", "r1 a 0 1k"], [".control", "op", ".endc"], values, (), [SEEDED_RETRY]).split("\n")
    assert lines[:3] == ["* deck", "r1 a 0 1k", SEEDED_RETRY]
    assert lines.index(SEEDED_RETRY) < next(i for i, line in enumerate(lines) if line.startswith(".nodeset"))


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Note: Transient op started"])
def test_lost_operating_point_is_retried(line):
    assert FAILURE.search(line) and any(text in line for text in OPERATING_POINT_LOST)


def test_seeded_deck_without_the_final_vector_fails():
    values = final_values(CASES / "settle_final_raw.txt")
    with pytest.raises(SettleError):
        seeded_deck(["* deck"], [".control", ".endc"], values, [("high", "v(vrefhigh)")])


def test_seeded_deck_without_node_voltages_fails():
    with pytest.raises(SettleError):
        seeded_deck(["* deck"], [".control", ".endc"], {"time": 4e-5, "i(vsup)": -1e-4})


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Note: Transient op started",
                                  "Error: Transient op failed, timestep too small"])
def test_failed_operating_point_is_a_failure(line):
    assert FAILURE.search(line)


# at ff_3v6_85c the glitch bench's seeded operating point fails gmin stepping and converges in source stepping
@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                                  "Warning: True gmin stepping failed", "Note: Source stepping completed",
                                  "vref_peak_mv = 3.2"])
def test_converged_operating_point_is_no_failure(line):
    assert not FAILURE.search(line)


def hbt_header(tmp_path, section="hbt_bcs"):
    header = tmp_path / "header.spice"
    header.write_text(f"* bcs\n.lib {CASES / 'hbt_corner' / 'cornerHBT.lib'} {section}\n.temp 85\n")
    return header


def test_kit_hbt_is_read_from_the_corner_in_use(tmp_path):
    lines = kit_hbt(hbt_header(tmp_path))
    assert lines[0].split() == [".subckt", "npn13G2", "c", "b", "e", "bn"]
    assert lines[-1] == ".ends npn13G2"


@pytest.mark.parametrize("section", ["hbt_wcs", "hbt_typ"])
def test_kit_hbt_without_its_corner_or_file_fails(tmp_path, section):
    with pytest.raises(SettleError):
        kit_hbt(hbt_header(tmp_path, section))


def test_hbt_copy_starts_off_under_its_own_names(tmp_path):
    lines = hbt_off(kit_hbt(hbt_header(tmp_path)))
    assert lines[0].startswith(".subckt npn13g2_off c b e bn")
    assert "Qnpn13G2 c b e s1 t npn13g2_off_vbic dtemp=dtemp m=1 off" in lines
    assert ".model npn13g2_off_vbic npn" in lines
    assert "+ re = '12*vbic_re'" in lines


def test_cells_use_the_copy(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("X1 a b 0 0 npn13G2 nx=1 selft=0\nxqr1 c c 0 0 npn13G2\nX2 a 0 rppd l=1u w=1u\n")
    text = netlist_with_hbt_off(cells, hbt_header(tmp_path), tmp_path).read_text().splitlines()
    assert "X1 a b 0 0 npn13g2_off nx=1 selft=0" in text and "xqr1 c c 0 0 npn13g2_off" in text
    assert "X2 a 0 rppd l=1u w=1u" in text


def test_parallel_units_become_one_group():
    lines = [".subckt bgcore q qe avss", "X1 qe qe avss avss npn13g2 nx=1 selft=0", "X2 va va avss avss npn13g2 nx=1 selft=0",
             "X3 qe qe avss avss npn13g2 nx=1 selft=0", "R1 qe 0 1k", "X4 qe qe avss avss npn13g2 selft=0 nx=1",
             "X5 va va avss avss npn13g2 nx=1 selft=0", ".ends bgcore"]
    grouped, units, groups = grouped_hbts(lines)
    assert grouped == [".subckt bgcore q qe avss", "X1 qe qe avss avss npn13g2_group nx=1 selft=0 m=3 count=3",
                       "X2 va va avss avss npn13g2_group nx=1 selft=0 m=2 count=2", "R1 qe 0 1k", ".ends bgcore"]
    assert (units, groups) == (5, 2)


def test_units_apart_stay_apart():
    lines = [".subckt a x", "X1 x x 0 0 npn13G2 nx=1", ".ends a", ".subckt b x", "X1 x x 0 0 npn13G2 nx=1", ".ends b",
             "X2 y y 0 0 npn13G2 nx=1", "X3 y y 0 0 npn13G2 nx=2", "X4 z z 0 0 npn13G2 m=2", "X5 z z 0 0 npn13G2 m=2",
             "X6 w w 0 0 npn13G2", "+ nx=1", "X7 w w 0 0 npn13G2", "+ nx=1", "X8 v v 0 0 npn13G2"]
    assert grouped_hbts(lines) == (lines, 0, 0)


def test_group_copy_draws_the_mean_area(tmp_path):
    lines = hbt_copy(kit_hbt(hbt_header(tmp_path, "hbt_typ_mismatch")), "npn13g2_group", grouped=True)
    assert lines[:2] == [".subckt npn13g2_group c b e bn", ".param count=1"]
    assert ".param qarea='agauss(1, (0.1)/sqrt(count), (mm_ok != 1 ? 0 : 1))'" in lines
    assert "Qnpn13G2 c b e s1 t npn13g2_group_vbic dtemp=dtemp m=1 area=qarea" in lines
    assert "Rsub s1 bn R = '300+100*Nx'" in lines


def test_group_copy_with_an_agauss_not_read_fails():
    lines = [".subckt npn13G2 c b e bn", ".param qarea='agauss(1, (0.1), 1)'", "Qnpn13G2 c b e s1 t npn_vbic m=1",
             ".ends npn13G2"]
    with pytest.raises(SettleError):
        hbt_copy(lines, "npn13g2_group", grouped=True)


def test_grouped_cells_carry_the_copy(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("X1 a a 0 0 npn13G2 nx=1\nX2 a a 0 0 npn13G2 nx=1\nX3 b c 0 0 npn13G2 nx=1\n")
    text = netlist_grouped(cells, hbt_header(tmp_path, "hbt_typ_mismatch"), tmp_path).read_text().splitlines()
    assert text[0].startswith("* cells with 2 parallel npn13G2 units in 1 instances")
    assert ".subckt npn13g2_group c b e bn" in text
    assert text[-2:] == ["X1 a a 0 0 npn13g2_group nx=1 m=2 count=2", "X3 b c 0 0 npn13G2 nx=1"]
    off = netlist_with_hbt_off(tmp_path / "cells_grouped.spice", hbt_header(tmp_path), tmp_path).read_text().splitlines()
    assert "X1 a a 0 0 npn13g2_group_off nx=1 m=2 count=2" in off and "X3 b c 0 0 npn13g2_off nx=1" in off
    assert ".subckt npn13g2_group_off c b e bn" in off and ".subckt npn13g2_off c b e bn" in off


def test_cells_without_an_hbt_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("X2 a 0 rppd l=1u w=1u\n")
    with pytest.raises(SettleError):
        netlist_with_hbt_off(cells, hbt_header(tmp_path), tmp_path)


def test_params_set_their_lines_only():
    lines = ["* deck", ".param trimcode = 0", ".param other=2", "r1 a 0 1k"]
    assert with_params(lines, {"trimcode": "-32"}) == ["* deck", ".param trimcode = -32", ".param other=2", "r1 a 0 1k"]


def test_param_without_a_line_fails():
    with pytest.raises(SettleError):
        with_params([".param other=2"], {"trimcode": "31"})


def test_param_option():
    assert param_option("trimcode=31.0") == ("trimcode", "31.0")
    with pytest.raises(SettleError):
        param_option("trimcode=")
    with pytest.raises(SettleError):
        param_option("3x=1")
