"""Judging code of the operating_point bench."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("operating_point", ROOT / "bench" / "operating_point.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ENV = {"vddd": 1.2}
LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def state(**changes):
    values = {"vdda_pin": 3.3, "xdut.vx": 0.41, "xdut.vbe": 0.71, "xdut.bit": 0.0, "ready_out": 1.2,
              "xdut.p1": 3.3, "xdut.in_b": 1.2}
    values.update(changes)
    return values


LOGIC = {"xdut.p1": False, "xdut.in_b": True}


# how ngspice found the point
def test_method():
    assert bench.method("") == "direct"
    assert bench.method("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == "gmin stepping"
    assert bench.method("Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                        "Note: Source stepping completed\n") == "source stepping"
    assert bench.method("Warning: source stepping failed\nNote: Transient op started\n"
                        "Note: Transient op finished successfully\n") is None
    assert bench.method("Warning: source stepping failed\n") is None


# state of a converged point
def test_good_state():
    assert bench.judge(ENV, LOG, state(), 27, 3.3, LOGIC) == []


@pytest.mark.parametrize("changes, words", [
    ({"xdut.vx": 0.01}, "PTAT current off"),
    ({"ready_out": 0.0}, "ready low"),
    ({"xdut.bit": 3.3}, "bit not held at 0"),
    ({"xdut.p1": 1.65}, "1 logic nodes between rails (xdut.p1"),
    ({"xdut.p1": 1.2}, "1 logic nodes between rails (xdut.p1"),
    ({"xdut.in_b": 3.3}, "1 logic nodes between rails (xdut.in_b"),
    ({"xdut.vbe": math.nan}, "1 nodes not finite (xdut.vbe"),
    ({"vdda_pin": 3.0}, "vdda at 3 V"),
])
def test_wrong_state(changes, words):
    reasons = bench.judge(ENV, LOG, state(**changes), 27, 3.3, LOGIC)
    assert len(reasons) == 1 and words in reasons[0], reasons


def test_margin_is_a_tenth_of_vdda():
    assert bench.judge(ENV, LOG, state(**{"xdut.p1": 3.3 - 0.32}), 27, 3.3, LOGIC) == []
    assert bench.judge(ENV, LOG, state(**{"xdut.p1": 3.3 - 0.34}), 27, 3.3, LOGIC) != []
    assert bench.judge(ENV, LOG, state(**{"xdut.p1": 0.34}), 27, 3.3, LOGIC) != []


def test_missing_node_and_wrong_temperature():
    values = state()
    del values["xdut.p1"]
    assert "no value for xdut.p1" in bench.judge(ENV, LOG, values, 27, 3.3, LOGIC)[0]
    assert "analysed at 27" in bench.judge(ENV, LOG, state(), 140, 3.3, LOGIC)[0]
    assert "analysed at no" in bench.judge(ENV, "", state(), 27, 3.3, LOGIC)[0]


# ascii record
RAW = """Title: test
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdda_pin)\tvoltage
\t1\tv(xdut.vx)\tvoltage
\t2\ti(vdda)\tcurrent
Values:
 0\t3.3
\t0.41
\t-1e-4
"""


def test_raw(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW)
    assert bench.read_ascii_raw(str(path)) == {"vdda_pin": 3.3, "xdut.vx": 0.41}


@pytest.mark.parametrize("text", [
    RAW.replace("No. Points: 1", "No. Points: 2"),
    RAW.replace("\t-1e-4\n", ""),
    RAW.replace("Values:", "Numbers:"),
    "",
])
def test_garbled_raw(tmp_path, text):
    path = tmp_path / "point.raw"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_ascii_raw(str(path))


# logic nodes from the netlist
def test_logic_nodes():
    cells, top = bench.read_netlists([str(CASES / "operating_point_small.spice")])
    logic = bench.logic_nodes(cells, top)
    assert logic == {"clk": True, "run": True, "xdut.bit": False, "xdut.clk_hv": False, "xdut.p1": False,
                     "xdut.xcmp.stage": False, "xdut.xls.in_b": True,
                     "xdut.xlr.in_b": True}


def test_missing_logic_cell(tmp_path):
    text = (CASES / "operating_point_small.spice").read_text().replace("p1 phase_gen", "p1 other_gen")
    path = tmp_path / "small.spice"
    path.write_text(text)
    cells, top = bench.read_netlists([str(path)])
    with pytest.raises(bench.BenchError, match="phase_gen"):
        bench.logic_nodes(cells, top)


# density the loop balances to
def test_ratio():
    assert bench.ratio(0.4, 0.6) == pytest.approx(0.4)
    assert bench.ratio(0.6, 0.4) == pytest.approx(0.6)


@pytest.mark.parametrize("vx, vbe", [(0.0, 0.7), (0.4, -0.1), (math.nan, 0.7)])
def test_ratio_of_a_dead_core(vx, vbe):
    with pytest.raises(bench.BenchError):
        bench.ratio(vx, vbe)


# starting point for a point that found no solution from zero
def test_nearest_prefers_the_closer_temperature_at_the_same_supply():
    solved = {(20, 3.3): {}, (60, 3.3): {}, (40, 3.6): {}}
    assert bench.nearest(solved, (40, 3.3)) == (20, 3.3)
    assert bench.nearest(solved, (50, 3.3)) == (60, 3.3)


def test_nearest_weighs_supply_against_temperature():
    solved = {(0, 3.3): {}, (40, 3.0): {}}
    assert bench.nearest(solved, (40, 3.3)) == (40, 3.0)
    assert bench.nearest({(-20, 3.3): {}, (40, 3.0): {}}, (40, 3.3)) == (40, 3.0)
    assert bench.nearest({(30, 3.3): {}, (40, 3.0): {}}, (40, 3.3)) == (30, 3.3)


def test_nearest_of_nothing():
    assert bench.nearest({}, (27, 3.3)) is None


def test_starting_guess_leaves_out_sources_and_branches():
    values = {"xdut.vx": 0.4, "vdda_pin": 3.3, "vdda#branch": -1e-4, "xdut.p1": 3.3}
    assert bench.starting_guess(values) == {"xdut.vx": 0.4, "xdut.p1": 3.3}


def test_deck_switches_the_transient_op_off_before_op(monkeypatch):
    env = {"SIGNOFF_NETLIST": "cells.spice", "PDK_ROOT": "/nonexistent"}
    monkeypatch.setattr(bench, "stdcells", lambda env: "stdcells.spice")
    lines = bench.deck(env, "header.spice", 0, 3.0, None, "p.raw").splitlines()
    assert lines[lines.index("op") - 1] == "optran 1 1 1 0 10u 0"
    assert bench.fallback("Warning: source stepping failed\n") == "transient op off"
