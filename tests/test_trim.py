import shutil
from pathlib import Path

import pytest

from measure.settled import ngspice, split_deck, with_params
from measure.trim import CODES, TrimError, choose, readings, span, steps

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def read(name):
    return readings((CASES / name).read_text())


def test_known_answer_from_a_sample():
    assert choose(read("trim_ss_sample.txt")) == 4


def test_nearest_code_below_the_target():
    found = read("trim_below.txt")
    assert choose(found) == 4 and found[4] < 0.6 < found[5]


def test_nearest_code_above_the_target():
    found = read("trim_above.txt")
    assert choose(found) == 4 and found[3] < 0.6 < found[4]


def test_unread_neighbour_fails():
    with pytest.raises(TrimError):
        choose(read("trim_unbracketed.txt"))


def test_garbled_reading_fails():
    with pytest.raises(TrimError):
        read("trim_garbled.txt")


def test_no_reading_fails():
    with pytest.raises(TrimError):
        readings("ngspice printed nothing useful\n")


def test_first_reading_of_a_code_is_kept():
    found = readings("trim reading -6 0.4\ntrim reading -7 -821\ntrim reading -6 -0.6\n")
    assert found[-6] > 0.6 and choose(found) == -6


def test_code_out_of_range_fails():
    with pytest.raises(TrimError):
        readings("trim reading 40 0\n")


def ladder(order):
    """A full sweep whose bit weights follow order (bit k weighs 2**order[k], the sign -32)."""
    found = {}
    for code in CODES:
        bits = code & 63
        level = sum(2 ** order[k] for k in range(5) if bits >> k & 1) - 32 * (bits >> 5)
        found[code] = 0.6 * (1 - 0.0197 + 0.0014 * level)
    return found


def test_monotonic_sweep():
    found = ladder([0, 1, 2, 3, 4])
    least, greatest = steps(found)
    assert least == pytest.approx(0.14, rel=0.05) and greatest == pytest.approx(0.14, rel=0.05)
    low, high = span(found)
    assert low == pytest.approx(-32 * 0.14, rel=0.05) and high == pytest.approx(31 * 0.14, rel=0.05)
    assert choose(found) == 14


def test_non_monotonic_sweep_shows_a_negative_step():
    found = ladder([1, 0, 2, 3, 4])
    least, greatest = steps(found)
    assert least < 0 and greatest > 0.15
    code = choose(found)
    assert abs(found[code] - 0.6) == min(abs(value - 0.6) for value in found.values())


def test_sweep_missing_a_code_fails():
    found = ladder([0, 1, 2, 3, 4])
    del found[7]
    with pytest.raises(TrimError):
        steps(found)


@pytest.mark.parametrize("sweep", [0, 1])
def test_search_deck_on_a_behavioural_stand_in(tmp_path, sweep):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    circuit, control = split_deck(ROOT / "benches" / "trim.sp")
    circuit = with_params([line for line in circuit if "circuits/sauref.spice" not in line], {"trimsweep": sweep})
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(["* trim search on a stand-in", ".param vdd=3.0 vdl=1.2",
                                f".include {CASES / 'trim_dac.spice'}", *circuit, *control, ".end", ""]))
    text = ngspice(deck, tmp_path)
    found = readings(text)
    assert len(found) == (64 if sweep else 6)
    assert choose(found) == 14
    assert found[14] == pytest.approx(0.6 * (1 - 0.0197 + 0.0014 * 14), abs=2e-6)
