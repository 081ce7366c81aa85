import pytest

from measure.ramp import retry_steps, stepped
from measure.settled import SettleError

CONTROL = [".control", "save v(vref)", "tran 20n 45u 0 100n", "meas tran vref avg v(vref) from=40u to=45u", ".endc"]


def test_deck_runs_first_at_its_own_maximum_step():
    assert stepped(CONTROL) == CONTROL


def test_retry_runs_at_the_output_step():
    assert stepped(CONTROL, retry_steps(CONTROL)[-1])[2] == "tran 20n 45u 0 20n"


def test_repeats_run_at_half_the_maximum_step_then_at_the_output_step():
    assert retry_steps(CONTROL) == ["5e-08", "20n"]
    assert retry_steps([".control", "tran 20n 45u 0 40n", ".endc"]) == ["20n"]
    assert retry_steps([".control", "tran 20n 45u 0 30n", ".endc"]) == ["20n"]


@pytest.mark.parametrize("line", ["tran 20n 45u", "op"])
def test_deck_without_a_maximum_step_fails(line):
    with pytest.raises(SettleError):
        stepped([".control", line, ".endc"])


def test_deck_with_two_transients_fails():
    with pytest.raises(SettleError):
        stepped([".control", "tran 20n 45u 0 100n", "tran 20n 10u 0 100n", ".endc"])
