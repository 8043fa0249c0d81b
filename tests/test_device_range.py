"""Geometry of every sg13_hv MOS against the range of the kit's hv MOS card."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CIRCUITS = sorted((ROOT / "circuit").glob("*.spice"))

# L and W a finger in um, inclusive
LENGTH = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
WIDTH = (0.30, 10.0)
SLACK = 1e-9

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "meg": 1e12, "k": 1e9, "": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)$")


class ParseError(Exception):
    pass


def micrometres(text):
    """A SPICE length in um, or ParseError."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ParseError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Join continuation lines and strip comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ParseError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def devices(text):
    """(line, instance, model, length, width a finger) of every sg13_hv MOS in a netlist."""
    found = []
    for number, line in logical_lines(text):
        if line[0] not in "xXmM":
            continue
        words = line.split()
        models = [word for word in words[1:] if word.lower() in LENGTH]
        if not models:
            continue
        name, model = words[0], models[0].lower()
        params = {}
        for word in words[words.index(models[0]) + 1:]:
            if "=" not in word:
                raise ParseError(f"line {number}: {name}: stray word {word!r}")
            key, _, value = word.partition("=")
            params[key.lower()] = value
        try:
            length = micrometres(params["l"])
            width = micrometres(params["w"])
            fingers = int(params.get("ng", "1"))
        except KeyError as missing:
            raise ParseError(f"line {number}: {name}: no {missing.args[0]}") from None
        except ValueError:
            raise ParseError(f"line {number}: {name}: ng is not a whole number") from None
        except ParseError as error:
            raise ParseError(f"line {number}: {name}: {error}") from None
        if fingers < 1:
            raise ParseError(f"line {number}: {name}: ng={fingers}")
        found.append((number, name, model, length, width / fingers))
    return found


def violations(text):
    """One message for every device outside the card's range."""
    messages = []
    for number, name, model, length, finger in devices(text):
        low, high = LENGTH[model]
        if not low - SLACK <= length <= high + SLACK:
            messages.append(f"line {number}: {name} ({model}) L = {length:g} um outside {low:g} to {high:g} um")
        if not WIDTH[0] - SLACK <= finger <= WIDTH[1] + SLACK:
            messages.append(f"line {number}: {name} ({model}) W a finger = {finger:g} um outside "
                            f"{WIDTH[0]:g} to {WIDTH[1]:g} um")
    return messages


# circuits of the project
def test_circuits_found():
    assert CIRCUITS, f"no *.spice under {ROOT / 'circuit'}"


@pytest.mark.parametrize("path", CIRCUITS, ids=[path.name for path in CIRCUITS])
def test_circuit_in_range(path):
    messages = violations(path.read_text())
    assert not messages, f"{path.name}:\n" + "\n".join(messages)


# parser on known inputs
def case(name):
    return (CASES / name).read_text()


def test_values():
    assert micrometres("0.45u") == pytest.approx(0.45)
    assert micrometres("450n") == pytest.approx(0.45)
    assert micrometres("4.5e-7") == pytest.approx(0.45)
    assert micrometres("10U") == pytest.approx(10.0)
    with pytest.raises(ParseError):
        micrometres("{wide}")


def test_good_case():
    found = devices(case("device_range_good.spice"))
    assert [entry[1] for entry in found] == ["XMN", "XMP", "XMF", "XMC", "XMS"]
    assert found[2][4] == pytest.approx(8.0)
    assert found[3][3] == pytest.approx(10.0)
    assert violations(case("device_range_good.spice")) == []


@pytest.mark.parametrize("name, instance, quantity", [
    ("device_range_short.spice", "XMS", "L"),
    ("device_range_long.spice", "XML", "L"),
    ("device_range_narrow.spice", "XMW", "W a finger"),
    ("device_range_wide.spice", "XMW", "W a finger"),
])
def test_out_of_range_case(name, instance, quantity):
    messages = violations(case(name))
    assert len(messages) == 1, messages
    assert f" {instance} " in messages[0] and f" {quantity} = " in messages[0]


def test_nmos_limit_is_not_the_pmos_limit():
    nmos = "XM1 d g s b sg13_hv_nmos w=1u l=0.42u ng=1\n"
    pmos = "XM1 d g s b sg13_hv_pmos w=1u l=0.42u ng=1\n"
    assert len(violations(nmos)) == 1
    assert violations(pmos) == []


def test_fingers_divide_the_width():
    assert violations("XM1 d g s b sg13_hv_pmos w=16u l=4u ng=2\n") == []
    assert len(violations("XM1 d g s b sg13_hv_pmos w=16u l=4u ng=1\n")) == 1
    assert len(violations("XM1 d g s b sg13_hv_nmos w=0.5u l=1u ng=2\n")) == 1


def test_garbled_case():
    with pytest.raises(ParseError, match="XMG: no w"):
        devices(case("device_range_garbled.spice"))


@pytest.mark.parametrize("line", [
    "XM1 d g s b sg13_hv_nmos l=1u ng=1",
    "XM1 d g s b sg13_hv_nmos w=1u ng=1",
    "XM1 d g s b sg13_hv_nmos w=1u l=abc",
    "XM1 d g s b sg13_hv_nmos w=1u l=1u ng=two",
    "XM1 d g s b sg13_hv_nmos w=1u l=1u ng=0",
    "XM1 d g s b sg13_hv_nmos w=1u l 1u",
])
def test_garbled_lines(line):
    with pytest.raises(ParseError):
        devices(line + "\n")
