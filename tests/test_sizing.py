import re
from pathlib import Path

import pytest

from gmid import size
from gmid.netlist import subcircuit, value

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NETLISTS = {"erramp": ROOT / "circuits" / "erramp.spice",
            "buffer": ROOT / "circuits" / "buffer.spice"}

# half the drawn grid, in metres
TOLERANCE = 0.5 * size.GRID * 1e-6 + 1e-12


@pytest.fixture(scope="module")
def sized():
    """Printed sizes as {(block, instance): (w, l, ng, ns)}, w and l in metres.

    A missing table raises here with the command that builds it.
    """
    sizes = {}
    for block, (devices, capacitors, _) in size.design().items():
        for device in devices:
            for name in device.names:
                sizes[block, name] = (device.width * 1e-6, device.length * 1e-6,
                                      device.fingers, device.units)
        for capacitor in capacitors:
            sizes[block, capacitor.name] = (capacitor.side * 1e-6, capacitor.side * 1e-6, None, 1)
    return sizes


def netlist(block):
    path = NETLISTS[block]
    if not path.is_file():
        pytest.fail(f"{path} does not exist")
    return subcircuit(path, block)


def units(name, count):
    return [name] if count == 1 else [f"{name}_{number}" for number in range(1, count + 1)]


def test_sizing_prints_every_device(sized):
    printed = size.lines(size.design())
    for (block, name), (_, _, fingers, count) in sized.items():
        start = f"{block} {name} w="
        line = next((line for line in printed if line.startswith(start)), None)
        assert line is not None, start
        if fingers is not None:
            assert f" ng={fingers} ns={count} " in line


def test_devices_within_model_range(sized):
    for (block, name), (width, length, fingers, _) in sized.items():
        if fingers is None:
            continue
        finger = width / fingers * 1e6
        assert length * 1e6 <= size.MAX_FINGER + 1e-6, f"{block} {name}"
        assert size.MIN_FINGER - 1e-6 <= finger <= size.MAX_FINGER + 1e-6, f"{block} {name}"


@pytest.mark.parametrize("block", sorted(NETLISTS))
def test_netlist_matches_sizing(sized, block):
    instances = netlist(block)
    wrong = []
    for (owner, name), (width, length, fingers, count) in sorted(sized.items()):
        if owner != block:
            continue
        expected = units(name, count)
        found = sorted(instance for instance in instances
                       if instance == name or re.fullmatch(rf"{re.escape(name)}_\d+", instance))
        if found != sorted(expected):
            wrong.append(f"{name} drawn as {', '.join(found) or 'nothing'}, sizing gives "
                         f"{', '.join(expected)}")
        for instance in expected:
            if instance not in instances:
                continue
            parameters = instances[instance]
            checks = [("w", width, TOLERANCE, 1e6, "u"), ("l", length, TOLERANCE, 1e6, "u")]
            if fingers is not None:
                checks.append(("ng", fingers, 0.0, 1, ""))
            for key, expected_value, tolerance, scale, unit in checks:
                drawn = parameters.get(key)
                if not isinstance(drawn, float):
                    wrong.append(f"{instance} has no {key}")
                elif abs(drawn - expected_value) > tolerance:
                    wrong.append(f"{instance} {key}={drawn * scale:g}{unit} but sizing gives "
                                 f"{expected_value * scale:g}{unit}")
    assert not wrong, f"{NETLISTS[block]}: " + "; ".join(wrong)


# parser

def test_parser_case():
    instances = subcircuit(CASES / "netlist_parse.spice", "demo")
    assert set(instances) == {"xmina", "xminb", "xmfa", "xcc", "xcc2"}
    assert instances["xmina"]["w"] == pytest.approx(25.5e-6)
    assert instances["xmina"]["pd"] == pytest.approx(51.68e-6)
    assert instances["xminb"]["w"] == pytest.approx(25.5e-6)
    assert instances["xminb"]["l"] == pytest.approx(25.5e-6)
    assert instances["xmfa"]["l"] == pytest.approx(45e-6)
    assert instances["xcc2"]["w"] == pytest.approx(30.1e-6)
    assert subcircuit(CASES / "netlist_parse.spice", "other")["xmina"]["w"] == pytest.approx(1e-6)


@pytest.mark.parametrize("text, expected", [
    ("25.5u", 25.5e-6), ("2.55e-05", 25.5e-6), ("2.55E-5", 25.5e-6), ("10U", 10e-6),
    ("1meg", 1e6), ("3.4p", 3.4e-12), ("12", 12.0), ("1.5m", 1.5e-3),
])
def test_values(text, expected):
    assert value(text) == pytest.approx(expected)


def test_missing_subcircuit():
    with pytest.raises(KeyError, match="nokit"):
        subcircuit(CASES / "netlist_parse.spice", "nokit")
